* Break-before-make dead-time generator with current-starved delays

.subckt vasseg_dtg pwm_v ibias phase_p phase_nb avin vss

* bias mirror
* l = 3 for matching, 10 uA at about 1.2 V
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
* The starved tails jump by about 2 V at every edge and kick ibias through the overlap
* capacitance of the starving devices. About 0.4 pF of gate holds the kick to about 50 mV.
* Without it the kick reached 150 mV and shortened both gaps by about 0.37 ns at tt.
Xbias_decap vss ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=6 nf=4 ad=3.36 as=5.16 pd=25.12 ps=37.72

* phase_nb delay, starved on its rising edge
* The ramp is reset from drive_nb1, two stages ahead of phase_nb, so that late_nb falls with
* phase_nb. A runt on phase_nb then still costs phase_p a full delay.
* fast reset of the ramp
Xramp_nb_up ramp_nb drive_nb1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch only, the starving device sets the current
Xramp_nb_down ramp_nb phase_nb tail_nb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x the diode, 20 uA
Xstarve_nb tail_nb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 nf=4 ad=1.12 as=1.72 pd=9.12 ps=13.72
* About 9 fF of gate, with the 6 to 7 fF that the drawn ramp wiring adds, sets the gap
Xload_nb vss ramp_nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2x the NMOS, trip point near avin/2
Xlate_nb_up late_nb ramp_nb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives one NAND input
Xlate_nb_down late_nb ramp_nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase_p delay, starved on its falling edge
* The input inverter turns the falling edge of phase_p into a rising one, so that both delays
* discharge a ramp through an NMOS mirror. Its two extra stages make the falling gap 0.2 to
* 0.4 ns longer than the rising one, which suits the slower turn-off of the PMOS gate.
* same as late_nb_up
Xsense_p_up sense_pb phase_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as late_nb_down
Xsense_p_down sense_pb phase_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as ramp_nb_up
Xramp_p_up ramp_p sense_pb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as ramp_nb_down
Xramp_p_down ramp_p sense_pb tail_p vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as starve_nb
Xstarve_p tail_p ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=3 nf=4 ad=1.12 as=1.72 pd=9.12 ps=13.72
* same as load_nb
Xload_p vss ramp_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as late_nb_up
Xlate_pb_up late_pb ramp_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as late_nb_down
Xlate_pb_down late_pb ramp_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as late_nb_up
Xlate_p_up late_p late_pb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as late_nb_down
Xlate_p_down late_p late_pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase_p is pwm_v and phase_nb and late_nb
* The raw phase_nb input stops phase_p while phase_nb is low, before late_nb has caught up.
* Without it a pwm_v low pulse as long as the falling gap gave a 0.2 ns overlap.
* 2:1 P/N, as in an inverter
Xnand_up_pwm nand_p pwm_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as nand_up_pwm
Xnand_up_phase nand_p phase_nb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as nand_up_pwm
Xnand_up_late nand_p late_nb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2x the unit NMOS, kept small to load pwm_v lightly
Xnand_down_late nand_p late_nb nand_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as nand_down_late
Xnand_down_phase nand_stack1 phase_nb nand_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as nand_down_late
Xnand_down_pwm nand_stack2 pwm_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase_p buffer
* first stage, 2:1 P/N
Xbuffer_p1_up drive_p1 nand_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit NMOS
Xbuffer_p1_down drive_p1 nand_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* taper 2
Xbuffer_p2_up drive_p2 drive_p1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16
* taper 2
Xbuffer_p2_down drive_p2 drive_p1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.25 pF in about 0.35 ns at tt
Xbuffer_p3_up phase_p drive_p2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
* 0.25 pF in about 0.35 ns at tt
Xbuffer_p3_down phase_p drive_p2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16

* phase_nb is pwm_v or phase_p or late_p
* raw phase_p input as in the NAND
* 4x the unit NMOS, kept small to load pwm_v lightly
Xnor_up_pwm nor_stack1 pwm_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16
* same as nor_up_pwm
Xnor_up_phase nor_stack2 phase_p nor_stack1 avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16
* same as nor_up_pwm
Xnor_up_late nor_nb late_p nor_stack2 avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16
* unit NMOS
Xnor_down_pwm nor_nb pwm_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nor_down_pwm
Xnor_down_phase nor_nb phase_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nor_down_pwm
Xnor_down_late nor_nb late_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase_nb buffer
* same as buffer_p1_up
Xbuffer_nb1_up drive_nb1 nor_nb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as buffer_p1_down
Xbuffer_nb1_down drive_nb1 nor_nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as buffer_p2_up
Xbuffer_nb2_up drive_nb2 drive_nb1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16
* same as buffer_p2_down
Xbuffer_nb2_down drive_nb2 drive_nb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as buffer_p3_up
Xbuffer_nb3_up phase_nb drive_nb2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
* same as buffer_p3_down
Xbuffer_nb3_down phase_nb drive_nb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16

.ends vasseg_dtg
