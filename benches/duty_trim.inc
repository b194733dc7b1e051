* Duty and start-current trim of the buck bench, inside a .control section

* Trim set-up
let duty = (vout_target + 0.7*iload)/vdd
let il0 = iload - (vdd - vout_target)*duty*period/(2*inductance)
let trim_start = 15*period
let trim_stop = 20*period
let trim_end = trim_stop + 10e-9
let valley_time2 = 16*period
let valley_time3 = 17*period
let valley_time4 = 18*period
let valley_time5 = 19*period
let tolerance_drift = iload/1000
let tolerance_mean = iload/200
let duty_step = 0.002
let il0_step = 0.002

* Trim runs take steps of up to 2 ns, against the measured window's 0.5 ns, which saves about
* a fifth of each. At tt no efficiency moved by more than 0.011 points, and the stored energy
* stayed inside the efficiency measurement's guard.
let trim_step_max = 2n
let runs = 0
let settled = 0

* Trim loop
* Each short run starts from the same state as the measured one and looks at periods 16 to
* 20. Earlier periods are left out because the stage relaxes for about 15 periods after the
* start, which at 10 mA moved the mean inductor current by 0.2 mA after the trim had settled.
* It gives two errors: the drift of the inductor valley (a least-squares slope over six
* valleys) and the mean inductor current less the load current. Both depend on the duty and
* on the start current, strongly so at low codes, where the inductor relaxes within a few
* periods. So the first three runs measure the two-by-two Jacobian by moving each in turn,
* and Newton steps with it follow. The stored-energy guard of the efficiency measurement
* judges the result.
let duty_base = duty
let il0_base = il0
while runs < 16
  alterparam duty = $&duty
  alterparam il0 = $&il0
  reset
  tran 0.5n $&trim_end 0 $&trim_step_max uic
  meas tran valley1 find i(l1) at=$&trim_start
  meas tran valley2 find i(l1) at=$&valley_time2
  meas tran valley3 find i(l1) at=$&valley_time3
  meas tran valley4 find i(l1) at=$&valley_time4
  meas tran valley5 find i(l1) at=$&valley_time5
  meas tran valley6 find i(l1) at=$&trim_stop
  meas tran il_mean avg i(l1) from=$&trim_start to=$&trim_stop
  meas tran vout_mean avg v(out) from=$&trim_start to=$&trim_stop
  let fit = (-2.5*valley1 - 1.5*valley2 - 0.5*valley3 + 0.5*valley4 + 1.5*valley5 + 2.5*valley6)/17.5
  set drift = "$&fit"
  set il_mean = "$&il_mean"
  set vout_mean = "$&vout_mean"
  destroy all
  let runs = runs + 1
  let drift = $drift
  let mean_error = $il_mean - $vout_mean*iload/vout_target
  echo "trim run $&runs: duty $&duty, start $&il0 A, drift $&drift A per period, mean error $&mean_error A"

  if runs = 1
    let drift_base = drift
    let mean_base = mean_error
    let duty = duty_base + duty_step
  end
  if runs = 2
    let j11 = (drift - drift_base)/duty_step
    let j21 = (mean_error - mean_base)/duty_step
    let duty = duty_base
    let il0 = il0_base + il0_step
  end
  if runs = 3
    let j12 = (drift - drift_base)/il0_step
    let j22 = (mean_error - mean_base)/il0_step
    let determinant = j11*j22 - j12*j21
    let drift = drift_base
    let mean_error = mean_base
    let il0 = il0_base
  end
  if runs >= 3
    if abs(drift) < tolerance_drift & abs(mean_error) < tolerance_mean
      let settled = 1
      break
    end
    let duty = duty - (j22*drift - j12*mean_error)/determinant
    let il0 = il0 - (j11*mean_error - j21*drift)/determinant
  end
end
if settled = 0
  echo "buck: the trim did not settle in $&runs runs"
  quit 1
end
if duty < 0.2 | duty > 0.95
  echo "buck: trimmed duty $&duty is outside 0.2 to 0.95"
  quit 1
end
