Vasseg drive current from avin, code 111, 100 mA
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
save i(vavin)

* Start near the steady state
* The duty and valley current are the lossless estimates, which is close enough for
* gate timing and drive current, since neither depends on the exact output voltage.
let duty = (vout_target + 0.7*iload)/vdd
let il0 = iload - (vdd - vout_target)*duty*period/(2*inductance)
alterparam duty = $&duty
alterparam il0 = $&il0
reset

* Periods 3 to 22
let t_start = 2*period
let t_stop = 22*period
tran 0.5n $&t_stop uic
meas tran iavin avg i(vavin) from=$&t_start to=$&t_stop
let vin_ma = -1000*iavin
echo "vin_ma = $&vin_ma"
.endc
.end
