* Lumped inductor and output capacitor with the resistive load

.param inductance=4.7u capacitance=10u
.param rload={vout_target/iload}

l1 sw lx {inductance} ic={il0}
rdcr lx out 0.1
resr out cap 5m
c1 cap 0 {capacitance} ic={vc0}
vsense out load 0
rload load 0 {rload}
.ic v(out)={vc0} v(cap)={vc0} v(lx)={vc0}
