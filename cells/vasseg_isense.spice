* Current sense for automatic segment selection

.subckt vasseg_isense dp pvin pwm_v phase_p en0 en1 en2 auto_v ibias up down vddl avin vss

* settling delay
* The sampler closes about 20 ns after phase_p rises, once the PMOS gates are on and dp has
* settled. A starved ramp as in vasseg_zcd's blanking keeps that delay on ibias, not on Vin.
Xsettle_up ramp phase_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
Xsettle_down ramp phase_p settle_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
Xsettle_starve settle_tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a third of the bias diode, 3.5 uA
Xsettle_load vss ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 9 fF of gate
Xsettled_n settled ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, to limit the crowbar current of the slow ramp
Xsettled_p settled ramp avin avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as settled_n

* switch drive, nand of pwm_v and settled
* pwm_v falls a few ns before phase_p, so the switch opens before the PMOS gates start to turn off.
Xsample_na sample_b pwm_v sample_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, 2x the unit NMOS
Xsample_nb sample_stack settled vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as sample_na
Xsample_pa sample_b pwm_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opening edge, 0.2 ns into the switch gate
Xsample_pb sample_b settled avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as sample_pa
Xsample_n sample sample_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the dummy's gate only
Xsample_p sample sample_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS

* sampler
* dp only nears pvin, so the switch is a PMOS. The resistor sits on the held side of it, so most
* of the switch's channel charge at opening goes to dp and only about a sixth reaches sampled.
* The switch is therefore longer than the dummy, at 0.85 um, so that this share and its overlap
* charge match what the half-width dummy takes back.
Xswitch dp sample_b sampled avin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.85 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the dummy wide, about 10 kohm
Xswitch_dummy sampled sample sampled avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the switch, drain and source shorted
* Ten strips of 30 kohm, 300 kohm on the 2 pF hold. The comparators' gates add about as much
* again, so the hold settles with a time constant of about 10 periods.
Xsample_1 sampled sample_1 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_2 sample_1 sample_2 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_3 sample_2 sample_3 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_4 sample_3 sample_4 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_5 sample_4 sample_5 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_6 sample_5 sample_6 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_7 sample_6 sample_7 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_8 sample_7 sample_8 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_9 sample_8 sample_9 vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xsample_10 sample_9 held vss sky130_fd_pr__res_high_po_0p35 l=29.2
Xhold vss held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=66 l=10 nf=6 ad=9.24 as=12.54 pd=67.68 ps=90.28 $ 660 um2, 2 pF in inversion with the comparator gates

* code decoder
Xbit0_n en0_b en0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, four nand inputs
Xbit0_p en0_b en0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as bit0_n
Xbit1_n en1_b en1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as bit0_n
Xbit1_p en1_b en1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as bit0_n
Xbit2_n en2_b en2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as bit0_n
Xbit2_p en2_b en2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as bit0_n
* One nand3 a code, low while that code is on. The enables are static in a period, so every
* gate is the smallest that the layout takes.
Xcode1_na code1_b en0 code1_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode1_nb code1_s1 en1_b code1_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode1_nc code1_s2 en2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode1_pa code1_b en0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode1_pb code1_b en1_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode1_pc code1_b en2_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode2_na code2_b en0_b code2_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode2_nb code2_s1 en1 code2_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode2_nc code2_s2 en2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode2_pa code2_b en0_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode2_pb code2_b en1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode2_pc code2_b en2_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode3_na code3_b en0 code3_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode3_nb code3_s1 en1 code3_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode3_nc code3_s2 en2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode3_pa code3_b en0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode3_pb code3_b en1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode3_pc code3_b en2_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode4_na code4_b en0_b code4_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode4_nb code4_s1 en1_b code4_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode4_nc code4_s2 en2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode4_pa code4_b en0_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode4_pb code4_b en1_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode4_pc code4_b en2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode5_na code5_b en0 code5_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode5_nb code5_s1 en1_b code5_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode5_nc code5_s2 en2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode5_pa code5_b en0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode5_pb code5_b en1_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode5_pc code5_b en2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode6_na code6_b en0_b code6_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode6_nb code6_s1 en1 code6_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode6_nc code6_s2 en2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode6_pa code6_b en0_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode6_pb code6_b en1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode6_pc code6_b en2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode7_na code7_b en0 code7_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode7_nb code7_s1 en1 code7_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode7_nc code7_s2 en2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode7_pa code7_b en0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode7_pb code7_b en1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
Xcode7_pc code7_b en2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static

* level strings
* One current runs from pvin through the down string and on through the up string, so each tap
* is pvin less a level, in the order of the levels. shunt takes about 93 % of the branch current
* past the strings, because at the full current the finest step, level_down6 to level_down7,
* would be shorter than a strip's own contact resistance. Every strip is the same kit type, so
* the levels are ratios of resistors, apart from the ibias part described below.
Xshunt pvin level_up1 vss sky130_fd_pr__res_high_po_0p35 l=17.23
Xdown2_1 pvin down2_1 vss sky130_fd_pr__res_high_po_0p35 l=27
Xdown2_2 down2_1 down2_2 vss sky130_fd_pr__res_high_po_0p35 l=27
Xdown2_3 down2_2 down2_3 vss sky130_fd_pr__res_high_po_0p35 l=27
Xdown2_4 down2_3 level_down2 vss sky130_fd_pr__res_high_po_0p35 l=12.04
Xdown3 level_down2 level_down3 vss sky130_fd_pr__res_high_po_0p35 l=14.025
Xdown4 level_down3 level_down4 vss sky130_fd_pr__res_high_po_0p35 l=5.82
Xdown5 level_down4 level_down5 vss sky130_fd_pr__res_high_po_0p35 l=2.925
Xdown6 level_down5 level_down6 vss sky130_fd_pr__res_high_po_0p35 l=1.56
Xdown7 level_down6 level_down7 vss sky130_fd_pr__res_high_po_0p35 l=0.805
Xup6_1 level_down7 up6_1 vss sky130_fd_pr__res_high_po_0p35 l=27
Xup6_2 up6_1 level_up6 vss sky130_fd_pr__res_high_po_0p35 l=23.3
Xup5 level_up6 level_up5 vss sky130_fd_pr__res_high_po_0p35 l=1.575
Xup4 level_up5 level_up4 vss sky130_fd_pr__res_high_po_0p35 l=2.78
Xup3 level_up4 level_up3 vss sky130_fd_pr__res_high_po_0p35 l=5.115
Xup2 level_up3 level_up2 vss sky130_fd_pr__res_high_po_0p35 l=10.65
Xup1_1 level_up2 up1_1 vss sky130_fd_pr__res_high_po_0p35 l=14.74
Xup1_2 up1_1 level_up1 vss sky130_fd_pr__res_high_po_0p35 l=14.74

* reference
* V* grows from 30.5 to 42.5 mV between 2.7 and 4.2 V, faster than Vin/R alone would give at
* the low end. The strips below carry Vin over 1.2 Mohm, and offset sinks a fixed current from
* ibias that lifts the levels by a fixed amount. Only that part follows the resistors' absolute
* value and temperature, so its size and the shunt centre the levels between ss_hot and the
* cold corners with low passives, rather than fit V* at typical alone.
Xreference_1 level_up1 reference_1 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_2 reference_1 reference_2 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_3 reference_2 reference_3 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_4 reference_3 reference_4 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_5 reference_4 reference_5 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_6 reference_5 reference_6 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_7 reference_6 reference_7 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_8 reference_7 reference_8 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_9 reference_8 reference_9 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_10 reference_9 reference_10 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_11 reference_10 reference_11 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_12 reference_11 reference_12 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_13 reference_12 reference_13 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_14 reference_13 reference_14 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_15 reference_14 reference_15 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_16 reference_15 reference_16 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_17 reference_16 reference_17 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_18 reference_17 reference_18 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_19 reference_18 reference_19 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_20 reference_19 reference_20 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_21 reference_20 reference_21 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_22 reference_21 reference_22 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_23 reference_22 reference_23 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_24 reference_23 reference_24 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_25 reference_24 reference_25 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_26 reference_25 reference_26 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_27 reference_26 reference_27 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_28 reference_27 reference_28 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_29 reference_28 reference_29 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_30 reference_29 reference_30 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_31 reference_30 reference_31 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_32 reference_31 reference_32 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_33 reference_32 reference_33 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_34 reference_33 reference_34 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_35 reference_34 reference_35 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_36 reference_35 reference_36 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_37 reference_36 reference_37 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_38 reference_37 reference_38 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_39 reference_38 reference_39 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_40 reference_39 reference_40 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_41 reference_40 reference_41 vss sky130_fd_pr__res_high_po_0p35 l=27
Xreference_42 reference_41 reference_42 vss sky130_fd_pr__res_high_po_0p35 l=28.8
Xreference_43 reference_42 reference_bottom vss sky130_fd_pr__res_high_po_0p35 l=19.1
Xreference_switch reference_bottom auto_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kohm, 0.2 % of the branch
Xoffset level_up1 ibias offset_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=12 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 0.6 uA, long against the 3 V on its drain
Xoffset_switch offset_tail auto_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only

* tap switches
* The taps sit within 70 mV of pvin, where only a PMOS conducts. At code 111 the up input takes
* level_up6 and at code 001 the down input takes level_down2, so that no gate floats while the
* output is held low.
Xup_select1 level_up1 code1_b up_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries gate charge only
Xup_select2 level_up2 code2_b up_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xup_select3 level_up3 code3_b up_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xup_select4 level_up4 code4_b up_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xup_select5 level_up5 code5_b up_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xup_select6 level_up6 code6_b up_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xup_select7 level_up6 code7_b up_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xdown_select1 level_down2 code1_b down_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xdown_select2 level_down2 code2_b down_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xdown_select3 level_down3 code3_b down_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xdown_select4 level_down4 code4_b down_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xdown_select5 level_down5 code5_b down_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xdown_select6 level_down6 code6_b down_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1
Xdown_select7 level_down7 code7_b down_level avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_select1

* comparators
* Each is an NMOS pair with a PMOS mirror load. With their sources near pvin - 1.3 V, the pair's
* body effect lifts their threshold above the loads', which keeps the pair saturated with its
* gates at pvin. Pair and loads run in weak inversion. Nine of the kit's tt_mm samples gave
* 1.4 mV of offset one sigma with 192 um2 a side and a load, so both are three times that area,
* which gave 0.5 mV. Each side is split in four for a common-centroid layout.
Xup_tail up_common ibias up_tail_switch vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 uA from the 10 uA bias diode, weak inversion in the pair
Xup_tail_switch up_tail_switch auto_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
Xup_held_a up_mirror held up_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a quarter of 576 um2 a side
Xup_level_a up_out up_level up_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ common centroid with up_held
Xup_level_b up_out up_level up_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_level_a
Xup_held_b up_mirror held up_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_held_a
Xup_held_c up_mirror held up_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_held_a
Xup_level_c up_out up_level up_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_level_a
Xup_level_d up_out up_level up_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_level_a
Xup_held_d up_mirror held up_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_held_a
Xup_mirror up_mirror up_mirror avin avin sky130_fd_pr__pfet_g5v0d10v5 w=72 l=8 nf=6 ad=10.08 as=13.68 pd=73.68 ps=98.28 $ 576 um2, weak inversion at 0.25 uA
Xup_load up_out up_mirror avin avin sky130_fd_pr__pfet_g5v0d10v5 w=72 l=8 nf=6 ad=10.08 as=13.68 pd=73.68 ps=98.28 $ same as up_mirror
Xup_reset up_out auto_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds up_out at avin while auto is low
Xup_gain_p up_high up_out avin avin sky130_fd_pr__pfet_g5v0d10v5 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ the load's W/L at the load's current, small on up_out
Xup_gain_n up_high ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the tail, draws only while up is asserted
* The down comparator also keeps the held node on its mirror side. On the output side, the
* gate-drain capacitance of the pair times the stage's gain would load the held node with
* picofarads near the trip, and each swing of the output would kick it by several mV.
Xdown_tail down_common ibias down_tail_switch vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_tail
Xdown_tail_switch down_tail_switch auto_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
Xdown_held_a down_mirror held down_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_held_a
Xdown_level_a down_out down_level down_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ common centroid with down_held
Xdown_level_b down_out down_level down_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as down_level_a
Xdown_held_b down_mirror held down_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_held_a
Xdown_held_c down_mirror held down_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_held_a
Xdown_level_c down_out down_level down_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as down_level_a
Xdown_level_d down_out down_level down_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as down_level_a
Xdown_held_d down_mirror held down_common vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as up_held_a
Xdown_mirror down_mirror down_mirror avin avin sky130_fd_pr__pfet_g5v0d10v5 w=72 l=8 nf=6 ad=10.08 as=13.68 pd=73.68 ps=98.28 $ same as up_mirror
Xdown_load down_out down_mirror avin avin sky130_fd_pr__pfet_g5v0d10v5 w=72 l=8 nf=6 ad=10.08 as=13.68 pd=73.68 ps=98.28 $ same as up_mirror
Xdown_reset down_out auto_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_reset
Xdown_gain_p down_high down_out avin avin sky130_fd_pr__pfet_g5v0d10v5 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same as up_gain_p
Xdown_gain_n down_high ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as up_gain_n
* down_high is high while the held node is below the tap, so one inverter turns it round.
Xdown_invert_n down_decision down_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one nand gate
Xdown_invert_p down_decision down_high avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as down_invert_n

* output gating, nand3 of the decision, auto_v and the code
* up is held low at code 111 and down at code 001, where the selection has no step to take.
Xup_gate_na up_b up_high up_gate_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one inverter gate
Xup_gate_nb up_gate_s1 auto_v up_gate_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_na
Xup_gate_nc up_gate_s2 code7_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_na
Xup_gate_pa up_b up_high avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edges not critical
Xup_gate_pb up_b auto_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_pa
Xup_gate_pc up_b code7_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_pa
Xdown_gate_na down_b down_decision down_gate_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_na
Xdown_gate_nb down_gate_s1 auto_v down_gate_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_na
Xdown_gate_nc down_gate_s2 code1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_na
Xdown_gate_pa down_b down_decision avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_pa
Xdown_gate_pb down_b auto_v avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_pa
Xdown_gate_pc down_b code1_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_gate_pa

* outputs on vddl
* An avin-level input turns the vddl PMOS fully off, so one inverter brings each decision down.
Xup_n up up_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one synchroniser flop input
Xup_p up up_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS, in a well on vddl
Xdown_n down down_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up_n
Xdown_p down down_b vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as up_p

.ends vasseg_isense
