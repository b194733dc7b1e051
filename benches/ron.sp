Vasseg on-resistance at code 111 with 100 mA drawn out of sw
.param vdd=3.6 vlogic=1.8
.param code0=1 code1=1 code2=1 iload=0.1
* One slow pwm period, PMOS on for the first half
.param period=3u duty=0.5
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

* The inductor draws its current out of sw in both phases
iload sw 0 {iload}

.csparam iload={iload}

.control
set num_threads=1
save v(pvin) v(sw)
tran 1n 3u
meas tran vin find v(pvin) at=1.4u
meas tran vsw_high find v(sw) at=1.4u
meas tran vsw_low find v(sw) at=2.9u
echo "vin = $&vin" > ron.meta
echo "vsw_high = $&vsw_high" >> ron.meta
echo "vsw_low = $&vsw_low" >> ron.meta
echo "current = $&iload" >> ron.meta
.endc
.end
