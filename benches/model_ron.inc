* Model parameters: on-resistance at one code with iload drawn out of sw
* One slow pwm period, PMOS on for its first half and NMOS for its second

iload sw 0 {iload}

.csparam iload={iload}
.csparam period={period}

.control
set num_threads=1
save v(pvin) v(sw)
let t_stop = period
let t_high = 0.47*period
let t_low = 0.97*period
tran 1n $&t_stop
meas tran vin find v(pvin) at=$&t_high
meas tran vsw_high find v(sw) at=$&t_high
meas tran vsw_low find v(sw) at=$&t_low
echo "vin = $&vin" > model_ron.meta
echo "vsw_high = $&vsw_high" >> model_ron.meta
echo "vsw_low = $&vsw_low" >> model_ron.meta
echo "current = $&iload" >> model_ron.meta
.endc
