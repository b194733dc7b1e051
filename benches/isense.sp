Vasseg current sense bench
.param vdd=3.6 vlogic=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/vasseg_dtg.spice
.include ../cells/vasseg_isense.spice

* Two copies of the sense run at codes 001 and 111, each on its own dp, and a third at code 001
* with auto low shares the first dp. For 20 periods each dp holds the planned level less 10 mV
* of drop (001) or plus 10 mV (111), from a hold preset to that level, and the held node's error
* and the currents are read at the end. Then pwm is held high, so that the sampler stays closed
* and the held node follows dp, and each rail is swept through the one trip level that the
* code has, up at 001 and down at 111, out to 15 mV past the plan and back.

* Planned levels, V* from the typical figures at 2.7, 3.6 and 4.2 V
.param vstar={vdd <= 3.6 ? 30.5m + (vdd - 2.7)*7.1m/0.9 : 37.6m + (vdd - 3.6)*4.9m/0.6}
.param plan_up={1.1*vstar*sqrt(2)}
.param plan_down={vstar*sqrt(6/7)/1.1}
.param span=10m reach=15m

* timing
.param period=250n duty={1.8/vdd + 0.02}
.param t_end={20*period}

* supplies
* Each sense has its own avin and pvin sources, so that its current can be read alone.
Vavin avin 0 {vdd}
Vpvin pvin 0 {vdd}
Vvddl vddl 0 {vlogic}
Vsense_one avin avin_one 0
Vsense_seven avin avin_seven 0
Vstring_one pvin pvin_one 0
Vstring_seven pvin pvin_seven 0
Vsense_idle avin avin_idle 0
Vstring_idle pvin pvin_idle 0
Ibias avin ibias 10u

* pwm_v from an avin inverter pair, standing in for the level shifter as in benches/dtg.sp
Vpwm pwm_source 0 pulse(0 {vdd} 0 0.5n 0.5n {duty*period - 0.5n} {period})
Rpwm pwm_source pwm 1k
Xshifter1_n pwm_mid pwm 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshifter1_p pwm_mid pwm avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xshifter2_n pwm_v pwm_mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshifter2_p pwm_v pwm_mid avin avin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phases from the generator, loaded by seven units and their wiring
Xgenerator pwm_v ibias phase_p phase_nb avin 0 vasseg_dtg
Cphase_p phase_p 0 0.25p
Cphase_nb phase_nb 0 0.25p

* dp as the stage makes it
* Each dp is a kit PMOS and NMOS pair switched by the phases through inverters, like the
* drivers, and the PMOS source is a rail at pvin less the drop. A 10 uA sink stands for the
* inductor's current, so that dp falls in the dead times as in the stage, where without it dp
* floated about 0.5 V above pvin. It adds about 1.6 mV of drop across the bench PMOS at tt.
Xdrive_p_n gate_p phase_p 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrive_p_p gate_p phase_p avin avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdrive_n_n gate_n phase_nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrive_n_p gate_n phase_nb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vtop_one rail_one_source 0 {vdd - plan_up + span}
Rtop_one rail_one_source rail_one 10
Iload_one dp_one 0 10u
Xpower_one_p dp_one gate_p rail_one avin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.6 as=11.6 pd=42.24 ps=61.32
Xpower_one_n dp_one gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.8 as=5.8 pd=20.56 ps=41.16
Vtop_seven rail_seven_source 0 {vdd - plan_down - span}
Rtop_seven rail_seven_source rail_seven 10
Iload_seven dp_seven 0 10u
Xpower_seven_p dp_seven gate_p rail_seven avin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.6 as=11.6 pd=42.24 ps=61.32
Xpower_seven_n dp_seven gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.8 as=5.8 pd=20.56 ps=41.16

* static code and auto, avin level through 1 kohm
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Vlow low_source 0 0
Rlow low_source low 1k

* the senses, each output loading a kit buffer on vddl as the synchroniser's first flop would
Xone dp_one pvin_one pwm_v phase_p high low low high ibias up_one down_one vddl avin_one 0 vasseg_isense
Xseven dp_seven pvin_seven pwm_v phase_p high high high high ibias up_seven down_seven vddl avin_seven 0 vasseg_isense
Xidle dp_one pvin_idle pwm_v phase_p high low low low ibias up_idle down_idle vddl avin_idle 0 vasseg_isense
Xload_up_one up_one 0 0 vddl vddl buffered_up_one sky130_fd_sc_hd__buf_2
Xload_down_one down_one 0 0 vddl vddl buffered_down_one sky130_fd_sc_hd__buf_2
Xload_up_seven up_seven 0 0 vddl vddl buffered_up_seven sky130_fd_sc_hd__buf_2
Xload_down_seven down_seven 0 0 vddl vddl buffered_down_seven sky130_fd_sc_hd__buf_2

* The holds start near their dp level, so that the error after 20 periods is what the held
* node's own charge leaves, and the slower settling from any other start is not counted.
.param sink_drop=1.6m
.ic v(ibias)=1.2 v(xone.held)={vdd - plan_up + span - sink_drop}
+ v(xseven.held)={vdd - plan_down - span - sink_drop} v(xidle.held)={vdd - plan_up + span - sink_drop}

.save v(vddl) v(pvin) v(pwm_v) v(phase_p) v(dp_one) v(dp_seven) v(rail_one) v(rail_seven)
+ v(rail_one_source) v(rail_seven_source)
+ v(xone.held) v(xseven.held) v(up_one) v(down_one) v(up_seven) v(down_seven)
+ i(Vsense_one) i(Vsense_seven) i(Vstring_one) i(Vsense_idle) i(Vstring_idle)
.option method=gear
.tran 0.2n {t_end} 0 2n

.control
set num_threads=1
run
let half = v(vddl)[0]/2
let pvin_v = v(pvin)[0]
if pvin_v < 3.6
  let vstar_v = 30.5m + (pvin_v - 2.7)*7.1m/0.9
else
  let vstar_v = 37.6m + (pvin_v - 3.6)*4.9m/0.6
end

* held node's error, its mean over period 20 against dp just before the sampler opens, the worse
* of the two copies. The comparators are far slower than a period, so they see the mean, and the
* ripple of a few mV that the edges couple in is printed apart.
let duty = 1.8/pvin_v + 0.02
let sampled_at = 19*250n + duty*250n - 10n
meas tran held_one avg v(xone.held) from=4.75u to=5u
meas tran dp_one_v find v(dp_one) at=$&sampled_at
meas tran held_seven avg v(xseven.held) from=4.75u to=5u
meas tran dp_seven_v find v(dp_seven) at=$&sampled_at
meas tran ripple_one pp v(xone.held) from=4.75u to=5u
let held_ripple_mv = ripple_one*1000
let error_one = (held_one - dp_one_v)*1000
let error_seven = (held_seven - dp_seven_v)*1000
print error_one error_seven held_ripple_mv
let held_error_mv = abs(error_one)
if abs(error_seven) > abs(error_one)
  let held_error_mv = abs(error_seven)
end
print held_error_mv

* current from avin and pvin over periods 5 to 20, auto high at code 001
let from = 5*250n
meas tran current_one avg i(Vsense_one) from=$&from to=5u
meas tran string_one avg i(Vstring_one) from=$&from to=5u
let current_ua = abs(current_one + string_one)*1e6
print current_ua

* static current with auto low, read in the NMOS interval of period 20 once the sampler's edges
* have passed, so that only the comparators and the strings could draw
let quiet_from = 19*250n + duty*250n + 40n
let quiet_to = 20*250n - 5n
meas tran current_idle avg i(Vsense_idle) from=$&quiet_from to=$&quiet_to
meas tran string_idle avg i(Vstring_idle) from=$&quiet_from to=$&quiet_to
let idle_current_ua = abs(current_idle + string_idle)*1e6
print idle_current_ua

* trip drops, read on the held node when the output crosses half of vddl
* A DC sweep with the sampler closed takes the comparators' own lag out of the figure, which on
* a ramp slow enough for the hold was 5 to 6.5 mV and cost 240 periods of run. The comparators
* with nothing to do at the code leave nodes that float in DC, so every point needs gmin
* stepping. So each rail is first swept in 0.5 mV steps over 25 mV, and then out and back in
* 0.02 mV steps over 1.2 mV about that crossing. The trip is the mean of the two fine crossings.
* Each sweep makes a new plot, so what is carried over is kept in variables.
let plan_up_v = 1.1*vstar_v*sqrt(2)
let plan_down_v = vstar_v*sqrt(6/7)/1.1
let up_start = pvin_v - plan_up_v + 0.010
let up_end = pvin_v - plan_up_v - 0.015
let down_start = pvin_v - plan_down_v - 0.010
let down_end = pvin_v - plan_down_v + 0.015
set half = "$&half"
set pvin_v = "$&pvin_v"
set plan_up_v = "$&plan_up_v"
set plan_down_v = "$&plan_down_v"
set up_start = "$&up_start"
set up_end = "$&up_end"
set down_start = "$&down_start"
set down_end = "$&down_end"
alter @vpwm[pulse] = [ $pvin_v $pvin_v 0 0.5n 0.5n 100n 250n ]

* up at code 001
dc vtop_one $up_start $up_end -0.5m
meas dc rail_up find v(rail_one_source) when v(up_one)=$half rise=1
meas dc down_one_max max v(down_one)
let fine_start = rail_up + 0.6m
let fine_end = rail_up - 0.6m
set down_one_max = "$&down_one_max"
set fine_start = "$&fine_start"
set fine_end = "$&fine_end"
dc vtop_one $fine_start $fine_end -0.02m
meas dc held_up_out find v(xone.held) when v(up_one)=$half rise=1
set held_up_out = "$&held_up_out"
dc vtop_one $fine_end $fine_start 0.02m
meas dc held_up_back find v(xone.held) when v(up_one)=$half fall=1
set held_up_back = "$&held_up_back"

* down at code 111
dc vtop_seven $down_start $down_end 0.5m
meas dc rail_down find v(rail_seven_source) when v(down_seven)=$half rise=1
meas dc up_seven_max max v(up_seven)
let fine_start = rail_down - 0.6m
let fine_end = rail_down + 0.6m
set up_seven_max = "$&up_seven_max"
set fine_start = "$&fine_start"
set fine_end = "$&fine_end"
dc vtop_seven $fine_start $fine_end 0.02m
meas dc held_down_out find v(xseven.held) when v(down_seven)=$half rise=1
set held_down_out = "$&held_down_out"
dc vtop_seven $fine_end $fine_start -0.02m
meas dc held_down_back find v(xseven.held) when v(down_seven)=$half fall=1

let up_trip_mv = ($pvin_v - ($held_up_out + $held_up_back)/2)*1000
let down_trip_mv = ($pvin_v - ($held_down_out + held_down_back)/2)*1000
let up_hysteresis_mv = abs($held_up_back - $held_up_out)*1000
let down_hysteresis_mv = abs(held_down_back - $held_down_out)*1000
print up_trip_mv down_trip_mv up_hysteresis_mv down_hysteresis_mv

* against the plan at this corner's Vin
let up_error_mv = up_trip_mv - $plan_up_v*1000
let down_error_mv = down_trip_mv - $plan_down_v*1000
print up_error_mv down_error_mv

* the outputs that the code holds low stay low
let held_low_v = $down_one_max
if $up_seven_max > $down_one_max
  let held_low_v = $up_seven_max
end
print held_low_v
.endc

.end
