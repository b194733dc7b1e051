* Lumped inductor and output capacitor with the resistive load

.param inductance=4.7u capacitance=10u dcr=0.1 esr=5m
.param rload={vout_target/iload}

l1 sw lx {inductance} ic={il0}
rdcr lx out {dcr}
resr out cap {esr}
c1 cap 0 {capacitance} ic={vc0}
vsense out load 0
rload load 0 {rload}
.ic v(out)={vc0} v(cap)={vc0} v(lx)={vc0}
