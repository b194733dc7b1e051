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
