* Model parameters: C-V sweep of sw at code 000, every segment off, pwm held low
* The caller's long period leaves pwm high only for its first 100 ns. Sw ramps up and back
* down at the same rate, so that the charge taken as half the difference of the two ramps
* holds no leakage.

.param t_up_start=300n t_up_stop=600n t_down_start=700n t_down_stop=1000n t_end=1050n
vsw sw 0 pwl(0 0 {t_up_start} 0 {t_up_stop} {vdd} {t_down_start} {vdd} {t_down_stop} 0)

.csparam t_up_start={t_up_start}
.csparam t_up_stop={t_up_stop}
.csparam t_down_start={t_down_start}
.csparam t_down_stop={t_down_stop}
.csparam t_end={t_end}

.control
set num_threads=1

* The caller sets units to the unit instances that the stage netlist holds. The braces in
* xunit{$k}.gate_p keep ngspice from reading $k.gate_p as one variable.
save v(sw) i(vsw) v(pvin)
foreach k $units
  save v(xstage.xunit{$k}.gate_p) v(xstage.xunit{$k}.gate_n)
end
tran 0.5n $&t_end 0 0.5n
let vsw = v(sw)
let isw = -i(vsw)
let vpvin = v(pvin)
set columns = ( vsw isw vpvin )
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
wrdata model_sweep.dat $columns
echo "t_up_start = $&t_up_start" > model_sweep.meta
echo "t_up_stop = $&t_up_stop" >> model_sweep.meta
echo "t_down_start = $&t_down_start" >> model_sweep.meta
echo "t_down_stop = $&t_down_stop" >> model_sweep.meta
.endc
