Vasseg zero-cross turn-off in PFM pulses, at code 001 unless a row sets the code
.param vdd=3.6 vlogic=1.8
.param code0=1 code1=0 code2=0 iload=1m vout_target=1.8
.param period=2u duty=0.05 il0=0 vc0={vout_target}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../cells/vasseg_ls.spice
.include ../cells/vasseg_dtg.spice
.include ../cells/vasseg_sup.spice
.include ../cells/vasseg_zcd.spice
.include ../cells/vasseg_drv_p.spice
.include ../cells/vasseg_drv_n.spice
.include ../cells/vasseg_unit.spice
.include ../cells/vasseg_stage.spice

.include stage_circuit.inc
.include filter.inc

* The switch node and both drain buses start at Vout, where the anti-ring switch leaves them
* in a PFM gap. With only sw set, the 8 pF of drain buses at 0 V would pull it down at once.
.ic v(sw)={vc0} v(xstage.dp)={vc0} v(xstage.dn)={vc0}

.csparam vdd={vdd}
.csparam vout_target={vout_target}
.csparam inductance={inductance}
.csparam code0={code0}
.csparam code1={code1}

.control
set num_threads=1
save i(l1) v(xstage.xunit1.gate_n) v(xstage.xunit2.gate_n) v(xstage.xunit4.gate_n) v(xstage.lsoff)

* Pulses for a 40 mA peak
* Three pulses are run and the third is measured, so that the latch and the comparator start
* the measured NMOS interval as they do in a long run of pulses. Each gap gives the anti-ring switch 350 ns to bring
* the current to zero and sw to Vout before the next pulse. The first pulse starts at 0, so
* that phase_p clears the latch before the first NMOS interval.
let t_on = 0.04*inductance/(vdd - vout_target)
let t_fall = 0.04*inductance/vout_target
let pulse_period = t_on + t_fall + 350e-9
let t_third_start = 2*pulse_period
let t_third = t_third_start + t_on
let t_stop = t_third + t_fall + 150e-9
let duty = t_on/pulse_period
alterparam period = $&pulse_period
alterparam duty = $&duty
alterparam dcm = 1
reset
tran 0.1n $&t_stop 0 0.2n uic

* Turn-off in the third NMOS interval, read on a unit that the code enables, and the current
* as the third pulse starts
if code0 > 0.5
  meas tran t_off when v(xstage.xunit1.gate_n)=0.5 fall=1 td=$&t_third
else
  if code1 > 0.5
    meas tran t_off when v(xstage.xunit2.gate_n)=0.5 fall=1 td=$&t_third
  else
    meas tran t_off when v(xstage.xunit4.gate_n)=0.5 fall=1 td=$&t_third
  end
end
meas tran i_off find i(l1) at=$&t_off
meas tran i_start find i(l1) at=$&t_third_start
let i_off_ma = 1000*i_off
let start_ma = 1000*i_start
let nmos_interval_ns = 1e9*(t_off - t_third)
echo "i_off_ma = $&i_off_ma"
echo "start_ma = $&start_ma"
echo "nmos_interval_ns = $&nmos_interval_ns"
.endc
.end
