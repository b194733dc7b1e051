Vasseg power-up with vddl late, pwm low, code 111
.param vdd=3.6 vlogic=1.8
.param code0=1 code1=1 code2=1 iload=0.1 vout_target=1.8
* dcm high, because the zero-cross latch can come up set or clear
.param dcm=1
.param il0=0 vc0=0
.param vin_ramp=10u vddl_start=15u vddl_ramp=50u stop=70u
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../cells/vasseg_ls.spice
.include ../cells/vasseg_dtg.spice
.include ../cells/vasseg_sup.spice
.include ../cells/vasseg_zcd.spice
.include ../cells/vasseg_drv_p.spice
.include ../cells/vasseg_drv_n.spice
.include ../cells/vasseg_unit.spice
.include ../cells/vasseg_stage.spice

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=gear

* Supply ramps
* The bias current is on from the start, so that only vddl keeps the supervisor from asserting
* ok. vddl crosses the band in which the shifters start to work and ok asserts at about
* 36 mV/us, slowly enough that a wrongly set shifter has time to drive its segments.
vpvin pvin 0 pwl(0 0 {vin_ramp} {vdd})
vavin avin 0 pwl(0 0 {vin_ramp} {vdd})
vvddl vddl 0 pwl(0 0 {vddl_start} 0 {vddl_start + vddl_ramp} {vlogic})
ibias avin ibias 10u

* Pwm low, code 111 and dcm through kit 1.8 V buffers
* The code and dcm come from logic on vddl, so their sources rise with vddl.
vpwm pwm_source 0 0
xbuffer_pwm pwm_source 0 0 vddl vddl pwm sky130_fd_sc_hd__buf_2
vcode0 code0_source 0 pwl(0 0 {vddl_start} 0 {vddl_start + vddl_ramp} {vlogic*code0})
vcode1 code1_source 0 pwl(0 0 {vddl_start} 0 {vddl_start + vddl_ramp} {vlogic*code1})
vcode2 code2_source 0 pwl(0 0 {vddl_start} 0 {vddl_start + vddl_ramp} {vlogic*code2})
xbuffer_en0 code0_source 0 0 vddl vddl en0 sky130_fd_sc_hd__buf_2
xbuffer_en1 code1_source 0 0 vddl vddl en1 sky130_fd_sc_hd__buf_2
xbuffer_en2 code2_source 0 0 vddl vddl en2 sky130_fd_sc_hd__buf_2
vdcm dcm_source 0 pwl(0 0 {vddl_start} 0 {vddl_start + vddl_ramp} {vlogic*dcm})
xbuffer_dcm dcm_source 0 0 vddl vddl dcm sky130_fd_sc_hd__buf_2

xstage pvin avin vddl 0 pwm en0 en1 en2 dcm ibias sw out vasseg_stage

* Filter and load, starting discharged
.include filter.inc

.csparam vdd={vdd}
.csparam vlogic={vlogic}
.csparam vddl_start={vddl_start}
.csparam vddl_ramp={vddl_ramp}
.csparam vin_ramp={vin_ramp}
.csparam stop={stop}

.control
set num_threads=1
save time v(pvin) v(avin) v(vddl) v(out) v(xstage.xsup.ok) v(xstage.pwm_v)
save v(xstage.en_0) v(xstage.en_1) v(xstage.en_2) v(xstage.enb_0) v(xstage.enb_1) v(xstage.enb_2)
save v(xstage.xunit1.gate_p) v(xstage.xunit2.gate_p) v(xstage.xunit3.gate_p) v(xstage.xunit4.gate_p) v(xstage.xunit5.gate_p) v(xstage.xunit6.gate_p) v(xstage.xunit7.gate_p)
save v(xstage.xunit1.gate_n) v(xstage.xunit2.gate_n) v(xstage.xunit3.gate_n) v(xstage.xunit4.gate_n) v(xstage.xunit5.gate_n) v(xstage.xunit6.gate_n) v(xstage.xunit7.gate_n)
tran 10n $&stop

* Windows
* vddl is valid at 1.62 V, which the 1.62 V corners reach only at the end of the ramp.
let valid_level = 1.62
if vlogic < valid_level
  let valid_level = vlogic
end
let t_valid = vddl_start + vddl_ramp*valid_level/vlogic
let before_valid = time le t_valid

* ok counts as asserted from its last rise through 0.5 V, below any NMOS threshold that it
* drives, since the enables follow it well before it reaches avin/2.
let ok_low_times = time*(v(xstage.xsup.ok) lt 0.5)
let t_ok = vecmax(ok_low_times)
let t_last = vecmax(time)
if t_ok >= t_last
  echo "powerup: ok never asserted"
  quit 1
end
let before_ok = time lt t_ok

* PMOS drive until vddl is valid
* pwm is low throughout, so no PMOS gate may move away from pvin.
let gate_on_p_v = 0
foreach unit 1 2 3 4 5 6 7
  let drive_p = vecmax((v(pvin) - v(xstage.xunit{$unit}.gate_p))*before_valid)
  let gate_on_p_v = drive_p gt gate_on_p_v ? drive_p : gate_on_p_v
end

* NMOS drive until ok asserts
* From then on pwm low turns the NMOS side on, even before vddl is valid, unless the
* zero-cross latch came up set. A set latch holds every NMOS off until the first pwm pulse.
let gate_on_n_v = 0
foreach unit 1 2 3 4 5 6 7
  let drive_n = vecmax(v(xstage.xunit{$unit}.gate_n)*before_ok)
  let gate_on_n_v = drive_n gt gate_on_n_v ? drive_n : gate_on_n_v
end
let gate_on_v = gate_on_p_v gt gate_on_n_v ? gate_on_p_v : gate_on_n_v

* Enables before ok
* An NMOS-side enable is active low, so its drive is avin less enb.
let en_early_v = 0
foreach bit 0 1 2
  let enable = vecmax(v(xstage.en_{$bit})*before_ok)
  let en_early_v = enable gt en_early_v ? enable : en_early_v
  let enable = vecmax((v(avin) - v(xstage.enb_{$bit}))*before_ok)
  let en_early_v = enable gt en_early_v ? enable : en_early_v
end

* State of the pwm shifter with vddl absent
* With mismatch the shifter's latch can settle either way, and a high pwm_v here is the case
* in which the supervisor alone holds the PMOS side off.
let latch_window = (time ge vin_ramp)*(time le vddl_start)
let pwm_v_early = v(xstage.pwm_v)*latch_window
let pwm_v_early_v = vecmax(pwm_v_early)

* vddl at which ok asserts, and the output's peak
let ok_vddl = v(vddl)*(time le t_ok)
let ok_vddl_v = vecmax(ok_vddl)
let vout_peak_v = vecmax(v(out))

echo "gate_on_v = $&gate_on_v"
echo "gate_on_p_v = $&gate_on_p_v"
echo "gate_on_n_v = $&gate_on_n_v"
echo "en_early_v = $&en_early_v"
echo "ok_vddl_v = $&ok_vddl_v"
echo "pwm_v_early_v = $&pwm_v_early_v"
echo "vout_peak_v = $&vout_peak_v"
.endc
.end
