* Filter with scale suffixes and unit letters: 4.7 uH, 22 uF, 100 mohm, 5 mohm
.param inductance=4.7uH capacitance=22u dcr=100m esr=5E-3
.param rload={vout_target/iload}
l1 sw lx {inductance} ic={il0}
