* Filter whose esr is an expression, which the extraction can't evaluate
.param inductance=4.7u capacitance=10u dcr=0.1 esr={dcr/20}
