Vasseg code step 111 to 001 and back while switching, 100 mA
.param vdd=3.6 vlogic=1.8
.param iload=0.1 vout_target=1.8
.param period=250n duty=0.5 il0={iload} vc0={vout_target}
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

* Code edges
* Bits 1 and 2 fall to 001 in periods 3, 7, 11 and 15 and rise back to 111 two periods later,
* at the same phase. With stepping at 0 the code stays at 111, for the reference run.
* shift_on and shift_off move the edges that sit at the pwm edges, so that the enables can
* be made to reach the drivers just as the gates move.
.param shift_on=0 shift_off=0 stepping=1
.param code_low={vlogic*(1 - stepping)}
.param phase_on={shift_on}
.param phase_mid_p={duty*period/2}
.param phase_off={duty*period + shift_off}
.param phase_mid_n={(1 + duty)*period/2}
.param edge1={3*period + phase_on} edge2={5*period + phase_on}
.param edge3={7*period + phase_mid_p} edge4={9*period + phase_mid_p}
.param edge5={11*period + phase_off} edge6={13*period + phase_off}
.param edge7={15*period + phase_mid_n} edge8={17*period + phase_mid_n}

* Supplies
vpvin pvin 0 {vdd}
vavin avin 0 {vdd}
vvddl vddl 0 {vlogic}
ibias avin ibias 10u

* Pwm, code and dcm through kit 1.8 V buffers, forced PWM
vpwm pwm_source 0 pulse(0 {vlogic} 0 0.2n 0.2n {duty*period-0.2n} {period})
xbuffer_pwm pwm_source 0 0 vddl vddl pwm sky130_fd_sc_hd__buf_2
vcode0 code0_source 0 {vlogic}
vcode_step code_step_source 0 pwl(0 {vlogic}
+ {edge1} {vlogic} {edge1 + 0.2n} {code_low} {edge2} {code_low} {edge2 + 0.2n} {vlogic}
+ {edge3} {vlogic} {edge3 + 0.2n} {code_low} {edge4} {code_low} {edge4 + 0.2n} {vlogic}
+ {edge5} {vlogic} {edge5 + 0.2n} {code_low} {edge6} {code_low} {edge6 + 0.2n} {vlogic}
+ {edge7} {vlogic} {edge7 + 0.2n} {code_low} {edge8} {code_low} {edge8 + 0.2n} {vlogic})
xbuffer_en0 code0_source 0 0 vddl vddl en0 sky130_fd_sc_hd__buf_2
xbuffer_en1 code_step_source 0 0 vddl vddl en1 sky130_fd_sc_hd__buf_2
xbuffer_en2 code_step_source 0 0 vddl vddl en2 sky130_fd_sc_hd__buf_2
vdcm dcm_source 0 0
xbuffer_dcm dcm_source 0 0 vddl vddl dcm sky130_fd_sc_hd__buf_2

xstage pvin avin vddl 0 pwm en0 en1 en2 dcm ibias sw out vasseg_stage
.ic v(ibias)=1.2

.include filter.inc

.csparam vdd={vdd}
.csparam iload={iload}
.csparam vout_target={vout_target}
.csparam period={period}
.csparam inductance={inductance}

.control
set num_threads=1
save v(pvin) v(out) v(code_step_source) v(xstage.phase_p) v(xstage.phase_nb) v(xstage.en_1) v(xstage.enb_1)
save v(xstage.xunit1.gate_p) v(xstage.xunit2.gate_p) v(xstage.xunit3.gate_p) v(xstage.xunit4.gate_p) v(xstage.xunit5.gate_p) v(xstage.xunit6.gate_p) v(xstage.xunit7.gate_p)
save v(xstage.xunit1.gate_n) v(xstage.xunit2.gate_n) v(xstage.xunit3.gate_n) v(xstage.xunit4.gate_n) v(xstage.xunit5.gate_n) v(xstage.xunit6.gate_n) v(xstage.xunit7.gate_n)

* Start near the steady state
* As in the dead-time bench, the lossless duty and valley current are close enough for gate
* timing. Vout drifts from this start by a few mV over the run, so each step is taken
* against a reference run at code 111 from the same start.
let duty = (vout_target + 0.7*iload)/vdd
let il0 = iload - (vdd - vout_target)*duty*period/(2*inductance)
alterparam duty = $&duty
alterparam il0 = $&il0
let t_stop = 19*period

* Reference run at code 111
alterparam stepping = 0
reset
tran 0.5n $&t_stop uic
let change = 1
while change <= 8
  let change_period = 1 + 2*change
  let before_from = (change_period - 1)*period
  let before_to = change_period*period
  let after_from = (change_period + 1)*period
  let after_to = (change_period + 2)*period
  meas tran vout_before avg v(out) from=$&before_from to=$&before_to
  meas tran vout_after avg v(out) from=$&after_from to=$&after_to
  let reference = vout_after - vout_before
  set reference_$&change = "$&reference"
  let change = change + 1
end
destroy all

* Run with the code steps
alterparam stepping = 1
reset
tran 0.5n $&t_stop uic

* Vout step over whole periods, the period before each change against the one after
let reference1 = $reference_1
let reference2 = $reference_2
let reference3 = $reference_3
let reference4 = $reference_4
let reference5 = $reference_5
let reference6 = $reference_6
let reference7 = $reference_7
let reference8 = $reference_8
let change = 1
while change <= 8
  let change_period = 1 + 2*change
  let before_from = (change_period - 1)*period
  let before_to = change_period*period
  let after_from = (change_period + 1)*period
  let after_to = (change_period + 2)*period
  meas tran vout_before avg v(out) from=$&before_from to=$&before_to
  meas tran vout_after avg v(out) from=$&after_from to=$&after_to
  let step_mv = 1e3*(vout_after - vout_before - reference$&change)
  echo "vout_step_mv_$&change = $&step_mv"
  let change = change + 1
end

* Gate pulses, one a window for each unit and side
* A pulse is a gate excursion past 10 % of its swing. It is a runt when it is shorter than
* 5 ns at 50 % of the swing, or when it peaks below 90 %. The NMOS windows start half a
* PMOS pulse later than the PMOS ones, so that no NMOS pulse is cut by a window edge.
let swing = vdd
let low_level = 0.1*swing
let half_level = 0.5*swing
let high_level = 0.9*swing
let runt_count = 0
let pulse_count = 0
let shortest_pulse_ns = 1e3
let weakest_pulse_pct = 1e3
let overlap_ns = 0
let gate_p1 = v(xstage.xunit1.gate_p)
let gate_p2 = v(xstage.xunit2.gate_p)
let gate_p3 = v(xstage.xunit3.gate_p)
let gate_p4 = v(xstage.xunit4.gate_p)
let gate_p5 = v(xstage.xunit5.gate_p)
let gate_p6 = v(xstage.xunit6.gate_p)
let gate_p7 = v(xstage.xunit7.gate_p)
let gate_n1 = v(xstage.xunit1.gate_n)
let gate_n2 = v(xstage.xunit2.gate_n)
let gate_n3 = v(xstage.xunit3.gate_n)
let gate_n4 = v(xstage.xunit4.gate_n)
let gate_n5 = v(xstage.xunit5.gate_n)
let gate_n6 = v(xstage.xunit6.gate_n)
let gate_n7 = v(xstage.xunit7.gate_n)
let unit = 1
while unit <= 7
  let drive_p = v(pvin) - gate_p$&unit
  let drive_n = gate_n$&unit
  let on_p = drive_p gt half_level
  let on_n = drive_n gt half_level

  * Overlap at the turn-on levels of the two devices, after the first edges from the start
  let overlap = (drive_p gt 0.5)*(drive_n gt 0.5)*(time ge 2*period)
  meas tran overlap_s integ overlap from=0 to=$&t_stop
  let unit_overlap_ns = overlap_s*1e9
  if unit_overlap_ns > 0
    let overlap_at = vecmin(time*overlap + t_stop*(1 - overlap))
    echo "overlap: unit $&unit $&unit_overlap_ns ns, from $&overlap_at s"
  end
  if unit_overlap_ns > overlap_ns
    let overlap_ns = unit_overlap_ns
  end

  let cycle = 2
  while cycle < 18
    let side = 0
    while side < 2
      if side = 0
        let t_from = cycle*period
        let t_to = t_from + period
        meas tran peak max drive_p from=$&t_from to=$&t_to
        meas tran width_s integ on_p from=$&t_from to=$&t_to
      else
        let t_from = (cycle + duty/2)*period
        let t_to = t_from + period
        meas tran peak max drive_n from=$&t_from to=$&t_to
        meas tran width_s integ on_n from=$&t_from to=$&t_to
      end
      if peak > low_level
        let pulse_count = pulse_count + 1
        let width_ns = width_s*1e9
        let peak_pct = 100*peak/swing
        if width_ns < shortest_pulse_ns
          let shortest_pulse_ns = width_ns
        end
        if peak_pct < weakest_pulse_pct
          let weakest_pulse_pct = peak_pct
        end
        if width_ns < 5 | peak < high_level
          let runt_count = runt_count + 1
          echo "runt: unit $&unit side $&side window from $&t_from s, width $&width_ns ns, peak $&peak_pct %"
        end
      end
      let side = side + 1
    end
    let cycle = cycle + 1
  end
  let unit = unit + 1
end

echo "pulse_count = $&pulse_count"
echo "runt_count = $&runt_count"
echo "shortest_pulse_ns = $&shortest_pulse_ns"
echo "weakest_pulse_pct = $&weakest_pulse_pct"
echo "overlap_ns = $&overlap_ns"

set wr_vecnames
set wr_singlescale
let code = v(code_step_source)
let phase_p = v(xstage.phase_p)
let phase_nb = v(xstage.phase_nb)
let en1 = v(xstage.en_1)
let enb1 = v(xstage.enb_1)
let vout = v(out)
wrdata codestep.dat code phase_p phase_nb en1 enb1 gate_p1 gate_p2 gate_p7 gate_n1 gate_n2 gate_n7 vout
.endc
.end
