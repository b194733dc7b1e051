Vasseg gate charge per segment group from avin
.param vdd=3.6 vlogic=1.8
.param code0=0 code1=0 code2=0 iload=0.1
.param period=250n duty=0.5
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

* The inductor current barely moves within five periods, so a constant draw stands in for it
iload sw 0 {iload}

.csparam period={period}

.control
set num_threads=1
save i(vavin)
let t_start = 2*period
let t_stop = 4*period
let t_end = t_stop + 2e-9
echo "# avin charge per period at each code, from periods 3 and 4" > gatecharge.meta

* Code 000
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
reset
tran 0.5n $&t_end
meas tran charge integ i(vavin) from=$&t_start to=$&t_stop
let charge_per_period = -charge/2
echo "q000 = $&charge_per_period" >> gatecharge.meta
destroy all

* Code 001
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 1
reset
tran 0.5n $&t_end
meas tran charge integ i(vavin) from=$&t_start to=$&t_stop
let charge_per_period = -charge/2
echo "q001 = $&charge_per_period" >> gatecharge.meta
destroy all

* Code 010
alterparam code2 = 0
alterparam code1 = 1
alterparam code0 = 0
reset
tran 0.5n $&t_end
meas tran charge integ i(vavin) from=$&t_start to=$&t_stop
let charge_per_period = -charge/2
echo "q010 = $&charge_per_period" >> gatecharge.meta
destroy all

* Code 100
alterparam code2 = 1
alterparam code1 = 0
alterparam code0 = 0
reset
tran 0.5n $&t_end
meas tran charge integ i(vavin) from=$&t_start to=$&t_stop
let charge_per_period = -charge/2
echo "q100 = $&charge_per_period" >> gatecharge.meta
destroy all

.endc
.end
