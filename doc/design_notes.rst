Design notes
============

These notes keep each failure met while designing Vasseg, with its cause and its fix, and the
runs made outside CI whose figures the design rests on. Figures name the run that made them.
All of them come from schematics unless a note says otherwise.

Sizing tables
-------------

``vasseg/tables.py`` sweeps both power devices at 12 um fingers, nf = 10 and L = 0.5 um at the
five corners. From its run made while sizing (``make tables``, schematic devices):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rn (kohm um)
     - Rp (kohm um)
     - Qg,n (fC/um)
     - Qg,p (fC/um)
   * - tt
     - 2.08
     - 6.47
     - 6.84
     - 5.65
   * - ss_hot
     - 3.65
     - 11.13
     - 4.96
     - 4.03
   * - ss_cold
     - 1.61
     - 4.91
     - 7.82
     - 6.53
   * - ff_hot
     - 2.43
     - 6.91
     - 8.27
     - 6.99
   * - ff_cold
     - 1.96
     - 6.58
     - 5.16
     - 4.06

With 1.2 mm of NMOS and 2.4 mm of PMOS a unit, Rp + Rn at code 111 is 1.07 ohm of devices
at ss_hot. A width ratio of 1.92 gives the least gate charge for a given sum, so we kept 2.

Routing straps over the corners
-------------------------------

The two 50 mohm routing resistors of the specification are drawn in ``vasseg_stage`` as kit
metal-5 straps of 1.82 squares, so they move with the kit's sheet resistance and its
temperature coefficients. We read their values from a one-resistor ngspice deck at each
corner (scratch run, kit sections as the corners use them). The loss column is the strap
loss against two ideal 50 mohm resistors at 100 mA, taken as the RMS inductor current
squared (0.0102 A^2 with the 48 mA ripple) times the difference. A positive share makes
the efficiency figure pessimistic, a negative one optimistic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Strap (mohm)
     - Efficiency against 50 mohm (points)
     - Rp + Rn against 2 x 50 mohm (mohm)
   * - tt
     - 50.1
     - 0.00
     - +0.2
   * - ss_hot
     - 78.1
     - -0.15
     - +56
   * - ss_cold
     - 44.6
     - +0.03
     - -11
   * - ff_hot
     - 53.3
     - -0.02
     - +7
   * - ff_cold
     - 30.4
     - +0.10
     - -39

Only the cold corners read optimistic, by at most 0.10 points, and neither is the worst
corner of the efficiency row. The on-resistance row is judged at ss_hot, where the straps
add 56 mohm more than the specification's lumped 100 mohm, so that row is pessimistic.

Settling of the light-load run
------------------------------

The design review asks that a light-load run from the trimmed steady state does not depend on
how long the stage ran before the window. We ran code 001 at 10 mA, 3.6 V and tt, schematic,
once with 5 and once with 400 periods before the 100 measured periods (``make settling``,
outside CI, with the benches as committed here).

.. list-table::
   :header-rows: 1

   * - Periods before the window
     - Efficiency (%)
     - Stored-energy change (% of load energy)
   * - 5
     - 93.456
     - 0.276
   * - 400
     - 93.450
     - 0.021

The two agree within 0.006 points, well inside the 0.3 points that the review asks for.

Code step while switching
-------------------------

We stepped the code from 111 to 001 and back while the stage switched the buck at 100 mA,
tt and 3.6 V (``make codestep``, schematic), with the code edge at the PMOS turn-on,
mid-PMOS, the PMOS turn-off and mid-NMOS, through the kit buffers. No unit's two gates
overlapped at their turn-on levels in any run. The run of ``benches/codestep.sp`` shows one
runt. Group 2 was enabled about 1 ns before phase_p fell, so its PMOS gates dropped to
1.44 V below pvin (40 % of the swing) for under 1 ns, and phase_p ended that pulse 0.25 ns
before unit 1's own turn-off. Moving the code edges 1 to 3 ns earlier, on scratch copies of
the deck, gave full-swing runts of 0.7 to 3.3 ns: PMOS pulses at the turn-off edge and NMOS
pulses at the turn-on edge when a group was enabled. The shortest was 0.69 ns and reached
93 % of the swing. Edges 1 and 2 ns later gave none. A runt always ends on the normal phase
edge, so the dead time after it equals the steady one. Against a run held at 111, the
open-loop Vout moved by -0.36 to -2.02 mV over the period on each side of the eight
changes, growing through the run because the inductor current lost at code 001 is not
restored in open loop.

A runt costs only part of a gate charge and never overlaps the other side, so we keep it.
Removing it would need each enable to pass only while its side is off, which is clocked
logic of the kind that the design review took out (R5).

From schematic to extracted core
--------------------------------

The stage rows now run on the drawn shifters, generator and units, each extracted with
capacitance only. The supervisor and the stage wiring between blocks stay schematics. The
table compares the first whole sign-off on schematics (CI 4e9d417) with the whole sign-off
of the extracted core that the faults check ran on a clean copy of commit 0f30be4
(``signoff run signoff/vasseg.toml --only faults``, whose clean run holds every row). CI
2d3db1d gave the same figures. Between
the two, the junctions were rewritten as drawn, which alone moved the tt efficiency from
94.91 % to 94.97 % on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted core
   * - Efficiency at 100 mA, worst corner (ff_hot)
     - 94.02 %
     - 93.59 %
   * - Efficiency at 100 mA, tt
     - 94.91 %
     - 94.57 %
   * - Light-load gain at 10 mA
     - 7.48 points
     - 8.56 points
   * - Dead time before sw rises, every corner
     - 2.21 to 2.81 ns
     - 2.49 to 3.03 ns
   * - Dead time before sw falls, every corner
     - 2.31 to 3.12 ns
     - 2.68 to 3.53 ns
   * - Dead times with 20 mismatch samples a corner
     - 2.13 to 3.18 ns
     - 2.45 to 3.58 ns
   * - Gate charge of group 1, and error from 1:2:4
     - 26.5 pC, 1.02 %
     - 29.9 pC, 1.14 %
   * - Rp + Rn at ss_hot
     - 1.224 ohm
     - 1.224 ohm
   * - Current from avin at tt
     - 0.779 mA
     - 0.877 mA
   * - Leakage into sw at ff_hot (stretch)
     - 1.58 uA
     - 1.55 uA

Most of the change comes from the unit's drawn wiring. Its drain straps carry about 770 fF
on dp (640 fF of it to pvin, from the side-by-side metal-3 and metal-4 straps) and 350 fF
on dn, which is about 7.8 pF on the two drain buses for the seven units against the 0.6 pF
that the schematic estimated for straps and buses together. The gate buses add 460 fF to
gate_p and 240 fF to gate_n in each unit, so group 1's gate charge rose by 13 %. Both
charges are switched every period at 3.6 to 4.2 V, which costs about 0.4 points at 100 mA
and raises the avin current by 0.1 mA. At 10 mA the extra gate charge weighs more on code
111 than on code 001, so the light-load gain grew. The dead times grew by about 0.3 to
0.4 ns, partly from the generator's gaps and partly from the slower gate edges. The
on-resistance did not move because a capacitance-only extraction adds no resistance: the
drawn straps' own resistance is not in any figure here. An estimate from typical sheet
and via resistances, not a simulation, gives 0.05 to 0.1 ohm a side in each unit, in series
with 4.6 and 3.0 ohm of device, so Rp + Rn at ss_hot would read 1 to 3 % higher. The leakage fell
a little with the smaller drain junctions. On its own, the drawn shifter's falling delay
grew from 1.04 to 1.36 ns at tt and from 1.81 to 2.37 ns at ss_hot, from about 6 fF of
wiring on each latch node, still inside its 3 ns budget.

Real-number model
-----------------

The model bench took its parameters from its own block runs on the extracted core, with
the schematic supervisor, and gave 94.567 % at 100 mA, code 111, against 94.568 % from the
transistor buck in the same run. It did so first in ``signoff sim signoff/vasseg.toml model
--corner tt`` while the model was written, and again in CI 4988aa0. That 0.0015-point match is
closer than the model deserves. No parameter was adjusted to get it, and the spot checks
below show errors of up to 1.9 points elsewhere. The model's losses at that point are
4.71 mW in the channels, straps, dcr and ESR, 3.13 mW of gate drive, 1.65 mW in the body
diodes during the dead times, 0.82 mW of switching loss and 0.04 mW of bias, against
180 mW delivered. The switching loss is what the channels take beyond their on-resistance
while their conductance ramps, as they carry the inductor current and charge the switch
node. The model prints 0.77 mW of it as loss_overlap_mw and the last 0.05 mW as
loss_node_mw. Over whole periods the node stores nothing, so loss_node_mw is what the
implicit step dissipates on the node's capacitance, about half of dQ dv a step, rather than
a loss of the circuit.

The block runs at the five corners and at 2.7 and 4.2 V at tt are in
``doc/model_parameters.csv`` (``make model-sweep`` at 4d0a11c). At tt they give these
parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, 3.6 V
     - Run
   * - Rp, Rn at code 111, routing included
     - 0.428, 0.289 ohm
     - codes 001, 010, 100 and 111, 14.3 mA a unit
   * - One unit's PMOS and NMOS channel
     - 2.647, 1.673 ohm
     - fit of route + unit/n
   * - Routing straps
     - 50.0, 50.1 mohm
     - same fit
   * - avin charge a unit and a period, and the base at code 000
     - 30.27, 5.08 pC
     - codes 000 to 111 while switching at 100 mA
   * - Static avin current
     - 11.4 uA
     - pwm held low, code 000
   * - Dead time before sw rises and falls
     - 2.81, 3.11 ns
     - code 111, 100 mA, mean over the seven units
   * - Gate edges, PMOS and NMOS
     - 0.63, 0.47 ns
     - 0.5 V gate-source crossing to 90 % of the swing
   * - Body-diode drop at 100 mA, PMOS and NMOS
     - 1.09, 0.78 V
     - code 000, 10 and 100 mA forced
   * - Switch-node capacitance at 0 V and at Vin, and charge from 0 V to Vin
     - 18.9, 20.0 pF, 67.8 pC
     - C-V sweep of sw at code 000
   * - Worst miss of the seven-unit fit (row model_units)
     - 0.50 %
     - the gate-charge fit, the resistance fits being under 0.02 %

The PMOS "diode" drop is large and grows fast with current (120 mV per e-fold against
70 mV for the NMOS). The likeliest cause, which we have not checked by a run, is that the
PMOS channel conducts backwards once sw is about a threshold above pvin, with its gate held
at pvin. The model takes the measured curve whatever carries it.

The sweep itself is in ``doc/model_sweep.csv`` and the datasheet. The transistor spot checks
at tt (``doc/spot_checks.csv``, buck_point runs of the same ``make model-sweep``) give the
model's error across the range. The error is the model less the transistors.

.. list-table::
   :header-rows: 1

   * - Code
     - Load
     - Model
     - Transistors
     - Error
   * - 001
     - 1 mA
     - 63.70 %
     - 65.41 %
     - -1.71 points
   * - 111
     - 1 mA
     - 35.34 %
     - 37.19 %
     - -1.85 points
   * - 001
     - 10 mA
     - 92.77 %
     - 93.06 %
     - -0.29 points
   * - 111
     - 10 mA
     - 83.72 %
     - 84.50 %
     - -0.78 points
   * - 001
     - 100 mA
     - 86.89 %
     - 86.22 %
     - +0.67 points
   * - 111
     - 100 mA
     - 94.57 %
     - 94.57 %
     - 0.00 points

Every point is within the specification's 2 points, which the specification asks only at
100 mA and code 111. At light load the model is pessimistic. Its gate charge is taken at
100 mA, where the rising edge is hard-switched and each PMOS gate crosses a Miller plateau.
At 1 mA the valley current is negative on both edges, sw has swung before a switch turns
on, and the plateau shrinks. This reading fits the sign of the error but was not checked
with a gate-charge run at 1 mA. At code 001 and 100 mA the model is optimistic, because the
unit's channel resistance is taken at 14.3 mA, and one unit carrying 100 mA drops 0.29 V
and reads about 4 % higher (next section).

At code 111 and 100 mA the model's figures at ss_hot and ff_hot, 93.82 % and 93.37 %, lie
0.05 and 0.22 points below the transistor buck rows of CI 4988aa0 (93.87 % and 93.59 %),
whose circuits are the ones measured here.

Run time of the sign-off
------------------------

The whole CI is CPU-bound, so its wall time on 8 cores is about the sum of every process's run
time over 8. ``make times`` (``vasseg/bench_times.py``) gives that sum from the run folders that
sign-off leaves, and CI prints it after the sign-off. A deck's run is one ngspice process, timed
from its command file to the newest file in its folder. A command bench starts several
processes, each in a folder of its own with its deck and ``run.log``, and each of them is timed
from its deck to the newest file in that folder. The model's block runs are the exception,
because all thirteen decks are written before the first of them starts, so their wall times are
read from the ``run_times.txt`` that the bench writes. The table gives the runs' and the
processes' sums side by side, so the lightload bench's four processes count four times.

We timed each change at tt with ``signoff sim signoff/vasseg.toml BENCH --corner tt --samples 0``
(extracted blocks), before and after, while other work shared the machine. Wall times then
depend on the machine's load, so we also give the number of time points that ngspice reports,
which does not. The lightload figures come from a scratch configuration whose bench runs
``python3 -m vasseg.lightload --codes 111 001``, because we could not run four processes at
once.

.. list-table::
   :header-rows: 1

   * - Change
     - Before, at tt
     - After, at tt
     - Figures before and after
   * - buck_dcm from the computed steady state, at 60 and 100 mA
     - one run at 100 mA, 5.0 min, 76,720 time points (four trim runs, then 25 periods)
     - two runs, 2.2 and 1.7 min, 33,466 time points together
     - no set at 100 mA in either, valley 75.9 mA after the trim and 72.9 mA from the
       computed state; 20 sets at 60 mA (the comparator as it is)
   * - Trim runs at steps of up to 2 ns (``benches/duty_trim.inc``), buck
     - 9.3 min, 145,550 time points
     - 10.4 min on a busier machine, 118,072 time points
     - efficiency 94.2958 and 94.2957 %, stored energy 0.1175 and 0.1205 % (guard 1 %),
       Vout error 0.0156 and 0.0144 %, four trim runs and a duty of 52.46 % in both
   * - The same, lightload at codes 111 and 001
     - two processes of 11.8 min, 142,347 and 142,261 time points
     - two processes of 11.4 min, 114,910 and 114,645 time points
     - code 111 83.701 and 83.712 %, code 001 92.564 and 92.567 %, gain 8.863 and 8.855
       points, stored energy 0.174 and 0.273 % at code 111 and 0.284 and 0.400 % at 001

Each trim run takes about 7,700 time points for its 20 periods at 2 ns, against about 14,600
at 0.5 ns, but the longer steps need more iterations each. Two copies of the buck_dcm deck at
100 mA in forced PWM, run side by side at tt, took 1.1 min with 16,150 points at 0.5 ns and
0.9 min with 8,508 points at 2 ns, and their valleys agreed within 0.02 mA. So a trim run costs
about a fifth less, and a buck or lightload process, whose four trim runs are about 40 % of its
points, about 8 % less. That is about 5 of the buck bench's 62 run-minutes and about 4 of
lightload's 47 process-minutes. The measured window keeps its 0.5 ns step, and every corner,
sample and period of it stays. The price is at light load, where the window's stored energy
rose from 0.28 to 0.40 % at code 001, still well inside the 1 % guard, and the efficiencies
moved by at most 0.011 points.

buck_dcm drops from about 20 run-minutes to about 9, judged by its time points at tt, although
it now runs two loads. All of these are estimates from one corner. The first whole run with the
changes, CI d03ffe3, also holds the rows and benches added with the scaled comparator and the
current sense. There buck_dcm took 14.9 run-minutes on a busy machine, and the bench-time table
in ``README.md`` gives the rest.

We also tried a TMAX for the powerup bench, whose ``tran 10n`` holds all of its 70 us to 10 ns
steps. The figure reads lower as the step grows, because its largest drive is a short peak.

.. list-table::
   :header-rows: 1

   * - Largest step
     - gate_on_v at tt
     - gate_on_v at ss_cold
     - Run at ss_cold
   * - 100 ns
     - 0.3140 V
     - 0.3830 V
     - 0.1 min
   * - 20 ns
     - 0.3254 V
     - 0.3946 V
     - 0.3 min
   * - 10 ns (as committed)
     - 0.3274 V
     - 0.3966 V
     - 0.5 min
   * - 5 ns
     - 0.3283 V
     - 0.3975 V
     - 1.1 min

A coarser step would have made the row's figure optimistic, so the bench keeps 10 ns. Note that
even 10 ns reads about 1 mV low against 5 ns, which is small beside the row's 0.1 V of margin.
The leakage bench's ``tran 5n 4u`` is held to 5 ns the same way, but its two runs take about
6 s each. The deadtime bench's 105 runs measure their third period at 0.5 ns and take about 10 s each, so
they were left alone. pfm already runs its trim at its window's 2 ns, because each trim run is a
whole run that may become the measured one. zcd_pulse was not touched, and the model bench and
pfm were not timed here, because each starts six processes at once.

Start of buck_dcm
~~~~~~~~~~~~~~~~~

The first version of the computed start put the inductor at its valley on a pwm rising edge,
as the deadtime bench does. At 100 mA and tt the valley then fell from 75 to about 58 mA in the
first period and stayed there. The stage's nodes start at 0 V, so its first PMOS turn-on came
about 17 ns late, and the body diode carried the current at -0.75 V instead of the PMOS at Vin.
The run now starts halfway through an NMOS interval, where the same wake-up costs only the
diode's drop, and the inductor starts above the valley by its fall until the PMOS turns on. The
duty adds the body diodes' drop in the two dead times (0.7 V for about 3 ns each) to the
deadtime bench's estimate. At tt that term is 17 mV of the 19 mV by which the old estimate fell
short of the trimmed duty.

The estimate leaves out how the switches' resistance moves with temperature, so the valley
still drifts at the hot and cold corners. The table gives its range over the 20 counted
periods. The 100 mA figures at ss_hot, ff_hot and ff_cold come from a copy of the deck that
also prints each period, and the 60 mA figures were taken with dcm low, because the comparator
as it is sets the latch at 60 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 mA, dcm high
     - 100 mA after the trim (previous bench)
     - 60 mA, forced PWM
   * - tt
     - 72.9 to 73.6 mA
     - 75.9 mA
     - 32.0 to 33.8 mA
   * - ss_hot
     - 69.4 to 77.8 mA
     - 84.7 mA
     -
   * - ss_cold
     - 66.6 mA (lowest)
     -
     - 26.6 to 27.4 mA
   * - ff_hot
     - 62.4 to 69.4 mA
     - 72.4 mA
     - 23.0 to 30.6 mA
   * - ff_cold
     - 78.3 to 88.4 mA
     -
     -

The valley errs low at the hot corners, which only makes a false set more likely, and high by
up to about 5 mA at ff_cold. At 60 mA and ff_hot it ends at 23.0 mA against about 32 mA in the
steady state, 3 mA above the dcm_valley row's 20 mA. If a comparator with a scaled trip level
sets the latch there, the start should be checked before the comparator is blamed.
With the scaled trip switch, ``buck_dcm`` at 60 mA with dcm high sets no latch at any corner,
and its valley at ff_hot reads 22.5 mA (see "Zero-cross comparator").

Failures and fixes
------------------

Table sweep stopped on a missing delay
   At ss_hot the smallest inverter driving 12.5 pF had not finished its fall inside a 30 ns
   input pulse, so the delay was never measured and ``tables.py`` stopped, as it must. The
   pulse is now 300 ns and the run 600 ns.

Gate charge read as zero
   Gate current integrated over a whole period is about zero, because the charge flows back
   out on the other edge. Gate charge is taken from the avin supply instead.

Driver skew of 0.27 ns at ss_hot
   The first driver sizes put the PMOS turn-off and NMOS turn-on crossings 0.27 ns apart at
   ss_hot. The avin - 0.5 V and 0.5 V crossings are different shares of the gate swing at
   2.7 V and at 4.2 V, so the skew moves with Vin. Weakening the NMOS driver's turn-on path
   (middle NMOS 8 um, NOR PMOS 10 um) and the PMOS driver's final NMOS (48 um) brought the
   worst skew under 0.12 ns at every corner in ``benches/unit.sp``.

NOR input below its load budget
   The NOR's phase input was 24 fF. Its NMOS went from 4 to 8 um, which moved the matched
   pair by 0.1 ns at 2.7 V, and the NMOS driver's middle PMOS went from 40 to 25 um to bring
   it back.

Enables rose while avin ramped
   In the first supervisor, en reached 1.0 to 1.35 V during a 10 us avin ramp with vddl at 0,
   because the long-L load is below threshold at low avin and the sense node lagged. A
   capacitor from sense to avin holds it high from the start.

Gate loads pushed the enables back up
   With real unit inputs, whose PMOS gates couple en to avin, en still reached 0.50 V at the
   cold corners. A small NAND with its own capacitor, a wide NMOS on en and a capacitor to vss
   brought it to 0.36 V. What remains is capacitive division while nothing conducts.

Supervisor stuck at fs cold
   With the vddl-gated NMOS at L = 4 um, ok never asserted in the kit's ``fs`` section at
   -40 C, and the ok inverter drew 67 uA. L = 1.5 um fixed it. A 4/3 nbias NMOS then left
   only 0.09 V of margin there, and 6/1.5 restored it.

Kit section names
   The header of the kit's ``sky130.lib.spice`` calls ``fs`` fast NMOS and slow PMOS, but in
   ngspice that section gives the slower NMOS (328 uA against 354 uA at ss in the same test
   device) and the faster PMOS. So ``fs`` is the level shifter's contention case, as planned.

Control-block measures under batch mode
   ``.meas`` results and ``.param`` values are not visible inside ``.control`` in a batch
   run. Benches measure with ``meas`` inside the control block, and pass parameters in with
   ``.csparam``.

Overlapping phases on short pulses
   With two-input NAND and NOR gates in the dead-time generator, a pwm_v low pulse of about
   2.6 ns let the outputs overlap for 0.2 ns at tt, because the delayed phase_nb was still
   high when pwm_v came back. The gates became three-input, each also taking the other
   side's output directly, and the phase_nb ramp is now reset two stages ahead of phase_nb.
   In a sweep of 0.8 to 6 ns pulses at the five corners (block bench, scratch deck) the
   outputs then stayed at least 0.69 V away from overlapping.

Kick on the bias line
   At each edge the starved tail nodes jump about 2 V and couple onto nbias. The kick
   reached 110 to 150 mV and shortened the gaps by about 0.4 ns. A gate of about 0.4 pF on
   nbias holds it to about 50 mV.

Buck trim lost its start state
   The first light-load trims did not settle, because moving the inductor's start current
   changed nothing. The bias decoupling gate takes about 60 ns to charge from 0 V, and the
   supervisor held every segment off until then, so the inductor current ran through the
   body diodes and forgot its start value. The benches that skip the operating point now
   start nbias charged.

Buck trim oscillated at low codes
   A secant step on the duty alone oscillated at 10 mA. At low codes the on-resistance is
   high enough that the inductor relaxes within a few periods, so the drift depends on the
   start current as much as on the duty. The trim now measures the two-by-two Jacobian in
   its first three runs and takes Newton steps with it. It settles in four to six runs.

Short trim runs missed a slow relaxation
   At 10 mA and code 010 the trim settled on periods 2 to 6, but over the measured window
   the capacitor lost 0.46 mV, the stored energy moved by 1.89 % of the load energy, and the
   efficiency measurement rightly failed the run. The inductor valley kept moving by 0.2 mA
   between periods 6 and 20 before it stayed put. The trim now judges periods 16 to 20 and
   the window starts after 20 periods.

Numerical noise in the inductor current
   Even when judged after period 15, code 010 at 10 mA failed the guard (2.25 %), because
   its inductor valley jumped by about 0.1 mA near period 25 and the capacitor then lost
   6 uV a period. With the trapezoidal rule the short runs' drift also changed by about
   10 uA a period between runs that differed by less than the duty step could explain. The
   same deck with Gear integration settled in four trim runs and moved the stored energy by
   0.098 % (efficiency 93.19 %, a scratch run of the light-load deck at tt). Every stage
   bench now uses Gear integration.

Dead-time runs stalled at 4.2 V
   In the first whole sign-off run the deadtime bench stopped at ss_cold and ff_hot with
   "timestep too small" at 0.5 ps, and its mismatch samples at those corners ran past their
   time-out. The deck asked for a 0.05 ns step from a start in which every inner node is at
   0 V and the supplies are at 4.2 V. With the 0.5 ns step of the buck bench, whose
   adaptive steps still resolve every gate edge, the 21 runs of each corner finish in under
   two minutes.

Two names for the bias net
   The first generator had the ibias port and an inner nbias port joined by a metal-1
   resistor, because a subcircuit can't join two of its ports without an element. Drawn,
   that is one wire with no resistor marker, so Magic extracts one net and one port fewer
   and LVS of the generator could never match. The strap and the nbias port are gone. The
   bias diode, its decoupling gate and the starving devices sit on ibias, the supervisor
   senses ibias in the stage, and the benches start from ``.ic v(ibias)``.

Junction perimeters counted twice
   The first schematics gave each multi-finger device the areas and perimeters of nf
   separate fingers, so the unit PMOS had pd = ps = 4916 um where its drain stripes give
   2458 um. Every device is now written as its fingers are drawn. Shared inner stripes are
   0.28 um wide in the shifter and the generator and 0.29 um in the unit, split half to
   each finger, and outer stripes are 0.29 um, with the source outside when nf is even.
   The unit's arrays are drawn as rows of 50 fingers, so their sources hold two outer
   stripes a row. For a 12 um unit finger Magic extracts 1.74 um^2 and 12.29 um for half a
   shared stripe and 3.48 um^2 and 24.58 um for an outer one, and the merged extracted unit
   now carries exactly the schematic's ad, as, pd and ps.
   The buck bench at tt went from 94.91 % (CI 4e9d417) to 94.97 % with the smaller
   junctions (``signoff sim signoff/vasseg.toml buck --corner tt``, schematic).

Generator gaps grew with the drawn wiring
   On the first extracted generator the gaps were 0.5 to 0.7 ns longer than on the
   schematic, because the drawn stripes and risers put 6 to 7 fF of wiring on each ramp
   node. The longest gap reached 4.28 ns at the sf crossing (125 C, 4.2 V) and the falling
   gap 4.02 ns at ff_hot, past the 4.0 ns budget at 4.2 V. The two ramp load gates went from
   w = 1.5 to 1.0 um (l = 3 um), which takes back about the charge that the wiring adds. The
   extracted gaps are now 2.39 to 3.81 ns over tt, ff_cold, ff_hot and the sf crossing
   (``signoff run signoff/vasseg_dtg.toml``).

On-resistance fit missed at 100 mA on every code
   The first extraction drew 100 mA out of sw at every code, and the fit of route + unit/n
   missed by 4.4 % on a sound stage. At code 001 one unit's channel drops about 0.29 V, and
   its resistance grows with the drain voltage. Each run now draws 14.3 mA a unit (14.3,
   28.6, 57.1 and 100 mA), so code 111 is still the ron bench's point, and the fit holds to
   0.02 % at every corner.

Model trim did not settle at light load
   At code 001 and 1 mA the model's trim wandered for 20 Newton steps and gave up with the
   inductor drifting 13.5 mA a period. The period starts as the PMOS turns on, and with a
   negative valley current the dead time before it has carried sw most of the way to vin.
   The trim started each shot from the sw that the last one ended on, so the function it
   solved changed under it. The sw start voltage is now a fourth state of the trim. It
   settles in three Newton steps at the six spot-check points, and it settles at all 147
   points of the sweep, which would have stopped otherwise. The test
   ``test_trim_settles_where_the_dead_time_swings_sw`` runs that point on the extracted tt
   parameters and failed on the earlier trim.

Power-up drive with the drawn supervisor
   The first whole run with the supervisor drawn and extracted (CI of e8abe42) gave 0.543 V of
   PMOS gate drive at ss_cold in the powerup row, against 0.388 V with the supervisor as a
   schematic and everything else extracted (``signoff sim`` of powerup at ss_cold on a copy of
   the configuration without the supervisor's layout). While avin ramps, every device is
   below threshold and the supervisor's sense node is held up only by its 12 um2 MOS capacitor
   to avin. The drawn cell adds a few fF of wiring on sense and ok, so sense followed avin at
   about 0.77 of its value instead of 0.88, ok resolved about 0.4 us later, and the enables
   stayed near 0.2 V until avin was 1.2 V. The hold capacitor is now 48 um2 in four fingers.
   On scratch copies of the extracted netlist, 24 um2 gave 0.428 V and 48 um2 0.392 V. Drawn
   and extracted, powerup gives 0.397 V at ss_cold and 0.412 V worst over 20 mismatch samples
   at each cold corner (CI e46c1e5).

Runs past their time-outs
   In the same run, one of the 40 mismatch samples of powerup at ff_cold had not finished after
   the bench's one minute, while every core was busy, and the row failed on it. Single runs
   took 16 to 29 s each with three side by side (``build/pu_mm``), and the bench now has three
   minutes. The next whole run, on commit 100ef09 with the same circuits as CI e46c1e5, ran each
   bench 1.0 to 1.6 times slower (the pfm bench at tt 10.0 against 6.6
   minutes). pfm at tt passed its ten minutes and two zcd_pulse runs at tt their one minute, so
   the rows failed and the zcd fault had nothing to catch. Each time-out of the modes' benches
   is now about twice the longest run of the two whole runs (zcd_pulse 2, buck_dcm 14 and pfm
   20 minutes).


Whole run timed out on a shared machine
   The whole run of a769149 ran while other simulations shared the machine, with a load of
   about 15 on 8 cores. The buck at ss_cold passed its 24-minute time-out, lightload its 22
   minutes and the drive-current bench its 2 minutes, against 14.4, 11.8 and 1.4 minutes in
   CI e46c1e5, so the run failed. The unit's new bench, with real drivers on its phases, took
   8.5 minutes against a 10-minute time-out. The drive-current bench now has 4 minutes and
   unit_skew 20, and CI d03ffe3 then passed on a quiet machine. A time-out is no limit, and no
   row changed with them.

Supervisor gating for diode emulation
-------------------------------------

The supervisor now gates each enable bit in one small cell, ``vasseg_sup_gate``, placed three
times, and its enb nand takes a third input from lsoff through one inverter. From lsoff rising
to the group-4 enb line at avin/2 takes 0.55 to 1.19 ns over the five corners of
``signoff/vasseg_sup.toml`` on the extracted supervisor, well inside its 3 ns share of the
10 ns zero-cross loop.

A second dcm parameter lost another one
   The stage benches raise dcm over the default that ``benches/stage_circuit.inc`` gives. A
   second ``.param dcm=1`` line does win, but ngspice then reports a later parameter written
   without braces as unknown (a scratch deck lost the last parameter of the next line). A
   bench raises dcm with ``alterparam dcm = 1`` and ``reset`` before its analysis, and a run
   that printed ``v(xstage.dcm_v)`` read 0 V before and 3.6 V after.

Shifter working level read from a toggled input
   The first measure of the vddl level at which the shifters start to work toggled a
   shifter's input and took the first output edge in each direction. It read the shifter's
   speed as much as its level. At ss, -40 C and 2.7 V it gave 1.15 V with a 10 MHz toggle and
   0.81 V with a 1 MHz one, where vddl moves 90 mV between edges. Read that way, ok seemed to
   assert up to 48 mV before the shifters worked at the slow crossings. The bench now ramps two shifters whose latches come up against their
   inputs, one with the input high and one low, and takes the vddl at which the later one
   flips. On the extracted supervisor ok then asserts 85 to 219 mV above that level.

Block bench voided at every corner but tt
   ``benches/sup.sp`` set its own ``.temp 27``, so signoff refused each run at another
   temperature. The line is gone. ngspice's default is 27 C, so the tt figures of the bench
   and of ``make crossings`` are unchanged.

Block benches with their real loads
-----------------------------------

The block benches of the generator, the unit and the supervisor now load each block with the
stage's next stage, as instances, where they used ideal capacitors or an ideal source before.

.. list-table::
   :header-rows: 1

   * - Bench
     - Load before
     - Load now
   * - ``benches/dtg.sp``
     - 0.25 pF on each phase
     - Seven ``vasseg_drv_p`` and seven ``vasseg_drv_n`` enabled as at code 111, the
       zero-cross comparator's phase inputs and 100 fF of bus wiring on each phase
   * - ``benches/unit_skew.sp``
     - 180 fF on each phase for the six other units
     - Six more drivers of each kind, the comparator's phase inputs and 100 fF of bus wiring
   * - ``benches/sup.sp``
     - lsoff from an ideal source with 0.2 ns edges
     - lsoff from an inverter sized as the comparator's output stage, with 40 fF of wiring

In both phase benches the comparator sits in forced PWM with dcm_v low and its group enables
high. In ``dtg.sp`` it shares ibias with the generator, and the drivers and the comparator take
a supply of their own, so that the idle current row still reads the generator alone. The loads
are schematics, and the block under test is extracted.

The specification's temperature range is -40 to 125 C. ``signoff/vasseg_unit.toml`` now has
ss_cold and ff_cold, so it holds the specification's five corners and the sf crossing.
``signoff/vasseg_dtg.toml`` already had ff_cold, and ``signoff/vasseg_sup.toml`` fs_cold and
ss_cold_low_vin, so neither changed.

Figures
~~~~~~~

The "now" figures come from ``signoff run`` of ``signoff/vasseg_dtg.toml``,
``signoff/vasseg_sup.toml`` and ``signoff/vasseg_unit.toml`` on the benches of commit 8acb279,
each a whole run outside CI without mismatch. Every row of the three passed. The "before"
figures come from ``signoff sim`` of the same bench at every corner, on a scratch configuration
under ``build/`` whose deck is the bench as it stood at 363c87e. Both are on the extracted
blocks. The idle current rows moved by at most 0.002 uA and the supervisor's two ok rows by at
most 1.3 mV, so only the timing rows are listed.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before (ns)
     - Now (ns)
   * - dtg gap_rise
     - tt
     - 2.761
     - 2.795
   * -
     - ff_cold
     - 2.390
     - 2.437
   * -
     - ff_hot
     - 3.013
     - 3.042
   * -
     - sf_hot
     - 3.255
     - 3.283
   * - dtg gap_fall
     - tt
     - 3.160
     - 3.191
   * -
     - ff_cold
     - 2.718
     - 2.743
   * -
     - ff_hot
     - 3.572
     - 3.630
   * -
     - sf_hot
     - 3.807
     - 3.860
   * - unit driver_skew
     - tt
     - 0.084
     - 0.091
   * -
     - ss_hot
     - 0.072
     - 0.073
   * -
     - ff_hot
     - 0.113
     - 0.119
   * -
     - ss_cold
     - 0.089
     - 0.093
   * -
     - ff_cold
     - 0.034
     - 0.035
   * -
     - sf_cross
     - 0.123
     - 0.129
   * - sup lsoff_delay
     - tt
     - 0.72
     - 0.77
   * -
     - ss_hot
     - 1.19
     - 1.31
   * -
     - ff_hot
     - 0.70
     - 0.74
   * -
     - fs_cold
     - 0.55
     - 0.58
   * -
     - ss_cold_low_vin
     - 0.92
     - 1.00

Each phase now carries more than the capacitor that stood in for it, because seven driver
inputs of about 30 fF each, the comparator's inputs and the wiring add up to more than
0.25 pF. So the generator's gaps grow by 0.025 to 0.058 ns, and its delay from pwm_v to
phase_p by 0.075 to 0.085 ns. The skew grows by 0.0004 to 0.0062 ns. Both phases are loaded
alike, so each driver of the unit sees about the same slower edge. For lsoff_delay, the
inverter's edge is slower than the ideal 0.2 ns one, and the supervisor's first gate takes
longer to switch on it. The most it adds is 0.12 ns at ss_hot, which leaves 1.31 ns against
the 3 ns share. Note that the bench reads lsoff_delay only to 10 ps, because ngspice
keeps each measure to seven digits, and at 36 us that is 10 ps.

The crossings of ``make crossings`` in ``doc/crossings.rst`` were made with the earlier
``dtg.sp`` and ``sup.sp`` and were not run again.

Switch-node leakage at 125 C
----------------------------

The stretch row allows at most 1 uA into sw at Vin/2 with every segment off, at ss_hot and
ff_hot. The extracted core gives 1.55 uA at ff_hot and 0.29 uA at ss_hot. The leakage bench
splits the ff_hot figure into 1.63 uA that flows from sw into vss and 0.08 uA that flows into
sw from pvin, so the NMOS array carries it and the PMOS array cancels a little of it. The
zero-cross comparator added with diode emulation does not move it (1.5521 uA).

One unit's NMOS array alone (1.2 mm, nf = 100, L = 0.5 um, drain at 2.1 V, gate, source and
body at 0 V, 125 C, a scratch ngspice deck) leaks 232.8 nA in the kit's ff section. Its drain
junction takes 2.2 nA of that and the gate-induced drain leakage is below 1 fA, so 99 % is
subthreshold channel current. Seven units give the bench's 1.63 uA. In the bench the NMOS
gates sit 22 nV above vss, so the drivers already hold them as far off as the stage's rails
allow. A lower off level would need a rail below vss, which the stage does not have.

The kit's sf section, not ff, is the worst case for this current, because it moves the
g5v0d10v5 NMOS threshold by -45 mV against -20 mV in ff. At the sf crossing (125 C, 4.2 V,
not a corner of the row) the bench gives 3.56 uA.

The channel current falls faster with a longer channel than the on-resistance rises. In the
same device runs, the leakage at ff_hot times the on-resistance at ss_hot, a figure that does
not depend on the width, falls from 690 nA ohm for a unit at L = 0.5 um to 549 at 0.6 um,
461 at 0.65 um and 393 at 0.7 um. The finger width moves it much less: 14 um fingers give
652 and 10 um fingers 747, and 15 um is the model's bin edge.

Three channels were tried. Each ran on a configuration under ``build/`` whose unit is the
merged extraction with only the NMOS array's device line edited, together with a copy of the
schematic edited the same way, because signoff checks that the two match. The wiring
capacitance stays as drawn for L = 0.5 um, so these are estimates of a redrawn unit, not
extractions of one. The efficiency ran at ff_hot only, the worst corner of the efficiency
row.

.. list-table::
   :header-rows: 1

   * - NMOS array a unit
     - Leakage at ff_hot
     - At ss_hot
     - At the sf crossing
     - Rp + Rn at ss_hot
     - Group 1 gate charge at tt
     - Efficiency at 100 mA, ff_hot
   * - As drawn, 1.2 mm, L = 0.5 um
     - 1.55 uA
     - 0.29 uA
     - 3.56 uA
     - 1.224 ohm
     - 29.85 pC
     - 93.59 %
   * - 1: 1.2 mm, L = 0.6 um
     - 1.02 uA
     - 0.25 uA
     - 2.08 uA
     - 1.311 ohm
     - 30.93 pC
     - 93.38 %
   * - 2: 1.2 mm, L = 0.65 um
     - 0.75 uA
     - 0.21 uA
     - 1.53 uA
     - 1.353 ohm
     - 31.43 pC
     - 93.26 %
   * - 3: 1.728 mm (nf = 144), L = 0.7 um
     - 0.86 uA
     - 0.27 uA
     - 1.71 uA
     - 1.217 ohm
     - 35.70 pC
     - 93.23 %

The first attempt misses by 2 %. The second meets the row and keeps every locked row that
was run on it with margin. Besides the figures above, two buck runs at 10 mA and tt gave
92.64 % at code 001 and 83.79 % at code 111, a light-load gain of 8.85 points against 8.56
as drawn. The dead times over the five corners were 2.47 to 3.00 ns before sw rises and 2.69
to 3.54 ns before it falls, the avin current at tt was 0.918 mA against 0.877 mA, and the
gate charge error from 1:2:4 was 0.89 %. It spends 0.13 ohm of the 0.28 ohm margin of the
on-resistance row and 0.33 points at ff_hot. The third attempt keeps the on-resistance, but
it needs 20 % more gate charge and 44 % more NMOS array, and it leaks more than the second.
The power-up, mismatch and model rows were not run on any attempt, and the unit's own skew row
needs the redrawn layout.

The second attempt is the one to keep: ``xpower_n`` in ``vasseg_unit`` at l = 0.65 with its
width, fingers and junctions unchanged, since the stripes between the gates do not change
with the channel length. It was kept. ``layout/unit.py`` now takes each power array's finger
pitch from its gate length, and the NMOS array, 7.5 um wider, grows to the left over the N
driver's end, so the unit's area stays 8,529 um^2. DRC is clean, LVS matches and the skew row
passes at its four corners (0.072 to 0.123 ns). On the redrawn and extracted unit the leakage
bench gives 0.748 uA at ff_hot and 0.211 uA at ss_hot, and the ron bench 1.353 ohm at ss_hot
(Rp 0.732 ohm, Rn 0.621 ohm). The figures of every other row on the redrawn unit come from the
whole CI run named in ``README.md``. Wp/Wn = 2 was not optimised again for the longer NMOS
gates.

Zero-cross comparator
---------------------

``vasseg_zcd`` senses dn against the NMOS array's own vss with a common-gate NMOS pair. sense
drives the source of the diode-connected side, so that common_gate follows dn, and the
reference side compares its current with an equal PMOS load. The excess of the load over the
reference device flows into a diode, so that node never rails while the comparator waits, and
a 4:1 mirror of that excess against a third PMOS current sets the latch when the excess falls
under 15 % of the load. Set needs the blanking to be over, dcm_v high and phase_p low, clear
needs phase_p high, and dcm_v low blocks only new sets.

Every current comes from ibias through NMOS mirrors whose sources are switched by the armed
enable, so the comparator draws nothing outside the window and its bias starts as soon as the
window opens. No node is sampled or held. The PMOS bias ``bias_p`` is a plain diode with
4/4 loads, which drifts up toward avin while off and comes down within the blanking.
common_gate is pulled to avin while off with dcm high, because the sense side then discharges
it in about a nanosecond, and out1 is held near avin less a threshold through the blanking, so that the
start reads as not tripped. The blanking ramp from ibias (10.5 to 13.4 ns after phase_nb falls,
but about 32 ns on the extracted cell at sf_hot, see below) covers the start of the bias. The
trip level is set by the 15 % threshold and by the resistance of the trip switch in the sense
path, 5 V NMOS in triode that follow Rn over the corners and scale with the code, as the next
section describes. The gate on ibias is the 5.4 um2 mirror, the blanking ramp's 4.2 um2 and the
cascodes' 4 um2, less than the previous cell's.

The armed current is about 15 to 23 uA on the schematic, against the plan's 5 uA, which gave
37 to 51 ns of delay. The limit of ``armed_current`` in ``signoff/vasseg_zcd.toml`` is now
25 uA. The reason is energy: at 1 mA in PFM the window (the NMOS interval, about 200 ns) comes
once every 4.2 us, so 25 uA at 3.6 V costs 4.5 uW, within the 5 uW that the loss estimate
allows for the comparator. The delay row stays at 6 ns, which is the comparator's share of the
10 ns loop.

Trip current at every code
~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator reads the current as the drop across the NMOS array, whose resistance falls as
1/n with the code. With a single trip switch the trip level was fixed in volts, so the level
that cancels the loop delay at code 001 was a current of about 60 mA at code 111. At 60 mA,
code 111 and dcm high, ``buck_dcm`` set lsoff in 20 of 20 periods at tt and ff_hot and in 14
at ss_hot, and the body diode then took the current to zero (extracted, ``signoff sim`` at each
corner on the previous cell).

The trip and hold switches are now seven units each, grouped 1, 2 and 4 as the power array is.
A group's units conduct while the comparator is armed and the group's enable from
``vasseg_sup`` is high. en_0 to en_2 are the pins' code and ok, whatever lsoff does, so they do
not move inside the NMOS interval. Each group's gate line is a NAND of ``enable`` and the
group's enable followed by an inverter, so that every unit is one triode NMOS with its gate at
avin, like the array's NMOS. We did not put a switch in series with each unit, because its
resistance would not scale with the code. With n units on, the sense side's resistance is
R_trip,u/n, the trip level scales as 1/n, and the trip current stays the same at every code
and follows Rn over the corners. ``dcm_vb`` for the preset now comes from the stage's dcm
shifter, which makes it anyway, instead of an inverter of the comparator's own.

The part of the level that the comparator sets by itself does not scale, and at code 111 each
millivolt of it is about 4 mA. input_ref is therefore 0.89 of input_sense in width, so that the
two inputs have nearly the same gate-source voltage where the latch sets. The slow ramp of
``benches/zcd.sp`` reads the level at codes 001 and 111, and if we write it as R/n + T, the two
readings give both parts. For example at tt, -17.62 mV at 001 and -2.19 mV at 111 give
R = -18.0 mV and T = +0.38 mV, which is about 1.5 mA at code 111. On the extracted cell
(``signoff run signoff/vasseg_zcd.toml`` on branch zcd, outside CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - Level at 001 (mV)
     - Level at 111 (mV)
     - Resistive part R (mV)
     - Own threshold T (mV)
   * - tt
     - -17.62
     - -2.19
     - -18.00
     - +0.38
   * - ss_hot
     - -34.93
     - -4.85
     - -35.09
     - +0.16
   * - ff_hot
     - -22.46
     - -3.48
     - -22.15
     - -0.32
   * - ff_cold
     - -15.93
     - -1.94
     - -16.31
     - +0.39
   * - sf_hot
     - -23.39
     - -3.71
     - -22.97
     - -0.43

The own threshold stays within 0.43 mV, under 2.5 % of the resistive part, at every corner run.
The comparator's delay does not grow on the slower ramp of code 111 either. In the same run it
was 0.4 to 3.3 ns shorter at code 111 than at code 001 at each corner. We have not traced why.

Figures
~~~~~~~

``benches/zcd.sp`` drives five copies from the real generator. Two turn the NMOS of seven units
off in three 40 mA pulses, at codes 001 and 111, each with its own generator and supervisor
loaded by the units' drivers. Two see a slow ramp of sense for the trip level at the same two
codes, and one loses dcm_v between two NMOS intervals. The drawn cell passes DRC and LVS, and
``signoff run signoff/vasseg_zcd.toml`` on branch zcd gives on the extracted cell (outside CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-off current, 001 / 111 (mA)
     - Delay, 001 / 111 (ns)
     - Armed current (uA)
     - Idle current (uA)
   * - tt
     - +0.12 / +0.15
     - 20.5 / 17.3
     - 21.9
     - 0.049
   * - ss_hot
     - -1.07 / -1.41
     - 24.9 / 24.4
     - 15.7
     - 0.107
   * - ff_hot
     - -0.39 / +0.80
     - 23.3 / 21.9
     - 29.9
     - 0.097
   * - ff_cold
     - +0.81 / +0.76
     - 17.4 / 14.1
     - 16.5
     - 0.027
   * - sf_hot
     - -0.04 / +1.37
     - 23.2 / 21.9
     - 30.1
     - 0.133

Both turn-off rows pass at every corner. The delay at every corner, the armed current at ff_hot
and sf_hot and the idle current at ss_hot and sf_hot miss and stand in ``signoff/pending``. The
previous cell, with one trip switch, gave 25.8 and 26.1 uA armed at ff_hot and sf_hot and
0.109 uA idle at sf_hot in CI e46c1e5. The next section traces both currents.

In the stage, on the extracted comparator, ``signoff sim signoff/vasseg.toml zcd_pulse
--samples 0`` at each corner on branch zcd gives the current at turn-off in the third PFM
pulse. The unit
whose gate is read is one that the code enables.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 001 (mA)
     - Code 010 (mA)
     - Code 111 (mA)
   * - tt
     - +0.29
     - -0.14
     - +0.21
   * - ss_hot
     - -0.78
     - -0.92
     - -1.21
   * - ss_cold
     - +0.16
     - -0.52
     - -0.78
   * - ff_hot
     - -0.06
     - -0.26
     - +0.76
   * - ff_cold
     - +0.68
     - +0.29
     - +0.69

``buck_dcm`` at code 111 with dcm high, from the computed steady state (``signoff sim
signoff/vasseg.toml buck_dcm --samples 0`` at each corner on branch zcd, extracted blocks):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sets at 60 mA
     - Valley at 60 mA
     - Sets at 100 mA
     - Valley at 100 mA
   * - tt
     - 0
     - 31.5 mA
     - 0
     - 72.8 mA
   * - ss_hot
     - 0
     - 35.4 mA
     - 0
     - 69.4 mA
   * - ss_cold
     - 0
     - 25.5 mA
     - 0
     - 66.4 mA
   * - ff_hot
     - 0
     - 22.5 mA
     - 0
     - 62.2 mA
   * - ff_cold
     - 0
     - 39.8 mA
     - 0
     - 79.5 mA

The planted fault ``tests/faults/zcd_trip_unscaled.patch`` ties the comparator's en1 and en2
to vss, so that only group 1's units can conduct. On a patched copy of branch zcd, zcd_pulse
at tt gave +18.5 mA at code 111, where the NMOS interval ended after 58 ns instead of 106 ns,
so zcd_current_111 fails. At code 010 no unit conducts, the latch never sets, and the measure
finds no turn-off.

Mismatch at codes 010 and 111
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch row of the stage stays at code 001. We ran the same 20 samples at codes 010 and
111 once, outside CI, at the row's two corners, with ``signoff sim signoff/vasseg.toml
zcd_pulse --corner ss_hot,ss_cold --samples 20 --at code0=0 --at code1=1 --at code2=0`` and
the same with every code bit high, on the extracted comparator of branch zcd (commit 15fe927).
The figures are the current at turn-off in the third PFM pulse.

.. list-table::
   :header-rows: 1

   * - Code and corner
     - Without mismatch (mA)
     - 20 samples (mA)
     - Mean and one sigma (mA)
     - Samples outside 5 mA
   * - 010, ss_hot
     - -0.92
     - -2.37 to +0.34
     - -1.14, 0.78
     - 0
   * - 010, ss_cold
     - -0.52
     - -3.45 to +2.73
     - -0.88, 1.71
     - 0
   * - 111, ss_hot
     - -1.21
     - -5.42 to +3.12
     - -1.71, 2.30
     - 1
   * - 111, ss_cold
     - -0.78
     - -10.04 to +8.77
     - -1.83, 5.28
     - 12

Code 010 stays inside the 5 mA with room. Code 111 does not, and this is what the plan's
arithmetic expects. The comparator's offset is a voltage, about 1.2 mV one sigma from its
45 um2 inputs, and the array's resistance at code 111 is a seventh of a unit's, so the same
offset is seven times the current. At ss_cold, where the drop ramps slowest, it is about 5 mA
one sigma, and the NMOS interval moved by 13.8 ns one sigma against 4.4 ns at code 010.

Bringing code 111 inside 5 mA at three sigma would need about a quarter of the offset, that is
sixteen times the input area, which would slow the comparator that already misses its delay
row. An offset trim or an auto-zeroed input would do it at less cost. Neither is built, so the
figure stands in ``signoff/pending`` as ``zcd_mismatch_codes``. In operation the error matters
little, because PFM runs at code 001, the selection law gives a low code wherever the current
reaches zero (at most 010 at 10 mA, as the auto_hold row will ask), and in CCM at code 111 the valley is 22 mA or more at 60 mA, well above
10 mA.

Turn-off at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs ``benches/zcd.sp`` on the schematic at the seven crossings of
``doc/crossings.rst`` (run at f06a80e with ``--jobs 8``, outside CI). There the NMOS turned off
early at code 111, with current still flowing, +4.79 mA at tt and +5.93, +6.89 and +9.91 mA at
ff_hot_2v7, ff_passives_high and sf_hot_4v2, against +0.15 mA at tt and +1.37 mA at sf_hot on
the extracted cell. At code 001 the same runs gave +1.5 to +3.8 mA. The schematic has none of
the cell's wiring, so its loop is about 6 ns faster (delay 14 ns at tt against 20.5 ns
extracted), and the current falls at Vout/L, about 0.38 mA/ns at every code, so a faster loop
turns the NMOS off earlier, with more current left. The trip level was set on the extracted
cell, which is what the stage uses and what sign-off judges, so we left it. The crossings'
budget column shows these as misses, and the code-111 misses are a reason to read the extracted
cell at sf_hot with mismatch when the comparator is next changed.

Armed and idle currents
~~~~~~~~~~~~~~~~~~~~~~~

To see where the armed and idle currents go, we ran a copy of the zcd deck in which every
device of the extracted cell that touches avin takes it through a 0 V source of its own, and
printed each source's mean current over the bench's windows (ngspice at sf_hot and ff_hot on
this branch's extracted cell, a scratch copy that is not kept). The armed window runs from
20 ns after phase_nb falls to 3 ns before lsoff sets.

.. list-table::
   :header-rows: 1

   * - Branch while armed
     - sf_hot (uA)
     - ff_hot (uA)
   * - bias_diode, load_sense, load_ref and threshold
     - 14.5
     - 14.5
   * - blanked_b_p, the inverter after the blanking
     - 6.7
     - 6.9
   * - out1_preset
     - 6.1
     - 5.7
   * - blanked_p
     - 3.3
     - 3.4
   * - phase_pb_p
     - -0.5
     - -0.5
   * - Sum
     - 30.5
     - 30.3

The bias branches take what they are sized for. The rest is the end of the blanking, which
falls inside the window at 4.2 V. The ramp starts at avin and falls at about 0.09 V/ns, 3.5 uA
on about 40 fF of extracted ramp, so at sf_hot it crosses the threshold of the blanked inverter
about 32 ns after phase_nb falls. Until then out1_preset holds out1 up, and the two slow
inverters conduct from avin to vss while the ramp passes them. After the blanking the
comparator drew 14.6 to 15.9 uA at sf_hot. These times come from the waveforms of the first
attempt below, whose ramp is the same until blanked rises. We did not trace why the previous
cell, with the same blanking, read about 4 uA less.

In the PMOS interval at sf_hot the comparator drew 0.131 uA. latch_b_p took 34 nA, ring_inv_p
30 nA, the six fingers of the anti-ring PMOS 27 nA together through their n-well, preset_dcm
18 nA, and no other branch more than 5 nA. In the gap after lsoff sets it drew 0.078 uA, of
which the three PMOS on bias_p took 13 nA each. It is a sum of small leakages at 125 C, the
largest where a PMOS that is on feeds the off current of the devices below it.

Each attempt ran ``signoff sim signoff/vasseg_zcd.toml zcd`` on the redrawn and extracted cell,
at the corners named.

Snap on the blanking ramp, with a longer latch_b_n and a narrower ring_inv_n
   An NMOS from the ramp's tail to vss, gated by blanked, ends the ramp once blanked rises, so
   that the slow inverters cross quickly. For the idle current, latch_b_n went from l = 0.5 to
   1 and ring_inv_n from w = 4 to 2. The armed current fell to 26.9 uA at sf_hot and 26.3 uA at
   ff_hot, and the idle current rose to 0.176 and 0.140 uA, because out1_preset then drew
   58 nA in the PMOS interval. latch_b_p and ring_inv_p still took 35 and 29 nA, so their
   current does not flow through the channels that were changed. It was taken out.

Blanking ramp at 7 uA
   blank_starve at w = 2.8 um halves the blanking. The armed current fell to 15.6 uA at sf_hot
   and 10.8 uA at ss_hot, but at ss_hot the static copy set its latch at the end of the
   blanking, at -52.8 mV, and the pulse turned the NMOS off with +22.3 mA at code 001. This is
   the failure described below under "Bias start slower than the blanking". It was taken out.

Blanking ramp at 5.25 uA
   blank_starve at w = 2.1 um gave 23.2 uA armed at sf_hot and 14.3 uA at ss_hot, and the
   pulse at ss_hot turned off at -0.67 mA. The static copy at ss_hot still set its latch at the
   end of the blanking, at -52.8 mV against -34.9 mV with the present ramp, so a current in the
   NMOS above about 18 mA at code 001 would be cut at once. It was taken out.

Twice the threshold current against twice the mirror
   threshold at w = 4.8 um and excess_mirror at eight units keep the decision at 15 % of the
   load and double the current that charges out2, which rises by about 1 V in the last 15 ns
   before the set. The delay did not fall. It read 21.0 ns at tt and 25.4 ns at ss_hot against
   20.5 and 24.9 ns, the armed current rose by 1.9 uA at tt, and the turn-off at code 111 moved
   to -1.95 and -3.05 mA. So out2's charging current is not what sets the delay. It was taken
   out.

The blanking must cover the start of the bias at ss_hot, 2.7 V, while the ramp that measures it
is longest at 4.2 V, so a ramp whose length does not follow avin is what the armed current
needs. The idle current had one attempt, and we did not find which device's drain leakage feeds
latch_b_p and ring_inv_p. The delay had one attempt in this round. The trip level still carries
the loop's delay, and both turn-off rows pass at every corner run.

Earlier attempts
~~~~~~~~~~~~~~~~

Turn-off late under mismatch at ss_hot
   With 2/2 loads and a 900 ohm trip switch, the first whole run (CI of e8abe42) turned the
   NMOS off at -4.5 mA at ss_hot, and 6 of the 40 mismatch samples at ss_hot and ss_cold fell
   below -5 mA (-6.09 mA worst). The loads' mismatch gave 1.6 mA one sigma at ss_cold, and a
   smaller trip switch alone moved the 4.2 V corners about twice as far as ss_hot. The loads,
   the bias diode and the threshold device are now four times the area at the same ratio
   (4/4, and 2.4/4 for the threshold), which halved the spread and made the trip level nearly
   independent of Vin. The trip switch is now 1/0.75, which moved every corner up by about
   1.8 mA. The price is about 3 ns more delay from the larger gates on ``bias_p``, which was
   not measured apart.

Current through the comparator with dcm low
   In the same run the gate-charge ratio at tt read 16.6 % against its 10 % limit, and the
   model's unit fit 6.7 % against 5 %. The code-000 baseline of the gate-charge bench was
   5.9 pC a period too high. At code 000 the bench's load pulls sw and dn to about -0.7 V. The
   disabled comparator held common_gate at avin through its preset, so the sense input was
   fully on, and the trip switch, with its gate at 0 V, conducted once dn went below vss. That
   drew about 24 uA from avin into dn. The preset now takes its supply through a PMOS that
   dcm_v low opens. The ratio then read 0.63 % on the schematic, and in CI e46c1e5 it reads
   0.96 % extracted, with the model's unit fit at 0.49 %.

Held bias
   The previous cell sampled ``bias_p`` and kept the pair's gate by charge between NMOS
   intervals, so that each interval started near full bias on 5 uA. On the schematic it worked,
   with a trip level 20 to 35 mV below zero to absorb 37 to 51 ns of delay. Extracted, it set
   lsoff 21 to 23 ns early at tt, ff_hot and sf_hot (+18 mA) and 113 ns late at ss_hot
   (-32 mA), and drew 4.6 to 46 uA while armed, because about 1 fF of coupling from each of
   several nets swinging by the supply moved the held levels by about 0.1 V. An 80 fF hold
   capacitor made the schematic worse (-8.7 mA at tt). Every bias now comes from ibias through
   switched mirrors, with no held node.

Bias start slower than the blanking
   With ``bias_p`` pulled to avin while off and out1 free, at ss_hot the reference side pulled
   out1 to vss at the start and the loads took about 15 ns to come up, so lsoff set at the end
   of the blanking (static trip level -54 mV, +28 mA at turn-off). Leaving ``bias_p`` as a plain
   diode and holding out1 up through the blanking fixed it.

Trip level too close to zero
   With a 450 ohm trip switch, the extracted cell turned off at -2.8 to -5.4 mA and the stage at
   -3.0 to -5.8 mA. A 900 ohm switch moves the trip level by about 2 mV at tt and more at ss_hot,
   where Rn is higher.

PMOS input pair too slow to start
   A PMOS pair on the array's drain, with its n-well on avin and its tail off between
   intervals, left the tail about 2 V to charge on 2 uA, and the fall of dn to -0.8 V pulled
   its output below vss. The latch set 14 ns after phase_nb fell with dn still at -60 mV.

Gate of the common-gate pair recharged from below
   With the pair's gate left to fall between intervals, 100 to 200 fF took 30 to 60 ns to
   recharge on 1 uA. The gate now starts from avin and is discharged by the sense side.

Output railed into the input's channel
   A common-gate output that fell to the input's source put the input into triode and loaded
   it with about 100 fF of channel, so it took 40 ns or more to come back. The excess now flows
   into a diode.

Boost of the bias during blanking
   A ninefold bias current during the blanking settled faster, but at its end the loads fell
   faster than the pair's gate could follow and set the latch. It also moved the resistive
   part of the trip level by 9x. The boost was taken out.

Stand-in shifter at 4.2 V
   The bench first drove its avin inverter pairs from the kit buffer on vlogic. At ff_hot,
   1.98 V into a 4.2 V inverter does not turn its PMOS off, so phase_nb never fell. The
   stand-ins now take a source at vdd through 1 kohm, as in ``benches/dtg.sp``.

Current sense
-------------

``vasseg_isense`` reads the PMOS array's drop for automatic selection. A PMOS switch samples dp
onto a hold during the PMOS interval, two comparators compare the held node with taps of two
resistor strings near pvin, and their decisions come to vddl as up and down.

The sampler closes once a starved ramp from phase_p has run for about 20 ns at tt on ibias, so
that the PMOS gates are on and dp has settled, and it opens on the fall of pwm_v, which leads
phase_p. The switch is a PMOS of 0.84/0.85 um with a half-width dummy on the held side, and ten
res_high_po_0p35 strips of 30 kohm sit between it and the hold, so that only a small share of
the switch's charge reaches the hold. The hold is a 660 um2 NMOS gate of about 1.9 pF, and the
comparators' gates add to it.

One current runs from pvin through the down string, the up string and a 1.2 Mohm reference
string to vss, so that every tap is pvin less a level. A shunt strip carries most of it past the
strings. Vin over the reference sets the part of the levels that grows with Vin, and a 0.6 uA
sink from ibias at the bottom of the strings adds a fixed part, because V* rises more slowly
than Vin (30.5 to 42.5 mV while Vin goes from 2.7 to 4.2 V). Every strip is the same kit type,
so the levels track each other. Each code's NAND3 of en0..en2 selects one tap for each
comparator through a PMOS switch, since the taps sit within 70 mV of pvin.

Each comparator is an NMOS pair of 576 um2 a side with a PMOS mirror load, on a 0.5 uA tail in
weak inversion, followed by a PMOS gain stage. The held node drives the mirror side of both
comparators and the tap drives the output side. The down comparator's decision is turned round
by one inverter. A NAND3 with auto_v and the code holds up low at code 111 and down low at code
001, and a g5v0d10v5 inverter on vddl brings each decision down. With auto low the tails, the
reference string and the ibias sink are switched off and each output node is held at avin, while
the sampler keeps running.

In the layout the cell has two device rows with a bank of strips above them. Each comparator's
input pair is split in four and drawn common-centroid between two dummies. The down and up
strings alternate strip by strip, and the hold capacitor closes the NMOS row at the far end from
the sampler. held and sampled each have an empty track line beside them.

Bench and figures
~~~~~~~~~~~~~~~~~

``benches/isense.sp`` drives two copies from the real generator, each on its own dp made by a
kit PMOS and NMOS pair switched by the phases. The PMOS source is a rail at pvin less the drop,
behind 10 ohm, and a 10 uA sink stands for the inductor. Code 001 reads up and code 111 reads
down. Each hold is preset to its dp level, dp stays 10 mV short of the planned level for 20
periods, and the mean of the held node over period 20 is compared with dp. A third copy with
auto low shares the first dp and gives the static current. Then pwm is held high, so that the
sampler stays closed, and each rail is swept in DC through the one trip level that its code
has. A coarse sweep in 0.5 mV steps finds the crossing, and two fine sweeps in 0.02 mV steps,
out and back over 1.2 mV about it, give the trip as the mean of their crossings, read on the
held node.

The first version of the bench read the trips on a transient ramp of 0.25 mV a period, out to
15 mV past the plan and back, because the hold must follow dp through the real sampler. That
took 240 periods and about 10 minutes a corner, and the comparators' lag of 5 to 6.5 mV had to
be cancelled by the mean of the two crossings. The hold's error is already judged after 20
periods, so the trips do not need the ramp. The DC sweeps need gmin stepping at every point,
because the comparators that the code leaves idle have floating nodes in DC, which is why the
fine sweeps cover only 1.2 mV. At tt the whole run now takes about 1.5 minutes, and it gave
+1.39 mV for up and +0.66 mV for down against the ramp's +1.27 and +0.48 mV, with no hysteresis
in either comparator (``signoff sim signoff/vasseg_isense.toml isense --corner tt``, extracted,
outside CI). The table below is from the ramp version.

The drawn cell passes DRC and LVS. ``signoff run signoff/vasseg_isense.toml`` on branch isense
at 3defbd9, with the ramp, gives on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Corner
     - Up trip at 001, less V_up(1) (mV)
     - Down trip at 111, less V_dn(7) (mV)
     - Held error (mV)
     - Held ripple (mV)
     - Current, auto high (uA)
     - Static current, auto low (uA)
   * - tt
     - +1.27
     - +0.48
     - 0.50
     - 2.11
     - 7.10
     - 0.0013
   * - ss_hot
     - +1.83
     - +1.14
     - 0.57
     - 1.60
     - 4.89
     - 0.0067
   * - ff_hot
     - +2.25
     - +0.64
     - 1.34
     - 2.54
     - 9.69
     - 0.017
   * - ss_cold_passives_low
     - -1.25
     - -1.15
     - 0.02
     - 1.49
     - 5.35
     - 0.0002

The limits are ±3 mV for both trips, 1 mV for the held error, 10 uA with auto high and 0.1 uA
with auto low. Every row passes except the held error at ff_hot, which stands in
``signoff/pending``. The held node's mean sits 0.5 mV above dp at tt and ss_hot and 1.3 mV above
it at ff_hot, while the ripple that the edges couple in is 1.5 to 2.5 mV peak to peak. The
current at ff_hot is close to its limit, because the string current grows with Vin.

The plan's levels at each corner's Vin are V_up(1) = 47.45, 58.49 and 66.11 mV and V_dn(7) =
25.67, 31.65 and 35.77 mV at 2.7, 3.6 and 4.2 V, from the typical V*.

The comparators take time to swing on the slow ramp. The lag, half the difference between the
two crossings, is 5.2 to 6.5 mV at every corner. The mean of the two crossings cancels the lag
only as far as both directions swing alike. A scratch DC sweep of dp with the sampler held
closed gives the static trips, which do not depend on the capacitance-only extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Up trip at 001 (mV)
     - Down trip at 111 (mV)
   * - tt
     - 60.15 (+1.66)
     - 32.45 (+0.80)
   * - ss_hot
     - 49.35 (+1.90)
     - 26.55 (+0.88)
   * - ff_hot
     - 68.35 (+2.24)
     - 36.85 (+1.08)
   * - ss_cold_passives_low
     - 45.15 (-2.30)
     - 24.35 (-1.32)

In the same DC deck, 20 samples of the kit's mismatch models (seeds 1 to 20, tt, 3.6 V) give one
sigma of 0.99 mV for the up trip and 0.76 mV for the down trip. That spread holds the strings
and the sink as well as the pairs, so the pairs' own offset is at most that.

Failures and attempts
~~~~~~~~~~~~~~~~~~~~~

Held node on the down comparator's output side
   The first cell took the held node on the output side of the down comparator. Near the trip,
   the pair's gate-drain capacitance times the first stage's gain loaded the held node, and each
   swing of the output pulled it by several mV. In a scratch probe of the tt run of ``signoff
   sim`` at 43d31ef, the held node at code 111 lagged its dp by 4.5 to 5.8 mV on the ramp
   against 2.6 mV at code 001, and down had not released when the drop was 9 mV past the plan.
   The held node now drives the mirror side of both comparators, with one inverter after the
   down comparator's gain stage. The level taps now take that kick, about 1 mV at the crossing
   in a later probe, and their strings restore them.

Ramp too short for the return crossing
   The ramp first went 8 mV past the plan and 9 mV back. The comparators' lag of 4 to 7 mV and
   the hold's own lag left the return crossing outside the run at tt. The ramp now starts 10 mV
   short of the plan and reaches 15 mV on either side.

Up trip low at the cold crossing
   With a 0.56 uA sink the static up trip at ss_cold_passives_low was 44.35 mV in the scratch DC
   deck, 3.10 mV under V_up(1). That crossing has the lowest fixed part, because the resistors
   are low and the slow mirror gives less current. A 0.6 uA sink raised the up trips by 0.8 to
   1.1 mV and brought that one to -2.30 mV, with ff_hot at +2.24 mV.

Held error at ff_hot
   In ``signoff run`` at b56b54b the held node ended period 20 1.005 mV above the rail, which dp
   then equalled, at ff_hot (0.07 to 0.38 mV at the other corners). dp floated about 0.5 V above
   pvin in the dead times, because the bench had no current in dp, which the stage never does
   while its current is positive. The bench now sinks 10 uA from dp, and the figure is the mean
   over the period, because the comparators respond to the mean and the edges couple a ripple of
   a few mV into the held node. At 3defbd9 it reads 1.34 mV at ff_hot, so the floating dp was
   not the cause. The share that grows at 125 C with fast devices has not been traced, and the
   row stands in ``signoff/pending``.

Shorter hold time constant
   On the ramp the hold follows dp with a time constant of about 10 periods, against the plan's
   5, because the comparators' gates add to the 1.9 pF hold. The lag on the ramp implies about
   3.5 pF in all. Five strips (150 kohm) were tried at 1bfab97, with a 100 uA sink in the bench.
   A scratch probe of that tt run showed about 6 mV of ripple on the held node, against 2.2 mV
   with ten strips and no sink, and a mean 1.1 to 2.5 mV under dp. The sink and the layout
   changed with the resistor, so the causes were not separated. The sink also gave 17 mV of drop
   across the bench PMOS and moved every ramp off its trip, so no trip was read. The sampler is
   back at ten strips, so the logic's count K must cover about 30 periods of settling, not 16.

Idle current read across the sampler's edge
   The idle current first read 2.09 and 1.95 uA at ss_hot and ss_cold_passives_low, because at
   2.7 V the PMOS interval lasts 172 ns and the fixed window from 160 to 240 ns took in the
   sampler's opening. The window now starts 40 ns after pwm falls at the corner's duty.

Track lines crossed by risers
   With five strips the layout script stopped on two nets sharing a track line, because a riser
   pushed aside by its neighbours landed outside its net's stubs. The tracks are now packed with
   each riser where it will land. The ten-strip layout is the same as before.
