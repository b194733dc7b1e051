* NMOS gate driver of one unit segment
.subckt vasseg_drv_n phase_nb enb gate avin vss

* nor2
xnor_p_enb stack enb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ same as the phase_nb side
xnor_p_phase nor phase_nb stack avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ at the output, so the stack node is already high
xnor_n_phase nor phase_nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ with the 10 um PMOS, about 30 fF at phase_nb
xnor_n_enb nor enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as the phase_nb side

* Middle inverter. Its NMOS is deliberately weak: it slows the NMOS turn-on until the gate's
* 0.5 V crossing lines up with the PMOS gate reaching avin - 0.5 V in vasseg_drv_p.
xmiddle_p middle nor avin avin sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ turn-off path, sets the NMOS turn-off delay
xmiddle_n middle nor vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ turn-on path, delay matching

* final inverter
xfinal_p gate middle avin avin sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 $ turn-on, about half the pull-down
xfinal_n gate middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ turn-off, 6x the middle stage into 1.2 mm of gate

.ends vasseg_drv_n
