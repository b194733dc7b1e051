* A finger with no length
.subckt no_length out in vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.68 pd=12.28 as=3.48 ps=24.58 w=12
.ends
