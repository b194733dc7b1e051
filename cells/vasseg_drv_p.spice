* PMOS gate driver of one unit segment
.subckt vasseg_drv_p phase_p en gate avin vss

* nand2
xnand_p_phase nand phase_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ with the 8 um NMOS, about 30 fF at phase_p
xnand_p_en nand en avin avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same as the phase_p side
xnand_n_phase nand phase_p stack vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ at the output, so the stack node is already low
xnand_n_en stack en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ same as the phase_p side

* middle inverter
xmiddle_p middle nand avin avin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 3x the nand input, turn-on path
xmiddle_n middle nand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ turn-off path

* final inverter
xfinal_p gate middle avin avin sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5 nf=56 ad=81.2 as=81.2 pd=592.48 ps=592.48 $ turn-off, 6x the middle stage into 2.4 mm of gate
xfinal_n gate middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ turn-on, weak so that it matches the NMOS turn-off

.ends vasseg_drv_p
