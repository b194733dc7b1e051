Vasseg diode emulation in CCM at 100 mA, code 111: sets of the zero-cross latch
.param vdd=3.6 vlogic=1.8
.param code0=1 code1=1 code2=1 iload=0.1 vout_target=1.8 settle=5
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
.csparam iload={iload}
.csparam vout_target={vout_target}
.csparam settle={settle}
.csparam period={period}
.csparam inductance={inductance}

.control
set num_threads=1
save v(out) i(l1) v(xstage.lsoff)

* Trim in forced PWM
* The trim runs with dcm low, so that a latch that sets falsely shows up in the count below
* rather than as a trim that does not settle.
.include duty_trim.inc

* Twenty periods with dcm high from the trimmed state
* Counting starts after the settle periods, because the latch starts undefined in a run
* from 0 V.
let t_start = settle*period
let t_stop = (settle + 20)*period
alterparam duty = $&duty
alterparam il0 = $&il0
alterparam dcm = 1
reset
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
