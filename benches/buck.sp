Vasseg buck bench at 100 mA, code 111
.param vdd=3.6 vlogic=1.8
.param code0=1 code1=1 code2=1 iload=0.1 vout_target=1.8 settle=20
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
.include buck_trim.inc
.end
