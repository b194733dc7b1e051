* PMOS gate driver of one unit segment
.subckt vasseg_drv_p phase_p en gate avin vss

* nand2
xnand_p_phase nand phase_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ with the 8 um NMOS, about 30 fF at phase_p
xnand_p_en nand en avin avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same as the phase_p side
xnand_n_phase nand phase_p stack vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ at the output, so the stack node is already low
xnand_n_en stack en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as the phase_p side

* middle inverter
xmiddle_p middle nand avin avin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 3x the nand input, turn-on path
xmiddle_n middle nand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ turn-off path

* final inverter
xfinal_p gate middle avin avin sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82 $ turn-off, 6x the middle stage into 2.4 mm of gate
xfinal_n gate middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ turn-on, weak so that it matches the NMOS turn-off

.ends vasseg_drv_p
