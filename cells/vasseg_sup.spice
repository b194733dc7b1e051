* Supervisor that holds every enable low until vddl and ibias are present

* Gating of one enable bit
.subckt vasseg_sup_gate en_ls ok lsoff_b en enb avin vss

* en nand
* light nand, so that its output follows avin at power-up
Xnand_a nand en_ls nand_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nand_a
Xnand_b nand_tail ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to the NMOS because the edges are not critical
Xnand_pa nand en_ls avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as nand_pa
Xnand_pb nand ok avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor to avin, lifts the nand output during the avin ramp
Xnand_hold avin nand avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* en inverter
* 3x the PMOS, holds en low as soon as avin clears the NMOS threshold
Xen_n en nand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small drain junction to avin, 4 unit inputs in 3.4 ns at tt
Xen_p en nand avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor to vss. The unit inputs couple en to avin through their PMOS
* gates, and this keeps en below 0.4 V while avin ramps with nothing conducting.
Xen_hold vss en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enb nand3
* lsoff_b sits next to the output, so the stack below it is already low when lsoff clears
* and its rise lifts only its own drain.
Xenb_c enb lsoff_b enb_upper vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* three in series at 6 um pull down about as hard as two at 4 um
Xenb_a enb_upper en_ls enb_lower vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* same as enb_a
Xenb_b enb_lower ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lsoff path, 4 unit inputs and the group-4 line in 1.3 ns at ss_hot, inside its 3 ns share
* of the 10 ns zero-cross loop
Xenb_pc enb lsoff_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* static inputs, edges not critical
Xenb_pa enb en_ls avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as enb_pa
Xenb_pb enb ok avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends vasseg_sup_gate

.subckt vasseg_sup en_ls0 en_ls1 en_ls2 lsoff ibias en0 en1 en2 enb0 enb1 enb2 vddl avin vss

* supply detector
* two in series, 0.5/32 overall, so the load draws 0.5 to 2.7 uA over the corners
Xload_top load_mid vss avin avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as load_top
Xload_bottom sense vss load_mid avin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ok asserts at vddl of 0.95 to 1.33 V over the corners, at least 85 mV above the level at
* which the shifters start to work (0.82 to 1.17 V) and below 1.62 V
Xsense_vddl sense vddl sense_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W/L of 4, so ok asserts from ibias of 0.69 to 1.03 V over the corners
Xsense_bias sense_tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MOS capacitor to avin. It makes sense follow avin during the avin ramp, while
* every device is still below threshold and the load can't hold it up. The drawn cell's wiring
* on sense and ok needs 48 um2 here, where 12 um2 let the PMOS gates see 0.54 V at ss_cold.
Xsense_hold avin sense avin avin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=3 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72

* ok inverter
* drives nine gate inputs
Xok_n ok sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as ok_n
Xok_p ok sense avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lsoff inverter
* pulls the three enb pull-ups on in 0.2 ns at ss_hot, and keeps the load on the
* zero-cross latch small
Xlsoff_n lsoff_b lsoff vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rise is not critical, it only lets the enb nands pull down again
Xlsoff_p lsoff_b lsoff avin avin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gating
xgate0 en_ls0 ok lsoff_b en0 enb0 avin vss vasseg_sup_gate
xgate1 en_ls1 ok lsoff_b en1 enb1 avin vss vasseg_sup_gate
xgate2 en_ls2 ok lsoff_b en2 enb2 avin vss vasseg_sup_gate

.ends vasseg_sup
