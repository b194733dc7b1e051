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
