Design review
=============

The plan of Vasseg was reviewed against the specification before any circuit was drawn. The
reviewers worked concrete cases by hand from the model cards and the sign-off command's
documented behaviour, and reported only faults they could show. Each finding is listed below
with the case that fails, how serious it is, what was changed, and the test or run that now
covers it. Where that test does not exist yet, the row says so, and the missing part is listed
in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Light load at tt, 10 mA, codes 001 and 111. Starting the inductor at the load current
       puts the first period off by half the ripple, the duty trim lands Vout near 1.84 V,
       and the capacitor's energy change over 100 periods exceeds the load energy.
     - Serious
     - The buck bench starts from the periodic steady state. The duty and the start
       current are trimmed on short runs from the same start, the capacitor starts at
       1.8 V and the inductor at its valley. ``vasseg/efficiency.py`` fails a run whose
       stored energy moves by more than 1 % of the load energy.
     - ``tests/test_efficiency.py`` (storage correction and the 1 % guard). The recorded
       runs of code 001 at 10 mA with 5 and 400 settling periods in ``doc/design_notes.rst``.
   * - R2
     - ron at ss_hot. With 100 mA forced into sw, (Vin - Vsw)/I is -Rp, so the sum read
       Rn - Rp.
     - Serious
     - The ron bench draws 100 mA out of sw in both phases. Rp = (Vin - Vsw)/I with pwm
       high, Rn = -Vsw/I with pwm low, both printed with their sum.
     - ``benches/ron.sp`` with ``vasseg/ron.py``, which fails on a negative part, and
       ``tests/test_ron.py``. In CI 4e9d417 at ss_hot, Rp = 0.732 ohm and Rn = 0.492 ohm,
       within 4 % of the tables' 0.663 and 0.435 ohm plus the straps' 0.078 ohm each.
   * - R3
     - Any run on the extracted unit. Merged fingers with nf = 1 fall outside every model
       bin (they end at w = 1.01 mm), and driver fingers can move bins.
     - Serious
     - Every schematic device is written with nf and its total w, finger widths stay clear
       of bin edges, and the tables are built at the chosen finger width. The merge script
       will write the summed w with nf equal to the finger count.
     - ``vasseg/merge.py`` and ``tests/test_merge.py``: a known merge, devices that must
       stay apart, a garbled netlist that must fail, and an ngspice check that the merged
       device carries its fingers' drain current within 1 %. The stage rows run on the
       merged extracted unit.
   * - R4
     - A planted fault that removed only the NMOS fingers of one group-4 unit moved the
       1:2:4 error by 7 to 10 %, under the 10 % limit.
     - Serious
     - The fault leaves a whole group-4 unit instance out of ``vasseg_stage``.
     - The ``[[fault]]`` entry ``tests/faults/group4_unit_missing.patch`` on
       ``spec:gate_charge_ratio`` in ``signoff/vasseg.toml``, and the same patch as the
       entry ``group4_unit_missing_model`` on the model's own row ``spec:model_units``,
       whose fit of seven identical units it breaks.
   * - R5
     - A code register clocked by pwm would act in every run but was in none.
     - Serious
     - The register is dropped. The code is a static input in every bench, so the
       specification has no logic rows.
     - The function rows, whose benches drive en0 to en2 as static inputs through kit
       buffers.
   * - R6
     - Power-up with vddl absent. Every level-shifter latch settles by mismatch, so a
       PMOS group can stay on and Vout rings toward 4.5 V.
     - Serious
     - ``vasseg_sup`` holds every enable at 0 until vddl and ibias are both present, so
       every power gate sits at its off rail.
     - ``benches/powerup.sp``, the project's rows ``powerup`` at every corner and
       ``powerup_mismatch`` with 20 samples, and ``benches/sup.sp`` at the block level.
   * - R7
     - Level shifter at slow NMOS, 1.62 V in, against fast PMOS at 4.2 V and -40 C. A
       shifter sized at 2.7 V does not flip, and a stuck pwm shifter holds the PMOS on.
     - Serious
     - ss_cold is at 4.2 V, and ``vasseg_ls`` is sized at the kit's ``fs`` contention
       case.
     - The shifter's own configuration ``signoff/vasseg_ls.toml``, which holds the ``fs``
       contention case as a corner of the extracted shifter, and the crossings run
       (``make crossings``, ``doc/crossings.rst``).
   * - R8
     - Falling edge at ss_hot. A fixed-current delay shrinks at 2.7 V, the PMOS gate's
       slower travel costs about 0.7 ns, and 0.5 ns of driver skew left about 0.3 ns.
     - Serious
     - The generator's gap is set at the 2.7 V corners, driver matching is stated at the
       0.5 V crossings (within 0.3 ns), and each final stage turns off faster than it
       turns on.
     - The dead-time rows at every corner and with mismatch, with the generator's own
       gap printed beside them (``benches/deadtime.sp`` and ``vasseg/deadtime.py``).
   * - R9
     - Four 100-period runs in one deck took 14 to 28 minutes against the 30-minute bench
       limit.
     - Serious
     - lightload is a command bench that runs its codes as separate single-thread
       ngspice processes side by side, and long benches set ``minutes`` at about twice
       their measured time.
     - CI's own time, with each bench's time recorded in the README.
   * - R10
     - A planted fault in a drawn block can't reach the netlist that its row simulates.
     - Serious
     - Both circuit faults sit in ``vasseg_stage``, which stays a schematic.
     - The faults check, with both circuit faults patched into ``vasseg_stage``
       (``tests/faults/group4_unit_missing.patch``, ``tests/faults/phase_nb_from_pwm.patch``).
   * - R11
     - The first LVS of the drawn generator. ``ibias`` and ``nbias`` were two ports joined
       by a metal-1 resistor in the schematic and one wire with no resistor marker in the
       layout, so Magic extracts one net and one port fewer.
     - Serious
     - One net, ``ibias``, with no strap and no second port. The supervisor senses ibias in
       the stage, and the benches start from ``.ic v(ibias)``.
     - The LVS of ``vasseg_dtg`` in ``signoff/vasseg_dtg.toml``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Covered by
   * - On-resistance per width was overstated about 2x, so widths and gate charge were
       too large.
     - Sizes come from the tables of ``vasseg/tables.py`` at the chosen finger width.
     - The ron and gatecharge rows.
   * - The loss budget was stated at ss_hot only, while gate and switch-node losses grow
       with Vin squared at 4.2 V.
     - The efficiency rows hold every corner.
     - The efficiency row at ss_cold and ff_hot.
   * - The light-load estimate left out the switch-node charge, which does not shrink
       with the code.
     - Estimate corrected. The gain is measured, not estimated.
     - The light_load_gain row.
   * - No bench measured the switch-node charge that the model needs.
     - The model's block runs include a C-V sweep of sw at code 000, and the model
       charges the node from that table, by the inductor or through a switch.
     - ``vasseg/model_parameters.py`` (the model_parameters and model benches), with its
       known-answer test of the ramp charge, and the row model_agreement.
   * - Net leakage into sw is worst with fast NMOS and slow PMOS at 125 C and 4.2 V,
       which is no corner.
     - The leakage bench prints the pvin and vss parts, and the ``sf`` case is a
       recorded crossing.
     - The switch_leakage row (stretch) and the ``sf`` case of the crossings run
       (``doc/crossings.rst``).
   * - No run changes the code during switching.
     - A code-step run will show the runt gate pulses that it can give.
     - ``make codestep``, recorded in ``doc/design_notes.rst``.
   * - About 100 mA flows in the NMOS body diode during each dead time.
     - The NMOS array gets an n-well collector ring on avin, and the level shifters are
       placed away from it.
     - The drawn unit (``layout/unit.py``) and the DRC and LVS of
       ``signoff/vasseg_unit.toml``.

Minor findings of the first cut
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Covered by
   * - The drain and source perimeters of multi-finger devices counted each gate edge
       twice, and their areas took a whole outer stripe a finger, so sw carried about
       twice its junction capacitance.
     - Every device is written as its fingers are drawn (shared stripes of 0.28 um split
       half to each finger, outer stripes of 0.29 um).
     - LVS of the three drawn blocks, and the schematic and extracted figures compared in
       ``doc/design_notes.rst``.
   * - The routing straps follow the kit's metal-5 temperature coefficient, about 30 to
       78 mohm over the corners against the specification's 50 mohm.
     - Recorded, with their effect on efficiency and on-resistance, in
       ``doc/design_notes.rst``. Only the cold corners read optimistic, by at most 0.1
       points.
     - The table of strap values in ``doc/design_notes.rst``.
   * - No undervoltage lockout watches avin, so the stage would keep switching while avin
       collapses with vddl present.
     - None. This lies outside the specified 2.7 to 4.2 V and is left for later work.
     - Not covered.

Review of the modes
-------------------

The section of the plan that adds diode emulation with PFM, automatic selection and the
controller logic was reviewed in the same way, by reading and hand calculation. Diode
emulation and PFM are built. Automatic selection and its logic are not, and what is missing is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - PFM at 1 mA, tt, code 001. The plan cleared the zero-cross latch while phase_p was
       low, which is the NMOS interval and the whole PFM gap. A reset-dominant latch then
       never sets, the NMOS stays on through the gap and the current reverses to about
       -0.78 A. A set-dominant latch turns the NMOS back on at each dip of the ring.
     - Serious
     - The set path is armed only while phase_p is low, dcm_v is high and the blanking has
       passed. The latch is cleared while phase_p is high, when phase_nb already holds every
       NMOS off, so set and clear are never active together.
     - ``benches/zcd.sp`` (a set latch cleared in the next PMOS interval), the zcd_current
       row at every corner and zcd_current_mismatch with 20 samples, and the pfm_efficiency
       row.
   * - R13
     - ff_hot, 4.2 V. A fixed selection window stops stepping down at the first code whose
       drop exceeds it, up to a factor of 2 from the least-loss number of units.
     - Serious
     - Per-code levels at the loss crossovers, selected by the enable lines, with a
       reference current that grows with Vin.
     - Not covered yet. The current sense and the controller are the next part and stand
       in ``signoff/pending``.
   * - R14
     - Auto mode from reset at 10 mA in one run takes about 540 periods before the stored
       energy settles, 40 to 65 minutes a corner extracted, and the new benches brought the
       whole run to 245 to 320 CPU-minutes.
     - Serious
     - Efficiency in PFM comes from one-pulse-state runs (each pulse starts from zero
       current with sw at Vout), the circuit fault aims at the one-pulse zcd_pulse bench,
       and auto mode is measured from the settled code only. Each new bench is timed on its
       first run.
     - The bench times in ``README.md``, from the first whole run with the new benches.

Minor findings of the modes
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Covered by
   * - The comparator stayed on through the PFM gap, about 5 points at 0.1 mA.
     - It draws current only from the fall of phase_nb until lsoff sets, and not at all
       with dcm_v low.
     - The armed and idle currents of ``benches/zcd.sp`` and the rows of
       ``signoff/vasseg_zcd.toml``, the 0.1 mA point of the pfm bench, and the
       gate_charge_ratio row, whose code-000 run has dcm low with dn below vss.
   * - After the zero crossing sw rings at about 17 MHz with a Q near 3000, so the next
       pulse's turn-on loss and the time step depend on the ring's phase.
     - An anti-ring transmission gate from sw to the new vout pin, on while lsoff is set.
     - ``benches/zcd.sp`` (sw within 0.1 V of vout 0.3 us after lsoff sets), and the pfm
       bench, whose pulses start from the same state.
   * - A dcm row that compares two separately trimmed runs can't resolve 0.1 point.
     - The dcm_false_trips row counts lsoff sets in 20 periods at 100 mA, code 111.
     - ``benches/buck_dcm.sp`` and its row at every corner.
   * - Lowering dcm in a PFM gap cleared the latch and turned the NMOS on into the gap.
     - dcm_v low only blocks new sets, so a set latch stays set until the next PMOS
       interval.
     - ``benches/zcd.sp``, which lowers dcm_v between two NMOS intervals.
   * - The example circuit faults moved no row.
     - The fault swaps the comparator's two sense inputs at its instance.
     - The ``[[fault]]`` entry ``tests/faults/zcd_inputs_swapped.patch`` on
       ``spec:zcd_current``.
   * - The logic's standard cells use 1.8 V core devices.
     - The exception is stated with its reason. Every signal between vddl and avin crosses
       a 5 V shifter or inverter.
     - Not covered yet. The logic is the next part.
   * - In Icarus an input that starts at 1 makes no reset edge, so a steady-state bench
       would leave the code unknown.
     - The register follows the pins while auto is low, and the auto benches raise auto
       after the first pwm edge and print the code.
     - Not covered yet. The logic and its benches are the next part.

Found sound
-----------

Signal polarities through the NAND and NOR drivers, disabled gates at their off rails, the
efficiency accounting (pvin, avin and vddl counted, ibias drawn from avin, the capacitor's
energy taken inside its ESR), device voltages at 4.2 V with sw from -0.8 to 5.0 V, Miller
turn-on bumps of 0.1 to 0.2 V, ss_hot at 2.7 V as the worst case of the on-resistance row, and
the driver current against 3 mA.

Review of diode emulation as built
----------------------------------

The drawn comparator and the PFM benches were read net by net, and zcd_pulse and buck_dcm were
run at tt and at mid loads outside CI. The plan's trip scaling, the current sense and the CPU
budget were then checked by hand calculation against the amended plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - 60 mA, code 111, dcm high, tt, in CCM with a 36 mA valley. The trip level of -16 to
       -28 mV was set to cancel the loop delay at code 001, but across the code-111 array
       (about 0.27 ohm) it is about 60 mA, so lsoff set in every period and the body diode
       took the current to zero. buck_dcm passed only because its one load, 100 mA, has a
       76 mA valley.
     - Serious
     - The trip switch is seven identical unit devices grouped 1, 2 and 4, each group
       gated by its enable and the armed enable, so the trip level scales as 1/n and the
       trip current is the same at every code. The comparator's own threshold is kept
       small against it.
     - buck_dcm at 60 and 100 mA, code 111, at every corner (row dcm_false_trips), the
       zcd_pulse rows at codes 001, 010 and 111, and the planted fault
       ``tests/faults/zcd_trip_unscaled.patch`` on the code-111 row.
   * - R16
     - One PFM pulse at code 111. The sensed drop ramps at 0.09 mV/ns against 0.65 mV/ns at
       code 001, so a comparator of finite gain and bandwidth turns the NMOS off later, by
       4 to 8 mA.
     - Serious
     - The comparator's delay is budgeted at the slowest ramp as well as at the fastest.
     - The zcd_pulse rows at codes 010 and 111 at every corner, the code-111 row of
       ``signoff/vasseg_zcd.toml``, and the mismatch spreads at codes 010 and 111 at
       ss_hot and ss_cold in ``doc/design_notes.rst``. The delay did not grow at code 111,
       but the spread at code 111 and ss_cold reached 10 mA and stands open as
       ``zcd_mismatch_codes`` in ``signoff/pending``.
   * - R17
     - Auto high, 10 mA, tt. The hold closes 18 % of its error each period, so a
       common-gate comparator drawing 1 uA through the held node leaves it about 1.2 V
       below dp, and up is asserted at every load.
     - Serious
     - The held node and the taps see gates only. The time constant comes from a kit poly
       resistor behind a minimum switch with a half-size dummy.
     - ``benches/isense.sp`` in ``signoff/vasseg_isense.toml``, driven from a switching dp
       through the real sampler (the held node's error after 20 periods). auto_hold on the
       whole stage is part of the controller's work, not built yet.
   * - R18
     - The whole CI of the PFM work took 33 to 44 minutes on 8 cores, about 250 run-minutes
       before side-by-side processes were counted, and buck_dcm re-trimmed forced PWM before
       its 20 periods.
     - Serious
     - Runs that need only a state start from the computed steady state, trims may use a
       coarser step than their window, and the budget is a measured table redone before
       new rows land.
     - ``make times`` in every whole run, and the bench-time table in ``README.md`` with
       the whole CI time.

Minor findings of the diode-emulation review and the bench audit
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Covered by
   * - The smallest hysteresis margin of the selection is at the step from 001 to 010,
       0.135·V* (5.1 mV at tt, 3.6 mV at ff_cold).
     - The current sense's comparators are budgeted at 1 mV of offset one sigma.
     - The trip-drop rows of ``signoff/vasseg_isense.toml`` at their corners.
   * - auto_walk's 130 periods ended about five periods after its own arrival at 001, so
       holding was never shown.
     - auto_walk runs at least 125 + K + 2 periods after the hold-off.
     - Covered by the controller's part, not built yet.
   * - The hold had no defined start with auto low, and the counters could step on a hold
       far from the drop.
     - The sampler runs while auto is low. The counters wait about 30 periods after reset
       release or auto rising.
     - The sampler with auto low in ``benches/isense.sp``. The hold-off is covered by the
       controller's part, not built yet.
   * - A g5v0d10v5 inverter on vddl can't pull up while vddl is below the PMOS threshold.
     - The reset is the polarity that its NMOS asserts (rst_n low while ok is low).
     - Covered by the controller's part, not built yet.
   * - The function rows' figure, the Vout error, is set by the trim, so it reads a few
       thousandths of a percent whatever the on-resistance.
     - None to the locked row. The rows still fail when the stage can't deliver, because a
       trim that does not settle or a duty outside 0.2 to 0.95 fails the bench, and the
       bench prints the duty.
     - ``benches/buck_trim.inc`` (duty_pct and the trim's own failure).
   * - The block benches loaded the phases and the unit's inputs with ideal capacitors, the
       supervisor's bench drove lsoff from an ideal 0.2 ns source, and the comparator's and
       the unit's configurations never reached -40 C.
     - Each block bench loads its outputs with the next stage's input devices, lsoff comes
       through a real source with real edges, and both configurations gain a cold corner.
     - ``benches/dtg.sp``, ``benches/zcd.sp``, ``benches/unit_skew.sp``, ``benches/sup.sp``
       and the cold corners of ``signoff/vasseg_zcd.toml`` and ``signoff/vasseg_unit.toml``.
   * - zcd_pulse read unit 1's gate, which is off at code 010.
     - The rows at other codes read a unit that the code enables.
     - The zcd_pulse rows at codes 010 and 111.
   * - The routing straps read about 30 mohm at ff_cold against the specification's
       50 mohm.
     - None. The strap table in ``doc/design_notes.rst`` records it.
     - The strap table in ``doc/design_notes.rst``.
   * - The kit's junction diodes store no charge, so the body-diode dead times carry no
       reverse-recovery loss in any figure, and a capacitance-only extraction leaves the
       unit's own metal resistance out of Rp + Rn.
     - The datasheet states both, with a simple bound on the recovery loss from the longest
       rise dead time.
     - ``doc/datasheet.md``.
