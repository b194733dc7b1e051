* Level shifter from vddl logic to avin

.subckt vasseg_ls in out outb vddl avin vss

* input inverter on vddl
* drives one pull-down gate only
Xinput_n inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x the NMOS because the PMOS has little overdrive at 1.62 V
Xinput_p inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-downs
* The pull-downs are sized at the kit's fs section, -40 C, 1.62 V in and 4.2 V out, where
* slow NMOS fight fast PMOS. A flip needs w of about 1.4 there, so w = 4 leaves 2.8x margin.
Xpull_set lat_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as pull_set
Xpull_reset lat inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* l = 1.5 weakens the pair for the contention case, delay 1.8 ns at ss, 2.7 V, 125 C
Xcross_set lat_b lat avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as cross_set
Xcross_reset lat lat_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output inverters on avin
* drives the 30 fF load, 0.3 ns rise delay at tt
Xout_n out lat_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x the NMOS, for equal edges
Xout_p out lat_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as out_n, keeps both latch nodes equally loaded
Xoutb_n outb lat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as out_p
Xoutb_p outb lat avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends vasseg_ls
