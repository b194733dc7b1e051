Vasseg level shifter bench

.param vdd=3.6 vlogic=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/vasseg_ls.spice

* dead-time generator input, about 30 fF of NMOS and PMOS gate
.subckt gate_load in avin vss
Xn vss in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp avin in avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gate_load

* supplies
Vvddl vddl 0 {vlogic}
Vavin avin 0 {vdd}

* 4 MHz pwm through a kit buffer
Vpwm pwm_source 0 pulse(0 {vlogic} 10n 100p 100p 125n 250n)
Xbuffer pwm_source 0 0 vddl vddl pwm sky130_fd_sc_hd__buf_2

* shifter and its load
Xshifter pwm pwm_v pwm_vb vddl avin 0 vasseg_ls
Xload pwm_v avin 0 gate_load

.save v(pwm) v(pwm_v) v(vddl) v(avin) i(Vavin)
.tran 10p 760n

.control
run

* third period, after the first edges have set the latch
let half_in = v(vddl)[1]/2
let half_out = v(avin)[1]/2
meas tran rise_s trig v(pwm) val=$&half_in rise=3 targ v(pwm_v) val=$&half_out rise=3
meas tran fall_s trig v(pwm) val=$&half_in fall=3 targ v(pwm_v) val=$&half_out fall=3
let delay_rise_ns = rise_s*1e9
let delay_fall_ns = fall_s*1e9
print delay_rise_ns delay_fall_ns

* avin current, 90 ns after each edge
meas tran idle_high avg i(Vavin) from=600n to=630n
meas tran idle_low avg i(Vavin) from=725n to=755n
let idle_ua = abs(idle_high)*1e6
if abs(idle_low) > abs(idle_high)
  let idle_ua = abs(idle_low)*1e6
end
print idle_ua
.endc

.end
