Vasseg supervisor power-up bench

.param vdd=3.6 vlogic=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vasseg_sup.spice
.include ../cells/vasseg_ls.spice

* one unit input, about 30 fF of NMOS and PMOS gate
.subckt unit_input in avin vss
Xn vss in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp avin in avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends unit_input

* supplies
* avin ramps with vddl at 0, then vddl ramps. At 30 us vddl drops out for 5 us and
* returns with a 10 ns edge, which gives the delay from vddl valid to ok.
Vavin avin 0 pwl(0 0 10u {vdd})
Vvddl vddl 0 pwl(0 0 15u 0 25u {vlogic} 30u {vlogic} 30.1u 0 35u 0 35.01u {vlogic})
Vsupervisor avin avin_supervisor 0

* lsoff from an inverter sized as the zero-cross comparator's output stage, low through
* power-up, then one pulse for the delay to the group-4 enb line. Its input follows avin, so
* that lsoff stays low while avin ramps, and carries the stage's 40 fF of lsoff wiring.
Vlsoff_input avin lsoff_input pwl(0 0 36u 0 36.0002u {vdd} 36.5u {vdd} 36.5002u 0)
Xlsoff_n lsoff lsoff_input 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlsoff_p lsoff lsoff_input avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Clsoff_wire lsoff 0 40f

* bias as in the dead-time generator
Ibias avin ibias 10u
Xbias_diode ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Level-shifter outputs are held high, their worst power-up state with vddl absent.
Xsupervisor avin avin avin lsoff ibias en0 en1 en2 enb0 enb1 enb2 vddl avin_supervisor 0 vasseg_sup

* Two shifters whose latches come up against their inputs, one input high and one low. A bench
* capacitor on one latch node decides which way each latch comes up while avin ramps. Each
* flips at the vddl level where its pull-down starts to win, and the shifters work from the
* higher of the two levels.
Xshifter_set vddl set_out set_outb vddl avin 0 vasseg_ls
Cset_start xshifter_set.lat 0 20f
Xshifter_reset 0 reset_out reset_outb vddl avin 0 vasseg_ls
Creset_start xshifter_reset.lat_b 0 20f

* unit inputs, 1, 2 and 4 per bit
Xload_en0 en0 avin 0 unit_input
Xload_en1a en1 avin 0 unit_input
Xload_en1b en1 avin 0 unit_input
Xload_en2a en2 avin 0 unit_input
Xload_en2b en2 avin 0 unit_input
Xload_en2c en2 avin 0 unit_input
Xload_en2d en2 avin 0 unit_input
Xload_enb0 enb0 avin 0 unit_input
Xload_enb1a enb1 avin 0 unit_input
Xload_enb1b enb1 avin 0 unit_input
Xload_enb2a enb2 avin 0 unit_input
Xload_enb2b enb2 avin 0 unit_input
Xload_enb2c enb2 avin 0 unit_input
Xload_enb2d enb2 avin 0 unit_input

.save v(avin) v(vddl) v(en0) v(en1) v(en2) v(enb0) v(enb2) v(lsoff) v(set_out) v(reset_out) v(xsupervisor.ok) i(Vsupervisor)
.tran 10n 37u

.control
run
let half_out = v(avin)[length(v(avin))-1]/2
let vddl_valid = 0.9*v(vddl)[length(v(vddl))-1]

* highest enable with vddl absent
meas tran peak0 max v(en0) from=0 to=15u
meas tran peak1 max v(en1) from=0 to=15u
meas tran peak2 max v(en2) from=0 to=15u
let en_peak_v = peak0
if peak1 > en_peak_v
  let en_peak_v = peak1
end
if peak2 > en_peak_v
  let en_peak_v = peak2
end
print en_peak_v

* ok on the vddl ramp
meas tran ok_ramp when v(xsupervisor.ok)=$&half_out rise=1
meas tran ok_trip find v(vddl) at=$&ok_ramp
let ok_vddl_v = ok_trip
print ok_vddl_v

* vddl at which the shifters work, and ok's margin over it
meas tran set_flip when v(set_out)=$&half_out rise=1
meas tran set_vddl find v(vddl) at=$&set_flip
meas tran reset_flip when v(reset_out)=$&half_out fall=1
meas tran reset_vddl find v(vddl) at=$&reset_flip
let shifter_vddl_v = set_vddl gt reset_vddl ? set_vddl : reset_vddl
print shifter_vddl_v
let ok_margin_v = ok_vddl_v - shifter_vddl_v
print ok_margin_v

* ok after the dropout
meas tran valid_step when v(vddl)=$&vddl_valid rise=2
meas tran ok_step when v(xsupervisor.ok)=$&half_out rise=2
let ok_delay_us = (ok_step - valid_step)*1e6
print ok_delay_us

* enables during the dropout, from 1 us after vddl is lost
meas tran drop0 max v(en0) from=31u to=35u
meas tran drop2 max v(en2) from=31u to=35u
let en_dropout_v = drop0
if drop2 > en_dropout_v
  let en_dropout_v = drop2
end
print en_dropout_v

* supervisor current with vddl and ibias present
meas tran idle avg i(Vsupervisor) from=27u to=30u
let idle_ua = abs(idle)*1e6
print idle_ua

* lsoff to the group-4 enb line, set and clear
meas tran lsoff_set when v(lsoff)=$&half_out rise=1
meas tran enb_set when v(enb2)=$&half_out rise=1 td=35.9u
let lsoff_delay_ns = (enb_set - lsoff_set)*1e9
print lsoff_delay_ns
meas tran lsoff_clear when v(lsoff)=$&half_out fall=1
meas tran enb_clear when v(enb2)=$&half_out fall=1 td=36.1u
let lsoff_clear_ns = (enb_clear - lsoff_clear)*1e9
print lsoff_clear_ns
.endc

.end
