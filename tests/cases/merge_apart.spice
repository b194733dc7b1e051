* Parallel devices that must stay apart: another length, another gate, another bulk, another drain
.subckt apart out in other vss well
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12 l=0.5
X1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12 l=1
X2 out other vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12 l=0.5
X3 out in vss well sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12 l=0.5
X4 other in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12 l=0.5
X5 out in vss vss sky130_fd_pr__pfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12 l=0.5
X6 vss in out vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=1.68 ps=12.28 w=12 l=0.5
.ends
