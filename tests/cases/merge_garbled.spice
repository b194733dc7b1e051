* A device line cut short in the middle of its nets
.subckt garbled out in vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12 l=0.5
X1 out in sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 w=12 l=0.5
.ends
