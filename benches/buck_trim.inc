* Duty and start-current trim, then 100 measured periods

.csparam vdd={vdd}
.csparam iload={iload}
.csparam vout_target={vout_target}
.csparam settle={settle}
.csparam period={period}
.csparam inductance={inductance}
.csparam capacitance={capacitance}

.control
set num_threads=1
save v(pvin) v(avin) v(vddl) v(out) v(cap) i(vpvin) i(vavin) i(vvddl) i(vsense) i(l1)

* Trim set-up
let slope = vdd*period/inductance
let duty = (vout_target + 0.7*iload)/vdd
let il0 = iload - (vdd - vout_target)*duty*period/(2*inductance)
let trim_stop = 6*period
let trim_end = trim_stop + 10e-9
let tolerance_drift = iload/5000
let tolerance_mean = iload/200
let duty_last = 0
let drift_last = 0
let runs = 0
let settled = 0

* Trim loop
* Each short run starts from the same state as the measured one and looks at periods 2 to 6.
* The duty is moved until the inductor valley stops drifting, and the start current until
* the mean inductor current equals the load current, so the capacitor holds vout_target.
while runs < 12
  alterparam duty = $&duty
  alterparam il0 = $&il0
  reset
  tran 0.5n $&trim_end uic
  meas tran valley_first find i(l1) at=$&period
  meas tran valley_last find i(l1) at=$&trim_stop
  meas tran il_mean avg i(l1) from=$&period to=$&trim_stop
  meas tran vout_mean avg v(out) from=$&period to=$&trim_stop
  set valley_first = "$&valley_first"
  set valley_last = "$&valley_last"
  set il_mean = "$&il_mean"
  set vout_mean = "$&vout_mean"
  destroy all
  let runs = runs + 1
  let drift = ($valley_last - $valley_first)/5
  let mean_error = $vout_mean*iload/vout_target - $il_mean
  echo "trim run $&runs: duty $&duty, start $&il0 A, drift $&drift A per period, mean error $&mean_error A"
  if abs(drift) < tolerance_drift & abs(mean_error) < tolerance_mean
    let settled = 1
    break
  end
  let il0 = il0 + mean_error
  let step = slope
  if runs > 1
    let step = (drift - drift_last)/(duty - duty_last)
    if step < slope/4 | step > slope*4
      let step = slope
    end
  end
  let duty_last = duty
  let drift_last = drift
  let duty = duty - drift/step
end
if settled = 0
  echo "buck: the trim did not settle in $&runs runs"
  quit 1
end
if duty < 0.2 | duty > 0.95
  echo "buck: trimmed duty $&duty is outside 0.2 to 0.95"
  quit 1
end

* Measured run
let t_start = settle*period
let t_stop = (settle + 100)*period
let t_end = t_stop + 2e-9
alterparam duty = $&duty
alterparam il0 = $&il0
reset
tran 0.5n $&t_end uic

let vpvin = v(pvin)
let ipvin = -i(vpvin)
let vavin = v(avin)
let iavin = -i(vavin)
let vvddl = v(vddl)
let ivddl = -i(vvddl)
let vout = v(out)
let iout = i(vsense)
let il = i(l1)
let vcap = v(cap)
set wr_vecnames
set wr_singlescale
wrdata buck.dat vpvin ipvin vavin iavin vvddl ivddl vout iout il vcap
echo "t_start = $&t_start" > buck.meta
echo "t_stop = $&t_stop" >> buck.meta
echo "inductance = $&inductance" >> buck.meta
echo "capacitance = $&capacitance" >> buck.meta
echo "vout_target = $&vout_target" >> buck.meta

let duty_pct = 100*duty
echo "duty_pct = $&duty_pct"
echo "trim_runs = $&runs"
.endc
