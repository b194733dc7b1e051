* PMOS gate driver of one unit segment
.subckt vasseg_drv_p phase_p en gate avin vss

* nand2
xnand_p_phase nand phase_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16 $ with the 8 um NMOS, about 30 fF at phase_p
xnand_p_en nand en avin avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16 $ same as the phase_p side
xnand_n_phase nand phase_p stack vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16 $ at the output, so the stack node is already low
xnand_n_en stack en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16 $ same as the phase_p side

* middle inverter
xmiddle_p middle nand avin avin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.6 as=7.1 pd=42.24 ps=52.84 $ 3x the nand input, turn-on path
xmiddle_n middle nand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72 $ turn-off path

* final inverter
xfinal_p gate middle avin avin sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5 nf=56 ad=39.2 as=40.7 pd=295.68 ps=306.28 $ turn-off, 6x the middle stage into 2.4 mm of gate
xfinal_n gate middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=6.72 as=7.92 pd=51.36 ps=59.96 $ turn-on, weak so that it matches the NMOS turn-off

.ends vasseg_drv_p
