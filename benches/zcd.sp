Vasseg zero-cross comparator bench
.param vdd=3.6 vlogic=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vasseg_dtg.spice
.include ../cells/vasseg_sup.spice
.include ../cells/vasseg_drv_p.spice
.include ../cells/vasseg_drv_n.spice
.include ../cells/vasseg_unit.spice
.include ../cells/vasseg_zcd.spice

* Five copies of the comparator. pulse and pulse_111 each turn seven units' NMOS off in three
* PFM pulses, at codes 001 and 111, and the third is measured, so that it starts from the state
* that a PFM gap leaves. static and static_111 see a slow ramp of sense for the trip level, and
* dcm loses dcm_v between two NMOS intervals.

* Three 40 mA pulses, 0.6 us apart
.param t_on={0.04*4.7u/(vdd - 1.8)}
.param t_first=0.3u t_second=0.9u t_third=1.5u

* supplies
* Each comparator has its own avin source, so that its current can be read alone, and each
* pulse circuit its own 10 uA bias.
Vavin avin 0 {vdd}
Vpvin pvin 0 {vdd}
Vvddl vddl 0 {vlogic}
Vpulse avin avin_pulse 0
Vpulse_111 avin avin_pulse_111 0
Vstatic avin avin_static 0
Vstatic_111 avin avin_static_111 0
Vdcm avin avin_dcm 0
Ibias avin ibias 10u
Ibias_111 avin ibias_111 10u

* pwm_v from an avin inverter pair, standing in for the level shifter as in benches/dtg.sp
Vpwm pwm_source 0 pwl(0 0 {t_first} 0 {t_first+0.5n} {vdd} {t_first+t_on} {vdd} {t_first+t_on+0.5n} 0
+ {t_second} 0 {t_second+0.5n} {vdd} {t_second+t_on} {vdd} {t_second+t_on+0.5n} 0
+ {t_third} 0 {t_third+0.5n} {vdd} {t_third+t_on} {vdd} {t_third+t_on+0.5n} 0)
Rpwm pwm_source pwm 1k
Xshifter1_n pwm_mid pwm 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshifter1_p pwm_mid pwm avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xshifter2_n pwm_v pwm_mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshifter2_p pwm_v pwm_mid avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dcm_v and dcm_vb through avin inverter pairs, high for the pulses and static, and low from
* 1.3 us for dcm
Vdcm_high dcm_high_source 0 {vdd}
Vdcm_low dcm_low_source 0 pwl(0 {vdd} 1.3u {vdd} 1.3005u 0)
Rdcm_high dcm_high_source dcm_high 1k
Rdcm_low dcm_low_source dcm_low 1k
Xdcm_high_n dcm_vb dcm_high 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcm_high_p dcm_vb dcm_high avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdcm_high_on dcm_v dcm_vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcm_high_op dcm_v dcm_vb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdcm_low_n dcm_late_b dcm_low 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcm_low_p dcm_late_b dcm_low avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdcm_low_on dcm_late dcm_late_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcm_low_op dcm_late dcm_late_b avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pulse circuits
* Each is the stage's low side at one code: a generator, a supervisor, seven units on one
* pair of drain buses with the routing straps. The phases and enables are loaded by the units'
* drivers and the comparator, with the stage's estimated wiring. In the 4.7 uH filter beside
* each, the 10 uF capacitor moves by under 1 mV in this run, so it stands as 1.8 V behind its
* 5 mohm.
.subckt pulse_circuit pwm_v ibias code0 code1 code2 dcm_v dcm_vb phase_p phase_nb dn sw vout
+ lsoff pvin avin zcd_avin vddl vss
Xgenerator pwm_v ibias phase_p phase_nb avin vss vasseg_dtg
Xsupervisor code0 code1 code2 lsoff ibias en0 en1 en2 enb0 enb1 enb2 vddl avin vss vasseg_sup
Xzcd dn vss phase_p phase_nb dcm_v dcm_vb en0 en1 en2 ibias sw vout lsoff zcd_avin vss vasseg_zcd
Xunit1 phase_p phase_nb en0 enb0 dp dn pvin avin vss vasseg_unit
Xunit2 phase_p phase_nb en1 enb1 dp dn pvin avin vss vasseg_unit
Xunit3 phase_p phase_nb en1 enb1 dp dn pvin avin vss vasseg_unit
Xunit4 phase_p phase_nb en2 enb2 dp dn pvin avin vss vasseg_unit
Xunit5 phase_p phase_nb en2 enb2 dp dn pvin avin vss vasseg_unit
Xunit6 phase_p phase_nb en2 enb2 dp dn pvin avin vss vasseg_unit
Xunit7 phase_p phase_nb en2 enb2 dp dn pvin avin vss vasseg_unit
Rdp dp sw 0.05
Rdn dn sw 0.05
Cwire_phase_p phase_p vss 100f
Cwire_phase_nb phase_nb vss 100f
Cwire_en0 en0 vss 20f
Cwire_enb0 enb0 vss 20f
Cwire_en1 en1 vss 40f
Cwire_enb1 enb1 vss 40f
Cwire_en2 en2 vss 80f
Cwire_enb2 enb2 vss 80f
Cwire_dp dp vss 100f
Cwire_dn dn vss 110f
Cwire_sw sw vss 1p
Cwire_lsoff lsoff vss 40f
.ends pulse_circuit

Xpulse pwm_v ibias avin 0 0 dcm_v dcm_vb phase_p phase_nb dn sw vout lsoff_pulse
+ pvin avin avin_pulse vddl 0 pulse_circuit
Lfilter sw filter_mid 4.7u
Rfilter filter_mid vout 0.1
Vfilter out_esr 0 1.8
Resr vout out_esr 5m

Xpulse_111 pwm_v ibias_111 avin avin avin dcm_v dcm_vb phase_p_111 phase_nb_111 dn_111 sw_111 vout_111
+ lsoff_pulse_111 pvin avin avin_pulse_111 vddl 0 pulse_circuit
Lfilter_111 sw_111 filter_mid_111 4.7u
Rfilter_111 filter_mid_111 vout_111 0.1
Vfilter_111 out_esr_111 0 1.8
Resr_111 vout_111 out_esr_111 5m

* static and dcm: sense from one unit's 1.7 ohm at code 001, or a seventh of it at code 111,
* at -60 mV, then rising 50 mV/us from 1.6 us. dcm's sense crosses zero late in the second
* NMOS interval, so that its latch is set when dcm_v falls. They share the code-001 phases.
Vstatic_sense static_source 0 pwl(0 -0.06 1.6u -0.06 2.8u 0)
Rstatic static_source static_sense 1.7
Rstatic_111 static_source static_sense_111 0.243
Vdcm_sense dcm_source 0 pwl(0 -0.06 1.2u -0.06 1.21u 0.01 1.45u 0.01 1.46u -0.06 1.6u -0.06 2.8u 0)
Rdcm dcm_source dcm_sense 1.7
Xstatic static_sense 0 phase_p phase_nb dcm_v dcm_vb avin 0 0 ibias sw_static out_static lsoff_static
+ avin_static 0 vasseg_zcd
Xstatic_111 static_sense_111 0 phase_p phase_nb dcm_v dcm_vb avin avin avin ibias sw_static_111
+ out_static_111 lsoff_static_111 avin_static_111 0 vasseg_zcd
Xdcm dcm_sense 0 phase_p phase_nb dcm_late dcm_late_b avin 0 0 ibias sw_dcm out_dcm lsoff_dcm
+ avin_dcm 0 vasseg_zcd
Vout_static out_static 0 1.8
Rsw_static sw_static out_static 1k
Vout_static_111 out_static_111 0 1.8
Rsw_static_111 sw_static_111 out_static_111 1k
Vout_dcm out_dcm 0 1.8
Rsw_dcm sw_dcm out_dcm 1k
Clsoff_static lsoff_static 0 20f
Clsoff_static_111 lsoff_static_111 0 20f
Clsoff_dcm lsoff_dcm 0 20f

.ic v(ibias)=1.2 v(ibias_111)=1.2

.save v(avin) v(phase_p) v(phase_nb) v(dn) v(sw) v(vout) v(xpulse.xunit1.gate_n) i(Lfilter)
+ v(phase_nb_111) v(dn_111) v(xpulse_111.xunit7.gate_n) i(Lfilter_111) v(lsoff_pulse_111)
+ v(lsoff_pulse) v(lsoff_static) v(lsoff_static_111) v(lsoff_dcm) v(static_sense)
+ v(static_sense_111) i(Vpulse)
.tran 0.05n 2.8u 0 0.2n

.control
run
let half = v(avin)[0]/2

* trip level, from the slow ramp of static, and at code 111
meas tran t_trip when v(lsoff_static)=$&half rise=1 td=1.6u
meas tran trip_v find v(static_sense) at=$&t_trip
let trip_mv = trip_v*1000
meas tran t_trip_111 when v(lsoff_static_111)=$&half rise=1 td=1.6u
meas tran trip_111_v find v(static_sense_111) at=$&t_trip_111
let trip_111_mv = trip_111_v*1000
print trip_mv trip_111_mv

* delay in the third pulse, from dn crossing the trip level to lsoff
* The crossing is searched from 20 ns after phase_nb falls, after the blanking, because at
* code 111 the ring of dn as the NMOS turns on crosses the level of a few mV.
meas tran t_nmos when v(phase_nb)=$&half fall=1 td=1.5u
let t_search = t_nmos + 20n
meas tran t_cross when v(dn)=$&trip_v rise=1 td=$&t_search
meas tran t_set when v(lsoff_pulse)=$&half rise=1 td=$&t_nmos
let delay_ns = (t_set - t_cross)*1e9
meas tran t_nmos_111 when v(phase_nb_111)=$&half fall=1 td=1.5u
let t_search_111 = t_nmos_111 + 20n
meas tran t_cross_111 when v(dn_111)=$&trip_111_v rise=1 td=$&t_search_111
meas tran t_set_111 when v(lsoff_pulse_111)=$&half rise=1 td=$&t_nmos_111
let delay_111_ns = (t_set_111 - t_cross_111)*1e9
print delay_ns delay_111_ns

* current into the filter when the NMOS gate falls through 0.5 V, at codes 001 and 111
meas tran t_off when v(xpulse.xunit1.gate_n)=0.5 fall=1 td=$&t_nmos
meas tran i_off find i(Lfilter) at=$&t_off
let i_off_ma = i_off*1000
meas tran t_off_111 when v(xpulse_111.xunit7.gate_n)=0.5 fall=1 td=$&t_nmos_111
meas tran i_off_111 find i(Lfilter_111) at=$&t_off_111
let i_off_111_ma = i_off_111*1000
print i_off_ma i_off_111_ma

* comparator current, armed from 20 ns after phase_nb falls until 3 ns before lsoff sets
* The window stops short of lsoff, because the anti-ring gates charge on its edge.
let t_armed = t_nmos + 20n
let t_armed_end = t_set - 3n
meas tran armed avg i(Vpulse) from=$&t_armed to=$&t_armed_end
let armed_ua = abs(armed)*1e6
print armed_ua

* idle current in the PMOS interval of the third pulse, and 0.3 to 0.8 us after lsoff sets
meas tran t_pmos when v(phase_p)=$&half rise=1 td=1.5u
meas tran t_pmos_end when v(phase_p)=$&half fall=1 td=1.5u
let idle_from = t_pmos + 20n
let idle_to = t_pmos_end - 5n
meas tran idle_pmos avg i(Vpulse) from=$&idle_from to=$&idle_to
let gap_from = t_set + 0.3u
let gap_to = t_set + 0.8u
meas tran idle_gap avg i(Vpulse) from=$&gap_from to=$&gap_to
let idle_ua = abs(idle_pmos)*1e6
if abs(idle_gap) > abs(idle_pmos)
  let idle_ua = abs(idle_gap)*1e6
end
print idle_ua

* the latch set in the second pulse is clear in the third PMOS interval
let clear_at = (t_pmos + t_pmos_end)/2
meas tran clear_v find v(lsoff_pulse) at=$&clear_at
print clear_v

* dcm_v low keeps a set latch until phase_p, then blocks the set of the slow ramp
meas tran dcm_hold_v find v(lsoff_dcm) at=1.45u
let block_from = t_pmos_end + 5n
meas tran dcm_block_v max v(lsoff_dcm) from=$&block_from to=2.8u
print dcm_hold_v dcm_block_v

* anti-ring switch, sw against Vout 0.3 us after lsoff sets
let ring_at = t_set + 0.3u
meas tran sw_ring find v(sw) at=$&ring_at
meas tran vout_ring find v(vout) at=$&ring_at
let ring_v = abs(sw_ring - vout_ring)
print ring_v
.endc

.end
