Vasseg unit segment driver skew at the power gates
.param vdd=3.6 vlogic=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vasseg_drv_p.spice
.include ../cells/vasseg_drv_n.spice
.include ../cells/vasseg_unit.spice
.include ../cells/vasseg_zcd.spice

* supplies
vpvin pvin 0 {vdd}
vavin avin 0 {vdd}
vbuffer buffer 0 {vdd}

* Phase sources, 4 MHz with a 2 ns gap at each edge
vphase_nb source_nb 0 pulse(0 {vdd} 10n 0.2n 0.2n 127n 250n)
vphase_p source_p 0 pulse(0 {vdd} 12n 0.2n 0.2n 123n 250n)

* Phase buffers on avin, sized as the dead-time generator's output pair
xbuffer_nb_1p buffer_nb source_nb buffer buffer sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbuffer_nb_1n buffer_nb source_nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_nb_2p phase_nb buffer_nb buffer buffer sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbuffer_nb_2n phase_nb buffer_nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
xbuffer_p_1p buffer_p source_p buffer buffer sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xbuffer_p_1n buffer_p source_p 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_p_2p phase_p buffer_p buffer buffer sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
xbuffer_p_2n phase_p buffer_p 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9

* Six more units' drivers, the zero-cross comparator and 100 fF of estimated bus wiring, so
* that the phases see the load of a full stage at code 111. The drivers stand alone rather
* than as units, because in an extracted netlist each of a unit's 449 fingers is a device.
* The comparator sits in forced PWM with dcm_v low. Its phase inputs are plain gates that do
* not depend on its bias, so ibias is tied to vss.
xdriver_p2 phase_p avin gate_p2 avin 0 vasseg_drv_p
xdriver_p3 phase_p avin gate_p3 avin 0 vasseg_drv_p
xdriver_p4 phase_p avin gate_p4 avin 0 vasseg_drv_p
xdriver_p5 phase_p avin gate_p5 avin 0 vasseg_drv_p
xdriver_p6 phase_p avin gate_p6 avin 0 vasseg_drv_p
xdriver_p7 phase_p avin gate_p7 avin 0 vasseg_drv_p
xdriver_n2 phase_nb 0 gate_n2 avin 0 vasseg_drv_n
xdriver_n3 phase_nb 0 gate_n3 avin 0 vasseg_drv_n
xdriver_n4 phase_nb 0 gate_n4 avin 0 vasseg_drv_n
xdriver_n5 phase_nb 0 gate_n5 avin 0 vasseg_drv_n
xdriver_n6 phase_nb 0 gate_n6 avin 0 vasseg_drv_n
xdriver_n7 phase_nb 0 gate_n7 avin 0 vasseg_drv_n
xcomparator 0 0 phase_p phase_nb 0 avin avin avin avin 0 0 0 lsoff_idle avin 0 vasseg_zcd
cwire_nb phase_nb 0 100f
cwire_p phase_p 0 100f

* The unit under test
xunit phase_p phase_nb avin 0 dp dn pvin avin 0 vasseg_unit

* Routing and a 15 mA sink (a seventh of 100 mA, rounded up) for the inductor
rdp dp sw 0.05
rdn dn sw 0.05
iload sw 0 15m

.control
save v(phase_p) v(phase_nb) v(xunit.gate_p) v(xunit.gate_n) v(pvin)
tran 10p 400n

* Second period only. The falling-phase targets start at 380 ns, after the Miller
* bump that the rising switch node puts on the NMOS gate.
let half = v(pvin)[0]/2
let p_off_level = v(pvin)[0] - 0.5
meas tran tp_on_p trig v(phase_p) val=half rise=1 td=255n targ v(xunit.gate_p) val=p_off_level fall=1 td=255n
meas tran tp_off_n trig v(phase_nb) val=half rise=1 td=255n targ v(xunit.gate_n) val=0.5 fall=1 td=255n
meas tran tp_off_p trig v(phase_p) val=half fall=1 td=380n targ v(xunit.gate_p) val=p_off_level rise=1 td=380n
meas tran tp_on_n trig v(phase_nb) val=half fall=1 td=380n targ v(xunit.gate_n) val=0.5 rise=1 td=380n

let skew_rise_ns = 1e9*abs(tp_on_p - tp_off_n)
let skew_fall_ns = 1e9*abs(tp_off_p - tp_on_n)
let skew_ns = skew_rise_ns gt skew_fall_ns ? skew_rise_ns : skew_fall_ns
print skew_ns skew_rise_ns skew_fall_ns
.endc

.end
