* A cell with no device
.subckt empty out in vss
C0 out vss 1f
.ends
