* Zero-cross comparator, its latch and the anti-ring switch

.subckt vasseg_zcd sense sense_ref phase_p phase_nb dcm_v dcm_vb en0 en1 en2 ibias sw vout lsoff avin vss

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
Xenable_n enable enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gates and the three group gates
Xenable_p enable enable_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS

* group gates, enable and en0..en2
* Each group's trip and hold units take a NAND and an inverter rather than a switch in
* series, so that every unit is one triode device with its gate at avin, as the power array's
* NMOS are, and a series switch adds no resistance that would not scale with the code.
Xgroup0_na group0_b enable group0_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, 2x the inverter's NMOS
Xgroup0_nb group0_stack en0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as group0_na
Xgroup0_pa group0_b enable avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off edge not critical
Xgroup0_pb group0_b en0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as group0_pa
Xgroup0_n trip_gate0 group0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ up to four trip and four hold gates, about 40 fF
Xgroup0_p trip_gate0 group0_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS

Xgroup1_na group1_b enable group1_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as group0_na
Xgroup1_nb group1_stack en1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as group0_na
Xgroup1_pa group1_b enable avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as group0_pa
Xgroup1_pb group1_b en1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as group0_pa
Xgroup1_n trip_gate1 group1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as group0_n, so the three groups switch alike
Xgroup1_p trip_gate1 group1_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS

Xgroup2_na group2_b enable group2_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as group0_na
Xgroup2_nb group2_stack en2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as group0_na
Xgroup2_pa group2_b enable avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as group0_pa
Xgroup2_pb group2_b en2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as group0_pa
Xgroup2_n trip_gate2 group2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as group0_n, so the three groups switch alike
Xgroup2_p trip_gate2 group2_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS

* blanking
* A starved ramp as in vasseg_dtg, reset while phase_nb is high. Blanked rises about 10 ns
* after phase_nb falls at 2.7 V and 13 ns at 4.2 V, since the ramp starts at avin. Extracted
* at sf_hot it rose after about 32 ns, inside the window where the armed current is read.
* A faster ramp ended the blanking before the bias had settled at ss_hot.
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
* The preset takes its supply through preset_dcm, which dcm_vb high opens. Otherwise, in forced
* PWM, the preset holds input_sense on and trip conducts once dn goes below vss in the dead
* time (gate at 0 V), about 24 uA from avin into dn. A common_gate left floating only errs
* toward a late trip.
Xpreset_dcm preset_source dcm_vb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x the preset, so the preset still sets the rate
Xcommon_gate_preset common_gate enable preset_source avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only
Xcascode_sense common_gate ibias drain_sense vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate on ibias, about 0.3 V across the input
Xcascode_ref out1 ibias drain_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as cascode_sense
Xinput_sense_a drain_sense common_gate source_sense vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1.5 nf=2 ad=2.1 as=4.35 pd=15.56 ps=31.16 $ 45 um2 a side, 1.2 mV offset
Xinput_ref_a drain_ref common_gate source_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=13.35 l=1.5 nf=2 ad=1.869 as=3.872 pd=13.91 ps=27.86 $ 0.89 of input_sense, see below, common centroid with it
Xinput_ref_b drain_ref common_gate source_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=13.35 l=1.5 nf=2 ad=1.869 as=3.872 pd=13.91 ps=27.86 $ same as input_ref_a
Xinput_sense_b drain_sense common_gate source_sense vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1.5 nf=2 ad=2.1 as=4.35 pd=15.56 ps=31.16 $ same as input_sense_a
* trip and hold
* Both are split into seven units, grouped 1, 2 and 4 like the power array, and each group
* conducts only while the comparator is armed and its segments are enabled. The sense side's
* resistance is then R_trip,u/n and the trip level I_b*(R_trip,u - 0.89*R_hold,u)/n, so the
* trip current is the same at every code. Both are 5 V NMOS in triode with their gates at
* avin, like the power array, so the trip current follows Rn over the corners. Both cut the
* pair while off.
Xtrip1 source_sense trip_gate0 sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4.4 kohm, 17 mV at 4.5 uA at tt, so that the loop delay ends near zero current
Xtrip2 source_sense trip_gate1 sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, same as trip1
Xtrip3 source_sense trip_gate1 sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, same as trip1
Xtrip4 source_sense trip_gate2 sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, same as trip1
Xtrip5 source_sense trip_gate2 sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, same as trip1
Xtrip6 source_sense trip_gate2 sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, same as trip1
Xtrip7 source_sense trip_gate2 sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, same as trip1
Xhold1 source_ref trip_gate0 sense_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 400 ohm, a tenth of trip1, scaled with it so that the level stays 1/n
Xhold2 source_ref trip_gate1 sense_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, same as hold1
Xhold3 source_ref trip_gate1 sense_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, same as hold1
Xhold4 source_ref trip_gate2 sense_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, same as hold1
Xhold5 source_ref trip_gate2 sense_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, same as hold1
Xhold6 source_ref trip_gate2 sense_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, same as hold1
Xhold7 source_ref trip_gate2 sense_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, same as hold1

* current comparison
* out1 carries the excess of load_ref over input_ref into a diode, so it never rails while
* the comparator waits. excess_mirror takes 4x that excess against threshold, so out2 rises
* when the excess falls under a quarter of threshold's current, near 0.85 of the bias in
* input_ref. input_ref is 0.89 of input_sense in width, so that the two have about the same
* gate-source voltage where the latch sets, and the comparator adds almost nothing of its own
* to the trip level. With equal widths it added about 5 mV at tt, 20 mA at code 111. The last
* 0.04 was found by simulation, and it also covers the lag of the slow ramp in benches/zcd.sp.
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
