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

.include duty_trim.inc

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
