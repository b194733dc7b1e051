* Four 12 um NMOS fingers as Magic extracts them, every second one turned round
.subckt known out in vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=1.68 ps=12.28 w=12 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=1.68 ps=12.28 w=12 l=0.5
X3 vss in out vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.58 as=1.68 ps=12.28 w=12 l=0.5
C0 out vss 4.2f
C1 in vss 1.1f
.ends
