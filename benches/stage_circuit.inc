* vasseg_stage with its supplies and driven inputs

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Gear integration, because the trapezoidal rule left enough numerical noise in the inductor
* current (about 10 uA a period at 10 mA) to fail the light-load steady-state guard
.option method=gear

* Supplies
vpvin pvin 0 {vdd}
vavin avin 0 {vdd}
vvddl vddl 0 {vlogic}
ibias avin ibias 10u

* Pwm and code through kit 1.8 V buffers
vpwm pwm_source 0 pulse(0 {vlogic} 0 0.2n 0.2n {duty*period-0.2n} {period})
xbuffer_pwm pwm_source 0 0 vddl vddl pwm sky130_fd_sc_hd__buf_2
vcode0 code0_source 0 {vlogic*code0}
vcode1 code1_source 0 {vlogic*code1}
vcode2 code2_source 0 {vlogic*code2}
xbuffer_en0 code0_source 0 0 vddl vddl en0 sky130_fd_sc_hd__buf_2
xbuffer_en1 code1_source 0 0 vddl vddl en1 sky130_fd_sc_hd__buf_2
xbuffer_en2 code2_source 0 0 vddl vddl en2 sky130_fd_sc_hd__buf_2

xstage pvin avin vddl 0 pwm en0 en1 en2 ibias sw vasseg_stage

* The bias line's decoupling gate takes about 60 ns to charge from 0 V, and the supervisor
* holds every segment off until then. Benches that skip the operating point start it charged.
.ic v(ibias)=1.2
