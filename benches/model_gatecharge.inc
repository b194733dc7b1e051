* Model parameters: avin and vddl charge per period at one code while pwm switches

* The inductor current barely moves within four periods, so a constant draw stands in for it
iload sw 0 {iload}

.csparam period={period}

.control
set num_threads=1
save i(vavin) i(vvddl)
let t_start = 2*period
let t_stop = 4*period
let t_end = t_stop + 2e-9
tran 0.5n $&t_end
meas tran charge_avin integ i(vavin) from=$&t_start to=$&t_stop
meas tran charge_vddl integ i(vvddl) from=$&t_start to=$&t_stop
let q_avin = -charge_avin/2
let q_vddl = -charge_vddl/2
echo "# charge per period from periods 3 and 4" > model_gatecharge.meta
echo "q_avin = $&q_avin" >> model_gatecharge.meta
echo "q_vddl = $&q_vddl" >> model_gatecharge.meta
.endc
