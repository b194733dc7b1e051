* Zero-cross comparator, its latch and the anti-ring switch

.subckt vasseg_zcd sense sense_ref phase_p phase_nb dcm_v ibias sw vout lsoff avin vss

* phase inverters
Xphase_n_n phase_n phase_nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three gates
Xphase_n_p phase_n phase_nb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS
Xphase_pb_n phase_pb phase_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate of the set stack
Xphase_pb_p phase_pb phase_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS

* enable, nand3 of phase_n, lsoff_b and dcm_v
Xenable_na enable_b phase_n enable_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, 2x the unit NMOS
Xenable_nb enable_stack1 lsoff_b enable_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as enable_na
Xenable_nc enable_stack2 dcm_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as enable_na
Xenable_pa enable_b phase_n avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disable edge not critical
Xenable_pb enable_b lsoff_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as enable_pa
Xenable_pc enable_b dcm_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as enable_pa
Xenable_n enable enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ seven switch gates
Xenable_p enable enable_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS

* blanking
* A starved ramp as in vasseg_dtg, reset while phase_nb is high. Blanked rises about 10 ns
* after phase_nb falls at 2.7 V and 13 ns at 4.2 V, since the ramp starts at avin.
Xblank_up blank_ramp phase_n avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
Xblank_down blank_ramp phase_n blank_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
Xblank_starve blank_tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a third of the bias diode, 3.5 uA
Xblank_load vss blank_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 9 fF of gate
Xblanked_n blanked blank_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, to limit the crowbar current of the slow ramp
Xblanked_p blanked blank_ramp avin avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as blanked_n
Xblanked_b_n blanked_b blanked vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one reset gate
Xblanked_b_p blanked_b blanked avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS

* bias
* Every current comes from ibias through a mirror whose source is switched by enable, so it
* is zero outside the armed window and there is no gate on ibias to recharge. bias_p is a
* plain diode, which drifts up toward avin while off and comes down in a few ns.
Xbias_mirror bias_p ibias bias_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=3 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.45 of the bias diode, 4.5 uA
Xbias_switch bias_tail enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
Xbias_diode bias_p bias_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the loads

* common-gate pair
* sense drives the source of the diode-connected side, so that common_gate follows dn, and
* the reference side compares its current with the same load. Each device takes the source,
* so dn can sit at -0.8 V or at 5 V without more than 5 V across any oxide.
* The loads, their diode and threshold are 4 um long. At 2 um the loads' mismatch set most of
* the offset, and their channel-length modulation moved the trip level with Vin.
Xload_sense common_gate bias_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.5 uA, 16 um2 for the match of the two sides
Xload_ref out1 bias_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as load_sense
* common_gate starts at avin, so the sense side discharges it in about a nanosecond. Starting
* low, it would need 40 ns from the load.
* The preset takes its supply through preset_dcm, which dcm_v low opens. Otherwise, in forced
* PWM, the preset holds input_sense on and trip conducts once dn goes below vss in the dead
* time (gate at 0 V), about 24 uA from avin into dn. A common_gate left floating only errs
* toward a late trip.
Xdcm_b_n dcm_b dcm_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one gate
Xdcm_b_p dcm_b dcm_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS
Xpreset_dcm preset_source dcm_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the preset, so the preset still sets the rate
Xcommon_gate_preset common_gate enable preset_source avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
Xcascode_sense common_gate ibias drain_sense vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate on ibias, about 0.3 V across the input
Xcascode_ref out1 ibias drain_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as cascode_sense
Xinput_sense_a drain_sense common_gate source_sense vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1.5 nf=2 ad=2.1 as=4.35 pd=15.56 ps=31.16 $ 45 um2 a side, 1.2 mV offset
Xinput_ref_a drain_ref common_gate source_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1.5 nf=2 ad=2.1 as=4.35 pd=15.56 ps=31.16 $ common centroid with input_sense
Xinput_ref_b drain_ref common_gate source_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1.5 nf=2 ad=2.1 as=4.35 pd=15.56 ps=31.16 $ same as input_ref_a
Xinput_sense_b drain_sense common_gate source_sense vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1.5 nf=2 ad=2.1 as=4.35 pd=15.56 ps=31.16 $ same as input_sense_a
* trip and hold are 5 V NMOS in triode with their gates near avin, like the power array, so
* the resistive part of the trip level follows Rn. Both cut the pair while off. trip sets
* how far the level sits below zero, so that the extracted loop, latest at ss_hot, turns the
* NMOS off near zero current with room for mismatch on both sides.
Xtrip source_sense enable sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.75 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.7 kohm, most of the -16 mV trip level at tt
Xhold source_ref enable sense_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 200 ohm

* current comparison
* out1 carries the excess of load_ref over input_ref into a diode, so it never rails while
* the comparator waits. excess_mirror takes 4x that excess against threshold, so out2 rises
* when the excess falls under a quarter of threshold's current.
Xexcess out1 out1 excess_source vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the mirror
Xexcess_switch excess_source enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps out1 up while off
* out1 is held up through the blanking, because common_gate starts at avin and the reference
* side would otherwise pull out1 to vss, from where load_ref needs 10 ns or more to lift it.
Xout1_preset avin blanked_b out1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ out1 near avin - Vt, not tripped
Xexcess_mirror out2 out1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=4 ad=0.56 as=0.86 pd=5.12 ps=7.72 $ 4 units
Xthreshold out2 bias_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 of the loads, against 4x the excess
Xout2_reset out2 enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ out2 low while off
Xout2_blank out2 blanked_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ out2 low until the blanking ends

* set stack and latch
* Set needs blanked, dcm_v and phase_p low, and clear needs phase_p high, so the two are
* never on together. dcm_v low blocks a set but leaves a set latch alone.
Xset_trip latch_b out2 set_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the stack of four is ten times latch_b_p in W/L
Xset_blank set_stack1 blanked set_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as set_trip
Xset_dcm set_stack2 dcm_v set_stack3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as set_trip
Xset_phase set_stack3 phase_pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as set_trip
Xclear latch phase_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x latch_p
Xlatch_n latch latch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the clear
Xlatch_p latch latch_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so clear wins
Xlatch_b_n latch_b latch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the set
Xlatch_b_p latch_b latch avin avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the set stack wins

* outputs
Xlsoff_b_n lsoff_b latch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable and anti-ring gates
Xlsoff_b_p lsoff_b latch avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS
Xlsoff_n lsoff latch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the supervisor's lsoff inverter and wiring
Xlsoff_p lsoff latch_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the NMOS

* anti-ring switch, on while lsoff is set and phase_p is low
* phase_p turns it off through one or two gates, against the PMOS driver's three.
Xring_nor_pa ring_stack phase_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16 $ stack of two into 30 fF
Xring_nor_pb ring_n lsoff_b ring_stack avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16 $ same as ring_nor_pa
Xring_nor_na ring_n phase_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turn-off path
Xring_nor_nb ring_n lsoff_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as ring_nor_na
Xring_inv_n ring_p ring_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 90 fF of PMOS gate
Xring_inv_p ring_p ring_n avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turn-off path
* The PMOS carries the switch at 2.7 V, where the NMOS has under 1 V of gate drive at 1.8 V.
* Its n-well is on avin, so its drain diode conducts a little while sw is above avin.
Xring_switch_n sw ring_n vout vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.8 as=5.8 pd=20.56 ps=41.16 $ low resistance near sw = 0
Xring_switch_p sw ring_p vout avin sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.4 as=11.4 pd=61.68 ps=82.28 $ 150 to 360 ohm at 1.8 V over the corners

.ends vasseg_zcd
