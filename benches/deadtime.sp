Vasseg dead time at the power gates, code 111, 100 mA
.param vdd=3.6 vlogic=1.8
.param code0=1 code1=1 code2=1 iload=0.1 vout_target=1.8
.param period=250n duty=0.5 il0={iload} vc0={vout_target}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../cells/vasseg_ls.spice
.include ../cells/vasseg_dtg.spice
.include ../cells/vasseg_sup.spice
.include ../cells/vasseg_zcd.spice
.include ../cells/vasseg_drv_p.spice
.include ../cells/vasseg_drv_n.spice
.include ../cells/vasseg_unit.spice
.include ../cells/vasseg_stage.spice

.include stage_circuit.inc
.include filter.inc

.csparam vdd={vdd}
.csparam iload={iload}
.csparam vout_target={vout_target}
.csparam period={period}
.csparam inductance={inductance}

.control
set num_threads=1
save v(pvin) v(xstage.phase_p) v(xstage.phase_nb) v(xstage.xunit1.gate_p) v(xstage.xunit2.gate_p) v(xstage.xunit3.gate_p) v(xstage.xunit4.gate_p) v(xstage.xunit5.gate_p) v(xstage.xunit6.gate_p) v(xstage.xunit7.gate_p) v(xstage.xunit1.gate_n) v(xstage.xunit2.gate_n) v(xstage.xunit3.gate_n) v(xstage.xunit4.gate_n) v(xstage.xunit5.gate_n) v(xstage.xunit6.gate_n) v(xstage.xunit7.gate_n)

* Start near the steady state
* The duty and valley current are the lossless estimates, which is close enough for
* gate timing and drive current, since neither depends on the exact output voltage.
let duty = (vout_target + 0.7*iload)/vdd
let il0 = iload - (vdd - vout_target)*duty*period/(2*inductance)
alterparam duty = $&duty
alterparam il0 = $&il0
reset

* Third period measured
let t_start = 2*period
let t_stop = 3*period
tran 0.5n $&t_stop uic

let vpvin = v(pvin)
let phase_p = v(xstage.phase_p)
let phase_nb = v(xstage.phase_nb)
let gp1 = v(xstage.xunit1.gate_p)
let gp2 = v(xstage.xunit2.gate_p)
let gp3 = v(xstage.xunit3.gate_p)
let gp4 = v(xstage.xunit4.gate_p)
let gp5 = v(xstage.xunit5.gate_p)
let gp6 = v(xstage.xunit6.gate_p)
let gp7 = v(xstage.xunit7.gate_p)
let gn1 = v(xstage.xunit1.gate_n)
let gn2 = v(xstage.xunit2.gate_n)
let gn3 = v(xstage.xunit3.gate_n)
let gn4 = v(xstage.xunit4.gate_n)
let gn5 = v(xstage.xunit5.gate_n)
let gn6 = v(xstage.xunit6.gate_n)
let gn7 = v(xstage.xunit7.gate_n)
set wr_vecnames
set wr_singlescale
wrdata deadtime.dat vpvin phase_p phase_nb gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn1 gn2 gn3 gn4 gn5 gn6 gn7
echo "t_start = $&t_start" > deadtime.meta
echo "t_stop = $&t_stop" >> deadtime.meta
.endc
.end
