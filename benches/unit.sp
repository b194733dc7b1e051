* Vasseg unit segment: driver delays, gate charge and on-resistance
.param vdd=3.6 vlogic=1.8
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vasseg_drv_p.spice
.include ../cells/vasseg_drv_n.spice
.include ../cells/vasseg_unit.spice

* supplies
vpvin pvin 0 {vdd}
vavin avin 0 {vdd}
vavin_off avin_off 0 {vdd}
vbuffer buffer 0 {vdd}

* Phase sources, 4 MHz with a 2 ns gap at each edge. phase_nb is high from 10 to 137 ns
* of each period and phase_p from 12 to 135 ns, so the PMOS side conducts about half
* the period.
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

* Five more units' driver inputs, so the phases see the load of a full stage
cphase_nb phase_nb 0 150f
cphase_p phase_p 0 150f

* Units under test. The disabled one gives the first-stage charge that is subtracted
* from the enabled unit's avin charge.
xunit phase_p phase_nb avin 0 dp dn pvin avin 0 vasseg_unit
xunit_off phase_p phase_nb 0 avin_off dp_off dn_off pvin avin_off 0 vasseg_unit

* Routing and load. The inductor is a 15 mA sink (a seventh of 100 mA, rounded up),
* because its current moves little within one edge and the stage draws no more.
rdp dp sw 0.05
rdn dn sw 0.05
rdp_off dp_off sw 0.05
rdn_off dn_off sw 0.05
iload sw 0 15m

.control
save v(phase_p) v(phase_nb) v(xunit.gate_p) v(xunit.gate_n) v(dp) v(dn) v(sw) i(vavin) i(vavin_off) v(pvin)
tran 10p 505n

* Second period only. The falling-phase targets start at 380 ns, after the Miller
* bump that the rising switch node puts on the NMOS gate.
let half = v(pvin)[0]/2
let p_off_level = v(pvin)[0] - 0.5
meas tran tp_on_p trig v(phase_p) val=half rise=1 td=255n targ v(xunit.gate_p) val=p_off_level fall=1 td=255n
meas tran tp_off_n trig v(phase_nb) val=half rise=1 td=255n targ v(xunit.gate_n) val=0.5 fall=1 td=255n
meas tran tp_off_p trig v(phase_p) val=half fall=1 td=380n targ v(xunit.gate_p) val=p_off_level rise=1 td=380n
meas tran tp_on_n trig v(phase_nb) val=half fall=1 td=380n targ v(xunit.gate_n) val=0.5 rise=1 td=380n

meas tran q_on integ i(vavin) from=250n to=500n
meas tran q_off integ i(vavin_off) from=250n to=500n

meas tran vdp avg v(dp) from=310n to=380n
meas tran vswp avg v(sw) from=310n to=380n
meas tran vdn avg v(dn) from=440n to=500n
meas tran vswn avg v(sw) from=440n to=500n

let tp_on_p_ns = tp_on_p*1e9
let tp_off_p_ns = tp_off_p*1e9
let tp_on_n_ns = tp_on_n*1e9
let tp_off_n_ns = tp_off_n*1e9
* Skew pairs the crossings that one dead time spans: PMOS on against NMOS off when the
* phases rise, PMOS off against NMOS on when they fall.
let skew_rise = abs(tp_on_p - tp_off_n)
let skew_fall = abs(tp_off_p - tp_on_n)
let skew_ns = 1e9*(skew_rise gt skew_fall ? skew_rise : skew_fall)
let qg_pc = (q_off - q_on)*1e12
let rp_ohm = (v(pvin)[0] - vdp)*0.05/(vdp - vswp)
let rn_ohm = -vdn*0.05/(vdn - vswn)
print tp_on_p_ns tp_off_p_ns tp_on_n_ns tp_off_n_ns skew_ns qg_pc rp_ohm rn_ohm
.endc

.end
