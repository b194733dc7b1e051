Vasseg switch-node leakage at Vin/2 with every segment off
.param vdd=3.6 vlogic=1.8
.param code0=0 code1=0 code2=0
* Pwm high for the first half, low for the second, where the currents are taken
.param period=4u duty=0.5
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

vsw sw 0 {vdd/2}

.control
set num_threads=1
save i(vsw) i(vpvin)
tran 5n 4u
meas tran isw avg i(vsw) from=3.5u to=3.9u
meas tran ipvin avg i(vpvin) from=3.5u to=3.9u
let switch_ua = 1e6*abs(isw)
let pvin_ua = -1e6*ipvin
let vss_ua = -1e6*(isw + ipvin)
echo "switch_ua = $&switch_ua"
echo "pvin_ua = $&pvin_ua"
echo "vss_ua = $&vss_ua"
.endc
.end
