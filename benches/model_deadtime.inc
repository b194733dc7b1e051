* Model parameters: power-gate timing at code 111 and 100 mA, third period

.csparam vdd={vdd}
.csparam iload={iload}
.csparam vout_target={vout_target}
.csparam period={period}
.csparam inductance={inductance}

.control
set num_threads=1

* The caller sets units to the unit instances that the stage netlist holds. The braces in
* xunit{$k}.gate_p keep ngspice from reading $k.gate_p as one variable.
save v(pvin)
foreach k $units
  save v(xstage.xunit{$k}.gate_p) v(xstage.xunit{$k}.gate_n)
end

* Start near the steady state, as the deadtime bench does
let duty = (vout_target + 0.7*iload)/vdd
let il0 = iload - (vdd - vout_target)*duty*period/(2*inductance)
alterparam duty = $&duty
alterparam il0 = $&il0
reset

let t_start = 2*period
let t_stop = 3*period
tran 0.5n $&t_stop uic
let vpvin = v(pvin)
set columns = ( vpvin )
foreach k $units
  let gp$k = v(xstage.xunit{$k}.gate_p)
  set columns = ( $columns gp$k )
end
foreach k $units
  let gn$k = v(xstage.xunit{$k}.gate_n)
  set columns = ( $columns gn$k )
end
set wr_vecnames
set wr_singlescale
wrdata model_deadtime.dat $columns
echo "t_start = $&t_start" > model_deadtime.meta
echo "t_stop = $&t_stop" >> model_deadtime.meta
.endc
