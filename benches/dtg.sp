Vasseg dead-time generator bench

.param vdd=3.6 vlogic=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vasseg_dtg.spice
.include ../cells/vasseg_drv_p.spice
.include ../cells/vasseg_drv_n.spice
.include ../cells/vasseg_zcd.spice

* supplies
* The stand-in shifter has its own supply, so that Vavin carries the generator and ibias only.
Vavin avin 0 {vdd}
Vshifter shifter_supply 0 {vdd}
Ibias avin ibias 10u

* 4 MHz pwm_v from an avin inverter pair, standing in for the level shifter
Vpwm pwm_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 124.5n 250n)
Rpwm pwm_source pwm_in 1k
Xshifter1_n pwm_mid pwm_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshifter1_p pwm_mid pwm_in shifter_supply shifter_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xshifter2_n pwm_v pwm_mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshifter2_p pwm_v pwm_mid shifter_supply shifter_supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Generator loaded as in the stage at code 111, by seven units' drivers, the zero-cross
* comparator and 100 fF of estimated bus wiring on each phase. The drivers and the comparator
* take a supply of their own, so that Vavin still carries the generator alone. The comparator
* sits in forced PWM with dcm_v low, and shares ibias as it does in the stage.
Xgenerator pwm_v ibias phase_p phase_nb avin 0 vasseg_dtg
Vload load_supply 0 {vdd}
Xdriver_p1 phase_p load_supply gate_p1 load_supply 0 vasseg_drv_p
Xdriver_p2 phase_p load_supply gate_p2 load_supply 0 vasseg_drv_p
Xdriver_p3 phase_p load_supply gate_p3 load_supply 0 vasseg_drv_p
Xdriver_p4 phase_p load_supply gate_p4 load_supply 0 vasseg_drv_p
Xdriver_p5 phase_p load_supply gate_p5 load_supply 0 vasseg_drv_p
Xdriver_p6 phase_p load_supply gate_p6 load_supply 0 vasseg_drv_p
Xdriver_p7 phase_p load_supply gate_p7 load_supply 0 vasseg_drv_p
Xdriver_n1 phase_nb 0 gate_n1 load_supply 0 vasseg_drv_n
Xdriver_n2 phase_nb 0 gate_n2 load_supply 0 vasseg_drv_n
Xdriver_n3 phase_nb 0 gate_n3 load_supply 0 vasseg_drv_n
Xdriver_n4 phase_nb 0 gate_n4 load_supply 0 vasseg_drv_n
Xdriver_n5 phase_nb 0 gate_n5 load_supply 0 vasseg_drv_n
Xdriver_n6 phase_nb 0 gate_n6 load_supply 0 vasseg_drv_n
Xdriver_n7 phase_nb 0 gate_n7 load_supply 0 vasseg_drv_n
Xcomparator 0 0 phase_p phase_nb 0 load_supply load_supply load_supply load_supply ibias 0 0
+ lsoff_idle load_supply 0 vasseg_zcd
Cwire_p phase_p 0 100f
Cwire_nb phase_nb 0 100f

.save v(pwm_v) v(phase_p) v(phase_nb) v(avin) i(Vavin)
.tran 20p 1.8u

.control
run

* third period
let half = v(avin)[1]/2
meas tran gap_rise_s trig v(phase_nb) val=$&half rise=1 td=1.45u targ v(phase_p) val=$&half rise=1 td=1.45u
meas tran gap_fall_s trig v(phase_p) val=$&half fall=1 td=1.45u targ v(phase_nb) val=$&half fall=1 td=1.45u
meas tran delay_s trig v(pwm_v) val=$&half rise=1 td=1.45u targ v(phase_p) val=$&half rise=1 td=1.45u
let gap_rise_ns = gap_rise_s*1e9
let gap_fall_ns = gap_fall_s*1e9
let delay_ns = delay_s*1e9
print gap_rise_ns gap_fall_ns delay_ns

* avin current with pwm_v low before the first edge, and 60 ns into a high phase
meas tran idle_low avg i(Vavin) from=0.5u to=0.95u
meas tran idle_high avg i(Vavin) from=1.56u to=1.62u
let idle_ua = abs(idle_low)*1e6
if abs(idle_high) > abs(idle_low)
  let idle_ua = abs(idle_high)*1e6
end
print idle_ua
.endc

.end
