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
 ibias (10 uA) ──→ bias mirror in vasseg_dtg ── nbias ──→            ▼        ▼
                                   7 x vasseg_unit   NAND(phase_p, en) → inv → inv → PMOS gate
                                   (1 + 2 + 4)       NOR(phase_nb, enb) → inv → inv → NMOS gate
                                   dp ── 50 mohm ──┬── sw ── 4.7 uH, 10 uF, load (bench)
                                   dn ── 50 mohm ──┘
```

## Results

Every figure below comes from ngspice on the schematic (no layout is drawn yet), in the run
named beside it. "CI" is the whole `signoff run signoff/vasseg.toml` recorded below.

RESULTS_TABLE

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

`make signoff` runs every check and every corner, and `bash .ci/run` does what CI does.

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

CPU_TABLE

## Documents

`doc/design_review.rst` keeps the design review of the plan, with the test or run that covers
each finding. `doc/design_notes.rst` keeps each failure met during the design, with its cause
and its fix, and the runs made outside CI.
