* Filter whose esr is written into its resistor, not given as a parameter
.param inductance=4.7u capacitance=10u dcr=0.1
.param rload={vout_target/iload}
resr out cap 5m
