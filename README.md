# Vasseg

Vasseg is the segmented CMOS push-pull power stage of an integrated 4 MHz buck converter in
SKY130, fed from one Li-ion cell (Vin 2.7 to 4.2 V, -40 to 125 C). The high-side PMOS and the
low-side NMOS switch are each split into seven identical unit segments, grouped 1, 2 and 4 by a
3-bit code, so that at light load only the gate charge that the load needs is switched. Every
device is a 5 V `g5v0d10v5` transistor. The main figure is the efficiency at 100 mA and 1.8 V
out.

```
 pwm ────→ vasseg_ls ── pwm_v ──→ vasseg_dtg ──── phase_p, phase_nb ─────────┐
 en0..en2 → 3 x vasseg_ls ── en_ls ──→ vasseg_sup ── en[k], enb[k] ──┐        │
 vddl ──────────────────────────────→ (vddl and bias present)        │        │
 ibias (10 uA) ──→ bias diode in vasseg_dtg, sensed by vasseg_sup    ▼        ▼
                                   7 x vasseg_unit   NAND(phase_p, en) → inv → inv → PMOS gate
                                   (1 + 2 + 4)       NOR(phase_nb, enb) → inv → inv → NMOS gate
                                   dp ── 50 mohm ──┬── sw ── 4.7 uH, 10 uF, load (bench)
                                   dn ── 50 mohm ──┘
```

## Results

Every figure below comes from ngspice on the schematic, since no layout is drawn yet, in the
run named beside it.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| Efficiency at 100 mA, code 111 | at least 85 % (stretch 90 %) | 94.02 % worst, 94.91 % at tt | ff_hot worst | schematic | CI 4e9d417 |
| Vout error at 100 mA, code 111 | at most 2 % | 0.0086 % worst, 0.0021 % at tt | ff_hot worst | schematic | CI 4e9d417 |
| Light-load gain at 10 mA, 3.6 V (code 001 93.46 %, code 111 85.98 %) | at least 3 points | 7.48 points | tt | schematic | CI 4e9d417 |
| Dead time before sw rises | 0.5 to 5 ns | 2.21 to 2.81 ns | ff_cold to ff_hot | schematic | CI 4e9d417 |
| Dead time before sw falls | 0.5 to 5 ns | 2.31 to 3.12 ns | ff_cold to ff_hot | schematic | CI 4e9d417 |
| Dead time before sw rises, 20 mismatch samples a corner | 0.5 to 5 ns | 2.13 to 2.87 ns | every corner | schematic | CI 4e9d417 |
| Dead time before sw falls, 20 mismatch samples a corner | 0.5 to 5 ns | 2.24 to 3.18 ns | every corner | schematic | CI 4e9d417 |
| Rp + Rn at code 111, routing included (Rp 0.732, Rn 0.492 ohm) | at most 1.5 ohm | 1.224 ohm | ss_hot | schematic | CI 4e9d417 |
| Gate charge error from 1:2:4 (group 1 is 26.5 pC) | at most 10 % | 1.02 % | tt | schematic | CI 4e9d417 |
| Driver, level-shifter and bias current from Vin | at most 3 mA | 0.779 mA | tt | schematic | CI 4e9d417 |
| Leakage into sw at Vin/2, every segment off (stretch) | at most 1 uA | 1.58 uA, missed | ff_hot (0.32 uA at ss_hot) | schematic | CI 4e9d417 |
| Model against transistors | at most 2 points | not built yet | tt | | |

"CI 4e9d417" is the whole `signoff run signoff/vasseg.toml` made by `.ci/run` on a clean
clone of commit 4e9d417, which ended in SIGNOFF OPEN with only the model row open.

The rows that are not met yet, and every part of the specification that is not built yet, are
listed in `signoff/pending`, which CI prints at the end of each run.

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice, Python 3 with NumPy, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

On a fresh machine, from the project's root:

```
make buck     # the buck bench at typical: prints efficiency_pct and vout_error_pct
make test     # installs the Python requirements and runs the tests of the measurement code
```

`make signoff` runs every check and every corner, `make blocks` runs the four block benches at
tt, and `bash .ci/run` does what CI does.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file a block, with the reason for each device size |
| `benches/` | ngspice decks, one for each figure of the specification, and the block benches |
| `vasseg/` | the sizing tables (`tables.py`) and the measurement code that the benches call |
| `tests/` | tests of the measurement code, on synthetic inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |

## Blocks

| Cell | What it does |
|---|---|
| `vasseg_ls` | cross-coupled level shifter from vddl to avin, sized for slow NMOS at 1.62 V against fast PMOS at 4.2 V and -40 C (four copies) |
| `vasseg_dtg` | break-before-make generator whose two current-starved delays are biased from ibias, giving phase_p and phase_nb |
| `vasseg_sup` | holds every enable at 0 until vddl and the bias are both present |
| `vasseg_drv_p`, `vasseg_drv_n` | NAND2 or NOR2 of the phase and the enable, then two tapered inverters, turn-off stronger than turn-on |
| `vasseg_unit` | one driver of each kind, a 2.4 mm PMOS and a 1.2 mm NMOS (12 um fingers, L 0.5 um) |
| `vasseg_stage` | four shifters, the generator, the supervisor, seven units written out one by one, two 50 mohm metal-5 straps and estimated wire loads |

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
| gatecharge | ratio_error_pct | avin charge per period at codes 000, 001, 010, 100 |
| current | vin_ma | mean avin current over 20 periods, code 111, 100 mA |
| leakage | switch_ua, pvin_ua, vss_ua | code 000, sw held at Vin/2 |

### Bench times

The whole sign-off run took 7.3 minutes on 8 cores (56 CPU-minutes in all), in CI 4e9d417.
The times below come from `make times` on that run, which reads the start and end of each run
folder. Each buck run is one single-thread ngspice process. The lightload figure is the wall
time of its command, which runs four such processes side by side. On a 2-core machine the
whole run should take about 30 minutes.

| Bench | Runs | Sum of run times (min) | Longest run (min) |
|---|---|---|---|
| buck | 5 | 33.9 | 7.0 |
| lightload | 1 | 6.8 (four processes) | 6.8 |
| deadtime | 105 | 13.8 | 0.2 |
| current | 1 | 0.5 | 0.5 |
| gatecharge | 1 | 0.4 | 0.4 |
| ron | 1 | 0.1 | 0.1 |
| leakage | 2 | 0.1 | 0.0 |

## Documents

`doc/design_review.rst` keeps the design review of the plan, with the test or run that covers
each finding. `doc/design_notes.rst` keeps each failure met during the design, with its cause
and its fix, and the runs made outside CI.
