# Vasseg

Vasseg is the segmented CMOS push-pull power stage of an integrated 4 MHz buck converter in
SKY130, fed from one Li-ion cell (Vin 2.7 to 4.2 V, -40 to 125 C). The high-side PMOS and the
low-side NMOS switch are each split into seven identical unit segments, grouped 1, 2 and 4 by a
3-bit code, so that at light load only the gate charge that the load needs is switched. Every
device is a 5 V `g5v0d10v5` transistor. The main figure is the efficiency at 100 mA and 1.8 V
out.

```
 pwm ─────→ vasseg_ls ── pwm_v ──→ vasseg_dtg ──── phase_p, phase_nb ─────────────┐
 en0..en2 ─→ 3 x vasseg_ls ── en_ls ──→ vasseg_sup ── en[k], enb[k] ──────┐        │
 vddl ───────────────────────────────→ (vddl and bias present)            │        │
 ibias (10 uA) ──→ bias diode in vasseg_dtg, sensed by vasseg_sup         │        │
 dcm ─────→ vasseg_ls ── dcm_v ──→ vasseg_zcd ── lsoff ──→ vasseg_sup     │        │
                 dn and vss (Kelvin) ──┘  └── anti-ring switch, sw to vout  │        │
                                                                          ▼        ▼
                                   7 x vasseg_unit   NAND(phase_p, en) → inv → inv → PMOS gate
                                   (1 + 2 + 4)       NOR(phase_nb, enb) → inv → inv → NMOS gate
                                   dp ── 50 mohm ──┬── sw ── 4.7 uH ── vout, 10 uF, load (bench)
                                   dn ── 50 mohm ──┘
```

## Results

The stage rows run on the drawn level shifters, dead-time generator, supervisor, zero-cross
comparator and unit segments, each extracted with capacitance only, and the kit buffers that
stand in for the logic on pwm, the code and dcm run on the kit's own layout. Only the stage's
wiring between blocks stays a schematic, as estimated loads. The unit is Magic's netlist with
its fingers merged by `vasseg/merge.py`. Figures come from ngspice in the run named beside
them.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| Efficiency at 100 mA, code 111 | at least 85 % (stretch 90 %) | 93.22 % worst, 94.29 % at tt | ff_hot worst | extracted | CI d03ffe3 |
| Vout error at 100 mA, code 111 | at most 2 % | 0.017 % worst, 0.0166 % at tt | ss_hot worst | extracted | CI d03ffe3 |
| Light-load gain at 10 mA, 3.6 V (code 001 92.56 %, code 111 83.71 %) | at least 3 points | 8.85 points | tt | extracted | CI d03ffe3 |
| Dead time before sw rises | 0.5 to 5 ns | 2.55 to 3.06 ns | every corner | extracted | CI d03ffe3 |
| Dead time before sw falls | 0.5 to 5 ns | 2.71 to 3.59 ns | every corner | extracted | CI d03ffe3 |
| Dead time before sw rises, 20 mismatch samples a corner | 0.5 to 5 ns | 2.50 to 3.10 ns | every corner | extracted | CI d03ffe3 |
| Dead time before sw falls, 20 mismatch samples a corner | 0.5 to 5 ns | 2.66 to 3.64 ns | every corner | extracted | CI d03ffe3 |
| Rp + Rn at code 111, routing included | at most 1.5 ohm | 1.353 ohm | ss_hot | extracted, no wire resistance | CI d03ffe3 |
| Gate charge error from 1:2:4 | at most 10 % | 0.87 % | tt | extracted | CI d03ffe3 |
| Driver, level-shifter and bias current from Vin | at most 3 mA | 0.928 mA | tt | extracted | CI d03ffe3 |
| Leakage into sw at Vin/2, every segment off, zero-cross latch clear after a pwm pulse (stretch; a set latch joins sw to vout through the anti-ring switch) | at most 1 uA | 0.749 uA | ff_hot (0.211 uA at ss_hot) | extracted | CI d03ffe3 |
| Largest power-gate drive at power-up, before vddl is valid (own row) | at most 0.5 V | 0.397 V, 0.413 V with mismatch | ss_cold | extracted | CI d03ffe3 |
| Model against transistors at 100 mA, code 111 | at most 2 points | 0.0088 points | tt | model, on extracted block runs | CI d03ffe3 |
| Worst miss of the seven-unit fit of the model's parameters (own row) | at most 5 % | 0.33 % | tt | extracted | CI d03ffe3 |
| PFM efficiency at 1 mA, code 001 (own row) | at least 85 % | 88.55 % worst, 91.22 % at tt | ff_hot worst | extracted | CI d03ffe3 |
| Inductor current at the NMOS turn-off in a PFM pulse, code 001 (own row) | -5 to +5 mA | -0.78 to +0.68 mA | every corner | extracted | CI d03ffe3 |
| The same at code 010 (own row) | -5 to +5 mA | -0.92 to +0.29 mA | every corner | extracted | CI d03ffe3 |
| The same at code 111 (own row) | -5 to +5 mA | -1.21 to +0.76 mA | every corner | extracted | CI d03ffe3 |
| The same at code 001, 20 mismatch samples a corner (own row) | -5 to +5 mA | -1.77 to +1.74 mA | ss_hot and ss_cold | extracted | CI d03ffe3 |
| Sets of the zero-cross latch in 20 periods at 60 and 100 mA, code 111, dcm high (own row) | 0 | 0 | every corner | extracted | CI d03ffe3 |
| Inductor valley in the same periods (own row) | at least 20 mA | 22.5 mA at 60 mA, 62.2 mA at 100 mA | ff_hot | extracted | CI d03ffe3 |
| Model less transistors, spot checks at codes 001 and 111, 1, 10 and 100 mA | none | -1.65 to +0.63 points | tt | model and extracted | `make model-sweep` at e46c1e5 |

"CI d03ffe3" is the whole `.ci/run` on a clean clone of commit d03ffe3, with an empty HOME.
It was green, and so was the later CI ef64ce9, which changed only documents and the order of
the runs and gave every figure again. The stage's configuration ended in SIGNOFF PASS, and so did the configurations
of the level shifter, the generator, the supervisor and the unit. The comparator's and the
current sense's ended in SIGNOFF OPEN, on the rows listed in `signoff/pending`. The model
spot checks and the datasheet's model sweep are from `make model-sweep` at e46c1e5, whose
circuits differ from these only in the comparator. The figures over the corners are in the
datasheet, `doc/datasheet.md`, which is written from CI eb19c6c. That is the same whole run
on commit eb19c6c, which changed only documents and a comment. It was green with the same
verdicts and gave every figure of the datasheet again, to the digit printed.

Against the previous whole run, CI e46c1e5, the locked figures moved by a few hundredths at
most. The comparator's trip switch became seven units, its phase inputs and dcm_vb came to
the stage's nets, and every stage bench carries it. The efficiency at 100 mA at tt went from
94.30 to 94.29 %, the avin current from 0.927 to 0.928 mA, the light-load gain from 8.86 to
8.85 points, and the dead times moved by up to 0.03 ns. The gate-charge error fell from 0.96
to 0.87 %, which was not traced.

![Efficiency against load at tt, model lines and transistor spot checks](doc/datasheet_efficiency_tt.png)

| Block | Area | DRC and LVS | Own rows at their corners (extracted, CI d03ffe3) |
|---|---|---|---|
| `vasseg_unit` | 8,529 um^2 (limit 15,000) | clean, matched | driver skew 0.035 to 0.129 ns (limit 0.3 ns) at tt, ss_hot, ff_hot, ss_cold, ff_cold and sf at 125 C, 4.2 V |
| `vasseg_ls` | 287 um^2 | clean, matched | delay 0.38 to 2.37 ns (limit 3 ns) at tt, ss_hot, ss_cold and fs at -40 C, 1.62 V in, 4.2 V out |
| `vasseg_dtg` | 1,949 um^2 | clean, matched | gaps 2.44 to 3.86 ns (own limits 1.0 to 4.5 ns), 10 uA at tt, ff_cold, ff_hot and sf at 125 C, 4.2 V |
| `vasseg_sup` | 2,180 um^2 | clean, matched | ok asserts at vddl of 0.98 to 1.35 V (below 1.62 V), 0.108 to 0.253 V after the shifters work, lsoff to enb 0.58 to 1.31 ns (limit 3 ns), 0.50 to 2.71 uA idle (limit 5 uA), at tt, ss_hot, ff_hot, fs at -40 C, 4.2 V and ss at -40 C, 2.7 V |
| `vasseg_zcd` | 6,778 um^2 | clean, matched | turn-off current -1.07 to +0.81 mA at code 001 and -1.41 to +1.37 mA at code 111 (limit 5 mA either way) at tt, ss_hot, ff_hot, ff_cold and sf at 125 C, 4.2 V; delay, armed and idle current open |
| `vasseg_isense` | 42,786 um^2 | clean, matched | up trip at code 001 -2.44 to +1.85 mV and down trip at code 111 -1.40 to +0.85 mV from the plan (limit 3 mV either way), current 4.9 to 9.7 uA with auto high (limit 10 uA) and at most 0.017 uA with auto low, at tt, ss_hot, ff_hot and ss at -40 C, 2.7 V with low passives; held error 0.02 to 1.34 mV against 1 mV, open at ff_hot |

The current sense is drawn and signed off on its own, but it is not yet placed in the stage.
It goes in with the controller logic, which reads its up and down outputs.

The rows that are not met yet, and every part of the specification that is not built yet, are
listed in `signoff/pending`, which CI prints at the end of each run. How each figure moved from
the schematic to the extracted core, and why, is in `doc/design_notes.rst`.

Vasseg holds no feedback amplifier and no self-biased block. The zero-cross comparator is an
open-loop comparator biased from ibias only while it is armed. The only bias, ibias, comes from
outside, so the powerup bench is the stage's start-up case: supplies ramp with vddl absent,
and every power gate must stay within 0.5 V of its off rail until vddl is valid (the NMOS
gates until the supervisor's ok asserts). The stage holds no clocked logic yet. The code is a
static input, and the controller that will set it is the next part (listed in
`signoff/pending`), so there is no logic bench, no logic flow and no logic fault yet.

## PFM and diode emulation

With dcm high the stage emulates a diode on its low side. `vasseg_zcd` compares dn with the
NMOS array's own vss during the NMOS interval. Its set path is armed only while phase_p is
low, dcm_v is high and a blanking of about 10 to 13 ns has passed since phase_nb fell, and it
draws current only in that window, from ibias through switched mirrors. When dn rises through
the trip level, the latch sets lsoff, the supervisor raises every enb, and each NMOS gate falls
through its unit's NOR. The latch is cleared while phase_p is high, when phase_nb already holds
every NMOS off, and dcm low only blocks new sets. While lsoff is set, a transmission gate of
about 150 to 360 ohm holds sw at vout, so the ring of the inductor with the switch node dies
out and every pulse starts from the same state. With dcm low the comparator draws nothing and
the stage is the forced-PWM stage of the specification.

The trip level is set below zero so that the loop's own delay of about 20 ns ends near zero
current. It must be the same current at every code, and the drop that a current makes across
the array falls as 1/n with the n enabled units. So the comparator's trip switch, the 5 V
triode NMOS in its sense path whose drop sets the level, is built as seven identical units
grouped 1, 2 and 4 like the array. Each group conducts only while the comparator is armed and
its group's enable from `vasseg_sup` (en_0 to en_2, the code and ok) is high, so the switch's
resistance, and with it the level, scales as 1/n. At tt the level is -17.6 mV at code 001
and -2.2 mV at code 111 (comparator block run in CI d03ffe3), and what the comparator adds of its own stays within 0.43 mV at
every corner, about 1.5 mA at code 111 (the split of the two parts in `doc/design_notes.rst`).
Because the units are triode NMOS with their gates at avin, like the array's, the trip current
also follows Rn over the corners.

In PFM the controller, here the bench, sends single pwm pulses with dcm high. The on-time is
set from Vin for a 40 mA peak, and the pulse period is trimmed so that one pulse's charge
carries the load at 1.8 V. With dcm high and a current that stays positive through the NMOS
interval, the latch never sets, so in CCM the stage behaves as in forced PWM. The figures
below are from the extracted core in CI d03ffe3.

| Load | Code | Efficiency | Corner | Pulse period |
|---|---|---|---|---|
| 1 mA | 001 | 91.22 % | tt | 3.82 us |
| 1 mA | 001 | 91.36 % | ss_hot | 5.42 us |
| 1 mA | 001 | 89.95 % | ss_cold | 3.37 us |
| 1 mA | 001 | 88.55 % | ff_hot | 3.30 us |
| 1 mA | 001 | 93.59 % | ff_cold | 5.69 us |
| 0.1 mA | 001 | 76.83 % | tt | 38.2 us |
| 2 mA | 001 | 92.18 % | tt | 1.91 us |
| 5 mA | 001 | 92.77 % | tt | 0.76 us |
| 10 mA | 001 | 92.97 % | tt | 0.38 us |
| 1 mA | 111 | 86.40 % | tt | 4.02 us |

Vout stays within 0.017 % of 1.8 V at every point. In forced PWM the same 1 mA gives 63.50 % at
code 001 and 35.71 % at code 111 (transistor spot checks of `make model-sweep` at e46c1e5). At
0.1 mA the loss is about 54 uW, and the 10 uA that the bench draws from avin into ibias
whatever the load is 36 uW of it at 3.6 V (arithmetic on these figures, not a separate run).
Code 111 switches seven units' gate charge for each pulse, which is why code 001 is the code
for PFM.

The trip current is now the same at every code, and the sign-off judges it at codes 001, 010
and 111 at every corner. In CI d03ffe3 the NMOS turned off in the third PFM pulse with -0.78
to +0.68 mA still flowing at code 001, -0.92 to +0.29 mA at code 010 and -1.21 to +0.76 mA at
code 111. With the single trip switch of CI e46c1e5 the same pulse left +6.9 mA at code 010 and
+18.7 mA at code 111 at tt (runs on that cell outside CI), and the body diode carried the rest
of each pulse. PFM at 1 mA and code 111 rose from 78.91 to 86.40 % at tt between the two whole
runs, most likely for the same reason, though the two were not run apart. In CCM with dcm
high, buck_dcm starts code 111 at 60 mA and at 100 mA from the computed steady state and
counts the latch's sets over 20 periods. In CI d03ffe3 it counted none at either load at any
corner, with valleys of 22.5 to 39.8 mA at 60 mA and 62.2 to 79.5 mA at 100 mA. With the single
trip switch the latch had set in 14 to 20 of the 20 periods at 60 mA (`signoff sim` at tt,
ss_hot and ff_hot, outside CI).

Mismatch weighs more at the higher codes, because the comparator's offset is a voltage and the
array's resistance falls as 1/n. The mismatch row stays at code 001 (-1.77 to +1.74 mA in CI
d03ffe3). Run once outside CI with the same 20 samples, code 010 stayed within -3.5 to +2.8 mA,
but code 111 at ss_cold spread from -10.0 to +8.8 mA, which stands open in `signoff/pending`
with its analysis in `doc/design_notes.rst`.

## Pins

| Pin | Kind | Range | Use |
|---|---|---|---|
| `pvin` | supply | 2.7 to 4.2 V | sources and wells of the PMOS arrays |
| `avin` | supply | equal to pvin | shifters' outputs, generator, supervisor, comparator and drivers, on a pin of its own so that its current can be measured |
| `vddl` | supply | 1.62 to 1.98 V | input side of the level shifters |
| `vss` | ground | 0 V | every NMOS source and the substrate |
| `pwm` | input, vddl logic | 4 MHz, or single pulses in PFM | high turns the PMOS side on |
| `en0`, `en1`, `en2` | input, vddl logic | static | bit k enables 2^k unit segments |
| `dcm` | input, vddl logic | static | high enables diode emulation, low gives forced PWM |
| `ibias` | input | 10 uA into the pin | reference of the generator's delays, the comparator and its blanking |
| `sw` | output | -0.8 V to Vin + 0.8 V | switch node, after the two 50 mohm routing straps |
| `vout` | input, analog | 1.8 V | the output capacitor's node, for the anti-ring switch only |

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice, Magic, Netgen, KLayout, Verilator, Python 3 with NumPy, gdstk and matplotlib,
and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

On a fresh machine, from the project's root:

```
make buck     # draws and extracts the core, then runs the buck bench at typical
make test     # builds the model, installs the Python requirements and runs the tests
```

`make signoff` runs every check and every corner of the stage, `make blocks` runs the five
block benches at tt, and `bash .ci/run` does what CI does. `make layout` draws the five blocks
into `build/gds/`, and `make extract` writes the unit's merged netlist. Outside CI,
`make crossings` runs the block benches at the crossings (`doc/crossings.rst`), `make codestep`
steps the code while switching, and `make layout-plot` renders `doc/vasseg_unit_layout.png`.
`make model` builds the real-number model with Verilator, `make model-sweep` runs it from 1 to
100 mA with its transistor spot checks, and `make datasheet RUN="..."` writes
`doc/datasheet.md` from a sign-off run and the sweep.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file a block, with the reason for each device size |
| `benches/` | ngspice decks, one for each figure of the specification, and the block benches |
| `layout/` | the gdstk scripts that draw every leaf block, one module a block on shared drawing helpers, and the plot of the unit |
| `model/` | the real-number SystemVerilog model of the stage with its filter, and its testbench |
| `vasseg/` | the sizing tables (`tables.py`), the finger merge, the crossings run, the model's parameter extraction, runner and sweep, the datasheet generator and the measurement code that the benches call |
| `tests/` | tests of the measurement code, the merge, the model and the datasheet, on inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the stage's configuration with the locked limits, one configuration for each drawn block, and the pending list |
| `doc/` | the datasheet and its plots, the design review, the design notes, the crossings, the model sweep's tables and the unit's layout plot |

## Blocks

| Cell | What it does |
|---|---|
| `vasseg_ls` | cross-coupled level shifter from vddl to avin, sized for slow NMOS at 1.62 V against fast PMOS at 4.2 V and -40 C (five copies: pwm, en0..en2 and dcm) |
| `vasseg_dtg` | break-before-make generator whose two current-starved delays are biased from ibias, giving phase_p and phase_nb |
| `vasseg_sup` | holds every enable at 0 until vddl and the bias are both present, and every NMOS gate off while lsoff is set; one gating cell placed three times |
| `vasseg_zcd` | zero-cross comparator on dn against the NMOS array's vss, armed after a blanking in the NMOS interval with dcm high, an SR latch giving lsoff, and the anti-ring switch from sw to vout |
| `vasseg_drv_p`, `vasseg_drv_n` | NAND2 or NOR2 of the phase and the enable, then two tapered inverters, turn-off stronger than turn-on |
| `vasseg_unit` | one driver of each kind, a 2.4 mm PMOS at L 0.5 um and a 1.2 mm NMOS at L 0.65 um (12 um fingers), drawn with a guard ring round each array and an n-well collector ring on avin round the NMOS array |
| `vasseg_stage` | five shifters, the generator, the supervisor, the comparator, seven units written out one by one, two 50 mohm metal-5 straps and estimated wire loads between blocks |

Every leaf block is drawn by `layout/vasseg_layout.py`, which calls one module a block
(`layout/unit.py`, `level_shifter.py`, `deadtime_generator.py`, `supervisor.py` and
`zero_cross.py`) on the layer table and drawing helpers of `layout/drawing.py`. The stage places
one extracted unit netlist seven times, so the 1:2:4 ratio comes from placement alone. Only
the stage itself stays a schematic: its wiring between the blocks is written as estimated
loads.

![vasseg_unit layout](doc/vasseg_unit_layout.png)

## Benches

The buck bench starts from the periodic steady state. Short runs from one start state trim the
duty and the inductor's start current until the inductor valley stops drifting and the mean
inductor current equals the load current, with the capacitor at 1.8 V. Then 100 periods are
measured, and `vasseg/efficiency.py` computes the efficiency from the energy drawn from pvin,
avin and vddl, the load energy, and the change of energy in the inductor and the capacitor. A
run whose stored energy moves by more than 1 % of the load energy fails, because it was not in
steady state. The light-load bench runs codes 111, 001, 010 and 011 at 10 mA in the same way,
as four single-thread ngspice processes side by side.

| Bench | Prints | Runs |
|---|---|---|
| buck | efficiency_pct, vout_error_pct, storage_pct | code 111, 100 mA, trimmed, then 100 periods |
| lightload | gain_pts, with each code's efficiency | codes 111, 001, 010, 011 at 10 mA and 3.6 V |
| deadtime | rise_ns, fall_ns (shortest and longest over the units), gap_rise_ns, gap_fall_ns | code 111, 100 mA, third period |
| ron | rp_ohm, rn_ohm, total_ohm | code 111, 100 mA drawn out of sw |
| gatecharge | ratio_error_pct | avin charge per period at codes 000, 001, 010, 100, each with 100 mA drawn from sw by a constant sink in place of the filter |
| current | vin_ma | mean avin current over 20 periods, code 111, 100 mA |
| leakage | switch_ua, pvin_ua, vss_ua | code 000, sw held at Vin/2 and vout open, read with pwm low after a pwm pulse has cleared the zero-cross latch |
| powerup | gate_on_v, en_early_v | pvin and avin ramp in 10 us with vddl at 0, then vddl ramps in 50 us, pwm low, code 111 |
| model_parameters | the model's parameters, and unit_fit_pct for the own row model_units | thirteen block runs, listed under Model below |
| model | error_pts, with both efficiencies and every parameter | the model_parameters runs and the buck at 100 mA, code 111, side by side, then the model |
| buck_point | efficiency_pct | one buck run at `--at code=N --at iload=A`, for the spot checks of `make model-sweep`; no row uses it, so sign-off does not run it |
| zcd_pulse | i_off_ma, the inductor current as the NMOS gates fall through 0.5 V | three PFM pulses of 40 mA peak at code 001, dcm high, the third measured |
| pfm | efficiency_pct, vout_error_pct | 1 mA at code 001 at every corner, and at tt also 0.1, 2, 5 and 10 mA and 1 mA at code 111, each a single-thread process with its period trimmed for 1.8 V |
| buck_dcm | lsoff_sets, valley_ma | 60 and 100 mA at code 111, dcm high, 20 periods from the computed steady state without a trim |

The powerup bench runs with dcm high, because the zero-cross latch comes up in either state.
It takes the PMOS gates' drive (pvin less the gate) over the whole window until
vddl is valid, and the NMOS gates' drive until the supervisor's ok asserts. From then on pwm
low turns the NMOS side on, before vddl has reached its valid level, unless the zero-cross
latch came up set. The latch has no power-on reset, and only phase_p high clears it. A set
latch holds every NMOS off and joins sw to vout through the anti-ring switch until the first
pwm pulse clears it, and from then on the stage switches normally. The bench does not judge
the NMOS gates after ok asserts, so it does not show this state.

The drawn blocks' own rows use `benches/ls.sp`, `benches/dtg.sp`, `benches/sup.sp`,
`benches/zcd.sp`, `benches/unit_skew.sp` and `benches/isense.sp`.

### Bench times

The whole of CI took 41.6 minutes on 8 cores in CI ef64ce9, against the 30-minute aim, and its
processes used 292 CPU-minutes (the `time` of the whole run, 274.5 in CI d03ffe3). So on 8
cores no order of the runs can bring it much under 35 minutes, and on 2 cores it would need
well over two hours, past CI's 120-minute cutoff. That last figure is arithmetic on these runs,
not a run on such a machine. Both stand in `signoff/pending` as `ci_time`. CI ef64ce9 differs
from CI d03ffe3 only in documents and in running the blocks three cores' worth, and it gave
every figure of every configuration again, to the digit printed.

On 8 cores or more, `.ci/run` runs the drawn blocks' configurations one after another beside
the stage's, three cores' worth, because the stage's run leaves cores idle while its longest
runs finish. In CI ef64ce9 the stage's sign-off took 37.2 minutes and the blocks' 39.2 minutes
(the unit's 11.3, the current sense's 10.6, the comparator's 8.8, the generator's 8.1 and the
shifter's and the supervisor's under a minute together). With two cores' worth in CI d03ffe3
they took 40.8 minutes beside a stage of 34.3, and the whole run 43.0. The faults check reruns
only the rows that its faults name, and took 3.0 minutes.

`make times` reads the start and end of each run folder. A command bench counts once as a run
and once for each ngspice process that it starts, so the lightload bench's four codes side by
side count four times in the process column. The table is its output on CI ef64ce9.

| Bench | Runs | Processes | Sum of run times (min) | Sum of process times (min) | Longest run (min) |
|---|---|---|---|---|---|
| buck | 5 | 5 | 80.8 | 80.8 | 18.1 |
| lightload | 1 | 4 | 15.6 | 59.4 | 15.6 |
| pfm | 5 | 20 | 28.8 | 45.0 | 12.6 |
| zcd_pulse | 55 | 55 | 42.4 | 42.4 | 1.4 |
| deadtime | 105 | 105 | 31.8 | 31.8 | 0.6 |
| powerup | 45 | 45 | 30.9 | 30.9 | 1.4 |
| model | 1 | 14 | 15.3 | 21.6 | 15.3 |
| buck_dcm | 10 | 10 | 15.4 | 15.4 | 1.9 |
| model_parameters | 1 | 13 | 1.5 | 8.5 | 1.5 |
| current | 1 | 1 | 1.8 | 1.8 | 1.8 |
| gatecharge | 1 | 1 | 1.5 | 1.5 | 1.5 |
| ron | 1 | 1 | 0.3 | 0.3 | 0.3 |
| leakage | 2 | 2 | 0.4 | 0.4 | 0.3 |
| unit_skew (vasseg_unit) | 6 | 6 | 31.1 | 31.1 | 6.0 |
| zcd (vasseg_zcd) | 5 | 5 | 22.6 | 22.6 | 5.5 |
| isense (vasseg_isense) | 4 | 4 | 20.8 | 20.8 | 6.8 |
| dtg (vasseg_dtg) | 4 | 4 | 15.9 | 15.9 | 4.4 |
| ls (vasseg_ls) | 4 | 4 | 0.7 | 0.7 | 0.3 |
| sup (vasseg_sup) | 5 | 5 | 0.4 | 0.4 | 0.1 |
| total | 261 | 304 | 358.0 | 431.2 | 18.1 |

Run times include waiting for a core, so the process sum is more than the CPU time, and it
grows with the load on the machine. Against CI e46c1e5 (32.9 minutes, about 250 run-minutes),
buck_dcm fell from 20.1 to 15.4 run-minutes although it now runs two loads, because it starts
from the computed steady state instead of a forced-PWM trim, and the trim runs of buck,
lightload and pfm now take steps of up to 2 ns. What grew is the new rows and benches.
zcd_pulse more than doubled with its rows at codes 010 and 111, the unit's and the generator's
benches now drive the next stages' real input devices instead of capacitors (unit_skew from 5.6
to 31.1 run-minutes), the comparator's bench runs five copies instead of three, and the current
sense is new. No bench alone breaks the aim. The largest shares are buck, whose longest run
alone takes 18.1 minutes, and the lightload and pfm benches with their side-by-side processes.

## Model

`model/vasseg_model.sv` is a real-number SystemVerilog model of the stage with its output
filter, which Verilator builds into `build/model/vasseg_model` (`make model`). It steps sw,
the inductor current and the capacitor voltage in 10 ps steps. In each period the PMOS
conducts through rp_route + rp_unit/n, where n is the number of enabled units, then both
switches are off for the dead time while the inductor current, of either sign, charges the
switch-node capacitance until a body diode clamps it, then the NMOS conducts, then the
second dead time. Each channel's conductance ramps over its measured gate edge, and sw is
solved implicitly each step, so a hard-switched edge and one that the inductor carries come
out of the same charge balance. Each period draws the code's gate charge from avin and vddl,
and the bias current flows all the time. The testbench trims the inductor current, the
capacitor voltage, the sw start voltage and the duty by Newton steps until one period
repeats itself with Vout at 1.8 V, then measures exactly 100 periods with the stored-energy
correction of `vasseg/efficiency.py`. `vasseg/model.py` writes and checks the parameter file
and runs the model.

No parameter is typed into the model. `vasseg/model_parameters.py` takes them from thirteen
single-thread ngspice runs of the stage at the corner given, six at a time.

| Parameter | Run |
|---|---|
| rp_route, rp_unit, rn_route, rn_unit | Rp and Rn at codes 001, 010, 100 and 111 with 14.3 mA a unit drawn out of sw, fitted to route + unit/n |
| q_base, q_unit, q_logic_base, q_logic_unit | avin and vddl charge per period at codes 000, 001, 010, 100 and 111 while switching, with 100 mA drawn from sw by a constant sink, fitted to base + n unit |
| i_bias, i_logic | avin and vddl current with pwm held low at code 000 |
| sw_charge table | C-V sweep of sw at code 000, up and down in 300 ns each |
| dead_rise, dead_fall, edge_p, edge_n | gate crossings at code 111, 100 mA, mean over the seven units |
| vf_p, vf_n and their slopes | sw forced above pvin and below ground at 10 and 100 mA, code 000 |
| vin, vlogic, period, filter | the corner, the bench period and the .param line of `benches/filter.inc` |

The model's premise is that the seven units are identical, so its own row model_units holds
the worst miss of any code from the two fits to 5 %. The planted missing group-4 unit breaks
that premise by about 15 %.

## Documents

`doc/datasheet.md` is the stage's datasheet, with the efficiency against load for every code
and the best code for each load. `vasseg/datasheet.py` generates it and its plots from a
sign-off run's `spec/values.csv` and the model sweep's tables (`doc/model_sweep.csv`,
`doc/model_parameters.csv` and `doc/spot_checks.csv`, written by `make model-sweep`).
`doc/design_review.rst` keeps the design review of the plan, with the test or run that covers
each finding. `doc/design_notes.rst` keeps each failure met during the design, with its cause
and its fix, the runs made outside CI, and how the figures moved from schematic to extracted.
`doc/crossings.rst` holds the block benches at the crossings, generated by `make crossings`.
