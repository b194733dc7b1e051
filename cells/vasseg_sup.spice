* Supervisor that holds every enable low until vddl and ibias are present

.subckt vasseg_sup en_ls0 en_ls1 en_ls2 ibias en0 en1 en2 enb0 enb1 enb2 vddl avin vss

* supply detector
* two in series, 0.5/32 overall, so the load draws 0.5 to 2.7 uA over the corners
Xload_top load_mid vss avin avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as load_top
Xload_bottom sense vss load_mid avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ok asserts at vddl of 0.94 to 1.33 V over the corners, above the level shifters' own
* working level (0.80 to 1.15 V) and below 1.62 V
Xsense_vddl sense vddl sense_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W/L of 4, so ok asserts from ibias of 0.69 to 1.03 V over the corners
Xsense_bias sense_tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MOS capacitor to avin. It makes sense follow avin during the avin ramp, while
* every device is still below threshold and the load can't hold it up.
Xsense_hold avin sense avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ok inverter
* drives six gate inputs
Xok_n ok sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as ok_n
Xok_p ok sense avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable 0
* light nand, so that its output follows avin at power-up
Xnand0_a nand0 en_ls0 nand0_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nand0_a
Xnand0_b nand0_tail ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to the NMOS because the edges are not critical
Xnand0_pa nand0 en_ls0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nand0_pa
Xnand0_pb nand0 ok avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor to avin, lifts the nand output during the avin ramp
Xnand0_hold avin nand0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3x the PMOS, holds en low as soon as avin clears the NMOS threshold
Xen0_n en0 nand0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small drain junction to avin, 4 unit inputs in 3.4 ns at tt
Xen0_p en0 nand0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor to vss. The unit inputs couple en to avin through their PMOS
* gates, and this keeps en below 0.4 V while avin ramps with nothing conducting.
Xen0_hold vss en0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enb nand, 4 unit inputs in 2.7 ns at tt
Xenb0_a enb0 en_ls0 enb0_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as enb0_a
Xenb0_b enb0_tail ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to the NMOS
Xenb0_pa enb0 en_ls0 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as enb0_pa
Xenb0_pb enb0 ok avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable 1
* light nand, so that its output follows avin at power-up
Xnand1_a nand1 en_ls1 nand1_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nand1_a
Xnand1_b nand1_tail ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to the NMOS because the edges are not critical
Xnand1_pa nand1 en_ls1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nand1_pa
Xnand1_pb nand1 ok avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor to avin, lifts the nand output during the avin ramp
Xnand1_hold avin nand1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3x the PMOS, holds en low as soon as avin clears the NMOS threshold
Xen1_n en1 nand1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small drain junction to avin, 4 unit inputs in 3.4 ns at tt
Xen1_p en1 nand1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor to vss. The unit inputs couple en to avin through their PMOS
* gates, and this keeps en below 0.4 V while avin ramps with nothing conducting.
Xen1_hold vss en1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enb nand, 4 unit inputs in 2.7 ns at tt
Xenb1_a enb1 en_ls1 enb1_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as enb1_a
Xenb1_b enb1_tail ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to the NMOS
Xenb1_pa enb1 en_ls1 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as enb1_pa
Xenb1_pb enb1 ok avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable 2
* light nand, so that its output follows avin at power-up
Xnand2_a nand2 en_ls2 nand2_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nand2_a
Xnand2_b nand2_tail ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to the NMOS because the edges are not critical
Xnand2_pa nand2 en_ls2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nand2_pa
Xnand2_pb nand2 ok avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor to avin, lifts the nand output during the avin ramp
Xnand2_hold avin nand2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3x the PMOS, holds en low as soon as avin clears the NMOS threshold
Xen2_n en2 nand2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small drain junction to avin, 4 unit inputs in 3.4 ns at tt
Xen2_p en2 nand2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor to vss. The unit inputs couple en to avin through their PMOS
* gates, and this keeps en below 0.4 V while avin ramps with nothing conducting.
Xen2_hold vss en2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enb nand, 4 unit inputs in 2.7 ns at tt
Xenb2_a enb2 en_ls2 enb2_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as enb2_a
Xenb2_b enb2_tail ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal to the NMOS
Xenb2_pa enb2 en_ls2 avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as enb2_pa
Xenb2_pb enb2 ok avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends vasseg_sup
