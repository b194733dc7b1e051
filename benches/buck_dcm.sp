Vasseg diode emulation in CCM, code 111: sets of the zero-cross latch from the computed steady state
.param vdd=3.6 vlogic=1.8
.param code0=1 code1=1 code2=1 iload=0.1 vout_target=1.8 settle=2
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

.include stage_circuit.inc
.include filter.inc

.csparam vdd={vdd}
.csparam vlogic={vlogic}
.csparam iload={iload}
.csparam vout_target={vout_target}
.csparam settle={settle}
.csparam period={period}
.csparam inductance={inductance}

.control
set num_threads=1
save i(l1) v(xstage.lsoff)

* Start at the computed steady state
* The count needs only a state, not a measured window, so the stage starts from estimates
* instead of a trim. The duty is the deadtime bench's estimate plus the drop of the body diodes
* in the two dead times (0.7 V for about 3 ns each), which that estimate leaves out. The run
* starts halfway through an NMOS interval, because there the stage's first 20 ns from 0 V cost
* only the body diode's drop, where on a pwm edge they cost the PMOS side. The inductor starts
* above the valley by what it loses before the PMOS turns on, about 10 ns after pwm rises.
let duty = (vout_target + 0.7*iload + 0.7*6n/period)/vdd
let valley = iload - (vdd - vout_target)*duty*period/(2*inductance)
let lead = (1 - duty)*period/2
let il0 = valley + (lead + 10n)*vout_target/inductance
alterparam duty = $&duty
alterparam il0 = $&il0
alterparam dcm = 1
reset

* pwm rises after the lead
* alter follows reset, which would undo it.
let width = duty*period - 0.2n
alter @vpwm[pulse] = [ 0 $&vlogic $&lead 0.2n 0.2n $&width $&period ]

* Twenty periods with dcm high after the settle periods
* The latch starts undefined in a run from 0 V, and the first PMOS interval clears it. At tt
* the first period's valley was already within 0.1 mA of the next, so one period would do, and
* the second is a spare. A later start would only let the duty's error move the valley further.
let t_start = lead + settle*period
let t_stop = lead + (settle + 20)*period
tran 0.5n $&t_stop uic

* Rising crossings of lsoff through avin/2 in the window
let level = vdd/2
let above = v(xstage.lsoff) gt level
let last = length(above) - 1
let before_last = last - 1
let earlier = above[0,$&before_last]
let later = above[1,$&last]
let inside = time[1,$&last] ge t_start
let rises = (later - earlier) gt 0
let lsoff_sets = floor(mean(rises*inside)*length(rises) + 0.5)
meas tran il_valley min i(l1) from=$&t_start to=$&t_stop
let valley_ma = 1000*il_valley
echo "lsoff_sets = $&lsoff_sets"
echo "valley_ma = $&valley_ma"
.endc
.end
