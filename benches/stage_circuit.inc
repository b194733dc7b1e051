* vasseg_stage with its supplies and driven inputs

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Gear integration, because the trapezoidal rule left enough numerical noise in the inductor
* current (about 10 uA a period at 10 mA) to fail the light-load steady-state guard
.option method=gear

* Forced PWM unless a bench raises dcm. A bench does that with alterparam and reset, or through
* signoff's parameters, never with a second .param line: ngspice takes the last definition, but
* then forgets another parameter that is written without braces.
.param dcm=0

* Supplies
vpvin pvin 0 {vdd}
vavin avin 0 {vdd}
vvddl vddl 0 {vlogic}
ibias avin ibias 10u

* Pwm, code and dcm through kit 1.8 V buffers
vpwm pwm_source 0 pulse(0 {vlogic} 0 0.2n 0.2n {duty*period-0.2n} {period})
xbuffer_pwm pwm_source 0 0 vddl vddl pwm sky130_fd_sc_hd__buf_2
vcode0 code0_source 0 {vlogic*code0}
vcode1 code1_source 0 {vlogic*code1}
vcode2 code2_source 0 {vlogic*code2}
xbuffer_en0 code0_source 0 0 vddl vddl en0 sky130_fd_sc_hd__buf_2
xbuffer_en1 code1_source 0 0 vddl vddl en1 sky130_fd_sc_hd__buf_2
xbuffer_en2 code2_source 0 0 vddl vddl en2 sky130_fd_sc_hd__buf_2
vdcm dcm_source 0 {vlogic*dcm}
xbuffer_dcm dcm_source 0 0 vddl vddl dcm sky130_fd_sc_hd__buf_2

* vout is the output capacitor's node of filter.inc.
xstage pvin avin vddl 0 pwm en0 en1 en2 dcm ibias sw out vasseg_stage

* The bias line's decoupling gate takes about 60 ns to charge from 0 V, and the supervisor
* holds every segment off until then. Benches that skip the operating point start it charged.
.ic v(ibias)=1.2
