===========================
DENRO design review record
===========================

1. Scope
========

The architecture plan was reviewed before design work by reviewers who had no
part in it and who were given only the specification and the plan. A second
reading of the plan added three more cases. Every finding was a worked case,
checked against the kit's model files, and the plan was changed where the
finding held. Nothing in the first review was simulated. The last column
names the bench, row or recorded run that now covers each case.

2. Findings of the first review
===============================

The findings of the first review, and what the design does about them, are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With R1 and R3 both of res_high_po and zero slope at 25 C, the
       curvature of I_SUM/VTH alone takes the frequency 1.1% low at 125 C,
       which with the other budget lines breaks the 2% drift limit.
     - High
     - R3 stays of res_high_po because of case S1 below, and the weights
       place the vertex of I_SUM/VTH near 25 C. The curvature then leaves
       I_SUM/VTH 0.65% to 0.83% low at -40 C and 1.13% to 1.16% low at
       125 C at the three corners (``make sweep-isum``, schematic,
       2026-12-24), which the drift budget carries in place of ±0.35%.
     - ``drift`` and ``drift_mismatch`` rows (0.83% to 1.13%, extracted
       core, in the ``signoff run`` of the clean-clone .ci/run of commit
       104c6ea), and the recorded ``make sweep-isum`` target.
   * - DR2
     - Make-before-break PMOS steering joins C1 and C2 through about
       10 kOhm for 0.3 ns and moves 0.7% to 2% of a half period in a way
       that changes with temperature.
     - High
     - Steering by two switched output cascodes in the summer, so no
       low-impedance path ever joins the capacitors, and a fixed order at
       every transition (release the next reset, turn its cascode on, turn
       the finished cascode off, close its reset).
     - ``drift`` rows, and the ``osc`` bench, which prints each
       capacitor's voltage 1 ns after its third release: 0.85 mV and
       0.86 mV at tt (``signoff sim signoff/denro.toml osc --corner tt``,
       schematic), where a join to the finished capacitor would lift it
       towards 0.8 V.
   * - DR3
     - A PMOS steering switch holds its source at its VGS for the whole
       ramp and leaves the summer under 0.6 V at ss_cold and 1.62 V.
     - Medium
     - The switched cascodes of DR2. The summer's mirror sits about 0.22 V
       below VDDA at ss_cold, and each capacitor sits at a cascode drain.
     - ``dac`` bench (ISUM1 held at 0.4 V), and the recorded
       ``make sweep-headroom`` target. At ss_cold and code 63 I_SUM at
       1.0 V lies 0.11% below its value at 0.4 V (that target, schematic,
       2026-12-24).
   * - DR4
     - The running core has no DC solution with a resolved latch, so a
       frequency bench that starts from an operating point waits 0.1 to
       2 us for numerical noise.
     - High
     - Every frequency bench sets ``.ic`` on both latch outputs and on C1
       and C2.
     - ``osc`` bench, which prints the time of the first latch toggle, and
       the measurement's truncated-record tests.
   * - DR5
     - With 80 fixed units and res_high_po at its low corner, the fast
       corner needs code 0.7 to 0.9, a margin of 0.8%.
     - Medium
     - 76 fixed units and a 6-bit DAC, so the current spans 0.704 to 1.287
       of its mid-code value, with code 32 near 4.16 MHz.
     - ``trim_frequency`` row at every corner, and the ``osc`` bench at
       codes 0 and 63.
   * - DR6
     - A Miller capacitor across the CTAT pass device, with several pF of
       summer gates on VBPC, pulls the second pole below unity gain and
       leaves 35 to 38 degrees.
     - Medium
     - No capacitor from drain to gate. VBPC is the dominant pole, node X
       stays small, and any added capacitance goes from VBPC to VDDA.
     - ``ctat_phase_margin`` row at every corner, with the real summer load.
   * - DR7
     - A model built from the drawn C and the bandgap's VTH misses about
       20 fF of ramp-node capacitance and a 4 mV threshold shift, so it
       misses the 0.5% agreement at every code.
     - High
     - The model's half period is K/I_SUM + t_d, with K and t_d fitted
       by a straight line of the half period against 1/I over relax_core
       runs at the currents of codes 0, 32 and 63, with the top level's
       ramp wiring. K carries C_eff/C of 1.07 to 1.10.
     - ``model_agreement`` row, which compares the model with the whole
       circuit at codes 0, 32 and 63 at every corner, and the model bench's
       figure ``c_eff_ratio``.
   * - DR8
     - At about 20 CPU seconds per simulated microsecond the start-up, trim
       and drift runs need 270 to 460 CPU minutes.
     - High
     - The whole circuit must simulate at 6 CPU seconds per microsecond or
       less. Frequency benches start from ``.ic``, start-up records end at
       25 us, and drift finds its code from codes 0 and 63 in one ngspice
       process.
     - The CPU time of each bench, recorded in the README, and the wall
       time of CI.
   * - DR9
     - Claim: a bandgap offset tilts I_PTAT, about 0.3% of drift per mV.
     - Not accepted at that size
     - A calculation with the kit's resistor and pnp models gives about
       0.05% per mV, because the trim scales the whole sum. The offset is
       still held to 1 mV (1 sigma) and the weights are sized from the
       mismatch models.
     - ``drift_mismatch`` row (5 samples, 0.83% to 1.09%, extracted core,
       in the ``signoff run`` of the clean-clone .ci/run of commit
       104c6ea). The recorded target
       ``make ptat-mismatch`` runs 30 samples of the bandgap's I_PTAT from
       -40 C to 125 C at each corner (schematic): the amplifier's offset is
       0.84 mV (1 sigma), the hot-to-cold ratio of I_PTAT spreads by 0.85%
       (1 sigma) and that of I_SUM at code 32 by 0.23%.

3. Cases of the second reading
==============================

The cases of the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - R1 of res_high_po and R3 of res_generic_po spread independently. A
       die with R1 13.8% high and R3 12.7% low raises I_CTAT/I_PTAT by 30%,
       and at 0.15% of drift for each 1% of weight error the drift reaches
       about 4.5%. The signed-off corners move both resistor types the same
       way and cannot show it.
     - High
     - R1, R2 and R3 are all of res_high_po, of one width, so their ratio
       holds over process. The curvature budget grows to about ±0.7%, which
       the vertex placement of DR1 keeps inside the drift limit.
     - ``drift`` rows. The ``sweep_isum`` bench, run once at tt on a copy of
       the circuits whose CTAT weight is raised by 30% (66 to 51 pass-device
       units, the tilt of the failing case), moved I_SUM/VTH to +1.7% at
       -40 C and -4.9% at 125 C, against -0.7% and -1.1% as designed, which
       confirms the case. That copy is not kept in the repository, so the
       run is not repeatable from it.
   * - S2
     - After a power cycle without the tester's reference, the trim logic
       has lost the production code and drives its reset value, so a slow
       part runs about 20% low.
     - High
     - denro_trim drives TRIM from a stored-code input whenever no search
       runs, including straight after reset with the reference stopped, and
       presents the found code for storage.
     - ``logic_bench`` case ``power_cycle_stored_code``: with the
       reference stopped and the logic's state forced unknown, TRIM equals
       code_stored while reset is held, after its release and after
       code_stored changes.
   * - S3
     - With EN low the bandgap is off, so VTH is near 0 V when EN rises.
       Both comparators can then be asserted at once, both latch outputs go
       high, both capacitors charge, and the clock never starts.
     - High
     - When both comparators are asserted the core forces both resets on and
       holds the latch in its C1-first state until both clear.
     - The project row ``lockup_start``: the ``lockup`` bench starts the
       whole circuit with EN high, both capacitors at 1.2 V and both latch
       outputs high, and counts 7 to 12 whole cycles from 0.5 us to 3 us at
       the three corners (extracted core, in the ``signoff run`` of the
       clean-clone .ci/run of commit 104c6ea). The ``startup`` rows cover
       enable and the supply
       ramp with EN tied high.

4. Cases of the review of the first landing
===========================================

The first landing was run again on a second host, with the project's own
benches, at the three corners and at the crossings of the specification's
ranges. The cases it raised are listed in the following table. Figures marked
extracted come from the drawn relax_core with Magic's capacitance, and the
rest from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the frequency at 1.62 V lay well below its value at
       1.98 V (-1.79% against -1.15% at -40 C, -0.91% against -0.14% at
       125 C), a supply spread of 0.77% that set the drift at 1.79%
       (``drift`` bench at ss_cold, schematic, before the fix). Two causes
       were found with one-block runs. At ss and 125 C node X of ctat_bias
       sits at 0.49 V, where the slew-boost pull-down XS2 could not hold SU
       against its pull-up at 1.98 V, so XS3 sank current from VBPC and
       raised I_CTAT by 2%. At ss and -40 C the summer's units had only
       0.16 V across them, because the output cascodes' threshold carried
       body effect, and they left saturation at 1.62 V.
     - High
     - XS2 is four times wider and holds SU under 20 mV. The output
       cascodes and the replica sit in wells tied to their sources, which
       gives the units 0.23 V at ss, -40 C and 1.62 V (``sweep_supply``).
       On the schematic core the spread at ss_cold fell to 0.10%. The
       drawn core first gave 0.68% at ss_cold, because its logic nets
       carry several times their gate load in wiring and each gate is
       about 1.5 times slower at 1.62 V. The comparator outputs now set
       the phase latch directly, the latch halves and phase drivers have
       wider pull-ups, and the core has six fewer devices. The spread is
       now 0.25% at ss_cold, 0.09% at tt and 0.14% at ff_hot (extracted).
       The bias chain alone runs 0.19% to 0.28% fast at 1.62 V and the
       core's delay pulls the other way, by 0.53% at ss and -40 C but
       0.05% at ff and 125 C, so the ss_cold figure stays listed against
       the aim of 0.2% after three recorded attempts.
     - ``drift`` rows, and the ``drift`` bench's figure
       ``supply_spread_pct``. The ``sweep_supply`` bench gives the DC part
       of the bias chain and summer alone.
   * - R2
     - At 25 C and 1.8 V the trim needed code 2 with ss transistors and low
       R and C, and code 60 with ff transistors and high R and C, so
       mismatch and the drawn core's extra ramp capacitance could push a
       part out of reach.
     - Medium
     - 66 fixed units in place of 76 (current range 1.95, largest step
       1.52%), and C1 and C2 re-sized to four 12.33 um units each, so the
       codes sit in the middle of the range on the extracted core.
     - ``make crossings``: code 5 at ss_cold_low_rc and code 58 at
       ff_hot_high_rc, extracted, so at least 4 codes spare at each end.
       ``dac`` rows at every corner and under 20 samples (0.56% to 1.73%).
   * - R3
     - Ten seeded samples of the drift bench at ss_cold gave 1.40% to
       2.04%, three over the limit. The locked mismatch rows run at tt only
       and cannot show it.
     - High
     - The fixes of R1 and R4.
     - ``make drift-mismatch``, ten samples at ss_cold (1.00% to 1.44%)
       and at ff_hot (0.92% to 1.19%) on the extracted core.
   * - R4
     - At ss, 125 C and 1.98 V successive periods scattered by 0.57%, and by
       up to 2.3% in three mismatch samples. The core's waveforms were
       regular (comparator delay 3.92 ns within 0.01 ns, the switch order
       held), but the ramp slope followed VBPC. The slew-boost loop of R1
       ran there as a slow relaxation oscillator, SU swinging from 0.09 V
       to 0.83 V with a period near 600 ns.
     - High
     - The wider XS2 of R1. A second scatter showed only on the extracted
       core: with ngspice's default truncation tolerance the comparator
       delay jumped by 1.5 ns from cycle to cycle and read 0.7 ns short.
       Every configuration now sets trtol=2.
     - ``osc`` and ``drift`` benches, figure ``period_step_pct`` (the
       largest cycle-to-cycle change of the period), and the core bench of
       the drawn core.
   * - R5
     - The whole .ci/run took 27 minutes and 186 CPU minutes on the review
       host, and the drawn core adds extraction, its own bench and faults.
     - Medium
     - The ``dac`` bench no longer carries relax_core, which loads VBP and
       VTH only through MOS gates without gate current in the kit's models
       (93 to 41 CPU s at tt), and the
       whole-circuit benches save only the nodes that they read. Every
       configuration selects the KLU solver, the ``dac`` bench starts its
       DC points near the bias loops' solution with two gmin steps (41 to
       4 CPU s at tt), and the drift, osc and startup records stop where
       their measurements end.
     - CPU minutes of the clean-clone .ci/run, recorded in the README:
       56.9 against the aim of 62, in 10.5 minutes of wall time, before the
       model, logic and flow were added, and 72.0 in 14.5 minutes with
       them (commit 104c6ea), against limits of 90 and 30. On a slower
       host, where the same osc deck takes 1.9 times as long, commit
       1c03be9 took 152.1 CPU minutes in 27.0 minutes, commit 9a8aa53
       180.1 in 30.7 and commit 228015c 181.4 in 31.4, over the CPU
       limit; it stands in signoff/pending.

5. Cases of the review of the trim logic
========================================

The trim logic was read again once the timeout flag was added, with its
testbench and the production procedure, by working sequences through copies
of the RTL in Icarus around the real-number model. The first two cases were
raised at the review of the first landing. The cases are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A stopped or dead oscillator saturates the reference count, which
       the search read as a slow window, so it ended with done and code 63.
       A tester cannot tell that from a real code 63.
     - High
     - A saturated count ends the search with timed_out high and done
       low, and TRIM returns to code_stored.
     - ``logic_bench`` cases ``dead_oscillator_timeout``,
       ``stuck_high_oscillator_timeout``, ``oscillator_stops_mid_search``
       and ``good_search_clears_timeout``.
   * - L2
     - The count is resolved to one reference cycle and a tie goes to the
       lower code, so near a code boundary the chosen code can lie about
       0.45% from 4.00 MHz on top of the code step.
     - Low
     - None in the logic. The residual error after trim is stated in the
       datasheet from the bench's sweep.
     - ``logic_bench`` figures ``residual_max_pct`` (0.726%) and
       ``residual_mean_pct`` (0.26%, ``signoff sim`` on commit 638d95f)
       over 212 process offsets and 63
       boundary points, and the case ``tie_to_lower_code``.
   * - L3
     - A part far outside the trim range (R·C 1.9 or 0.5 times its
       nominal), or a dead oscillator whose output carries glitches, ended
       the search with done, no timeout and code 63 or 0, so the tester
       stored a code 25% to 74% off.
     - Medium
     - An output out_of_range marks a result whose count lies more than
       10 counts (1%) from 1024. The tester rejects such a part.
     - ``logic_bench`` cases ``saturation_code_0`` and
       ``saturation_code_63`` (flag set at 3% and 15% beyond each end),
       and every sweep point (flag clear).
   * - L4
     - A start held high while the tester resets an aborted search was
       taken as a new request at the release of reset, because the start
       synchroniser reset to 0.
     - Low
     - The start synchroniser resets to 1, so only a rising start after
       reset begins a search.
     - ``logic_bench`` case ``start_held_through_reset``.
   * - L5
     - After a timed-out search code_found still held the previous
       search's code, which a tester reading it without done would store.
     - Low
     - code_found is cleared at every start. The datasheet says that it
       is valid only while done is high.
     - ``logic_bench`` case ``dead_oscillator_timeout``.
   * - L6
     - The model stopped for good when TRIM was unknown at one of its
       edges (a stored code not yet read at power-up), where the silicon
       runs on.
     - Medium
     - The model holds its clock while TRIM is unknown and runs on once
       it is known.
     - A one-off Icarus run of the model with the code unknown for 2 us
       after reset, which gave 184 edges in 52 us. That testbench is not
       kept in the repository.
   * - L7
     - The testbench did not notice a tie rule turned to the upper code,
       nor a start made level-sensitive.
     - Low
     - A monitor of every final comparison with equal distances, and the
       case ``start_held_high``.
     - ``logic_bench``. Its 46 exact ties all keep the lower code
       (``signoff sim`` on commit 638d95f).
   * - L8
     - A tester that stops clk_ref during a search leaves the part on a
       trial code, because the timeout counts reference cycles.
     - Low
     - None in the logic. The production procedure resets the logic after
       any aborted search and treats busy still high after 300 us as a
       failure.
     - The datasheet's production procedure.

The settling skip of two oscillator cycles after each code change cannot be
checked around the model, which applies a new code from its next half
period. It is covered only by the whole-circuit ``trim`` bench.

6. Cases of the review of the curvature correction and slope trim plan
======================================================================

The plan for the curvature correction and the slope trim was read by one
reviewer who had no part in it, with the specification, the whole plan, the
circuits and the kit's models, by hand calculation and without simulation.
Each finding was checked against the kit's model files or the circuits
before the plan was changed. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - A hot slope search aiming at 1024 counts tilts a part that needs no
       slope change. An ss part trimmed to code 55 runs 0.34% low at 25 C,
       so a search toward 4.000 MHz at 125 C moves it by about five slope
       steps, and a blank slope store would give the most negative slope.
     - High
     - The 25 C count of the chosen code is stored with TRIM, the hot
       search aims at that count over 256-cycle windows, and SLOPE is
       stored with its MSB inverted so that a blank store reads code 8.
     - ``logic_bench`` cases ``slope_nominal_keeps_code_8`` (a part
       whose slope needs no change keeps code 8 within one step),
       ``slope_blank_store_code_8`` and ``slope_sweep_within_1step``, the
       planted fault tests/faults/slope_aims_1024.patch, which aims the
       hot search at a fixed 8192 and fails ``logic_bench``, and ``make
       slope-search`` on the whole circuit (README, section 2.2). The
       tester stores the count plus 12, which aims the search about two
       steps low on purpose (design notes, section 1.10).
   * - DR11
     - VTH sees RB in parallel with RA, R2 and Q3 in series, about
       0.34 MOhm, not 1.1 MOhm. Hinge currents of 5 to 7 nA would correct
       only 0.25% of f.
     - Medium
     - Hinge currents of about 20 nA at each end of the range, and
       leakage judged against 20 nA.
     - ``curvature`` bench in the clean-clone run of commit 724462a
       (schematic): hinge currents of 18.3 nA to 24.1 nA at 125 C and
       19.4 nA to 25.3 nA at -40 C, VTH lowered by 0.91% to 0.92% at
       -40 C and 0.93% to 0.95% at 125 C, and the hinge that is off at
       most 0.052 nA at the far end (project row ``curvature_leak``, at
       most 1 nA). VTH's Thevenin resistance of 336 kOhm to 363 kOhm at tt
       over temperature comes from a one-off deck that is not kept.
   * - DR12
     - The corrected curve turns near -10 C and 95 C, and a knee moved by
       mismatch can put the worst point there, which a bench at -40 C and
       125 C alone misses.
     - Medium
     - The drift bench measures -40 C, -10 C, 95 C and 125 C at 1.62 V,
       1.8 V and 1.98 V, because f is not monotonic in the supply, and the
       model's drift is read on a 5 K grid with a curved supply term.
     - ``drift`` rows, and the model bench's figure ``drift_pct``.
   * - DR13
     - The ±1% total fails in mismatch samples. The 20 seeded samples at
       ss_cold spread 0.36% over nominal before the correction, and two
       hinge currents with 3% of mismatch each add about 0.19% at 2 sigma.
     - Medium
     - ±0.40% for mismatch in the budget, and the hinge units sized for
       1.1% to 1.4% of current mismatch (1 sigma). The knees still spread
       by 3 K to 4 K (``make curvature-mismatch``), mostly from the
       bandgap amplifier's offset.
     - ``make drift-mismatch``, 10 seeded samples at ss_cold and at ff_hot
       (extracted core, the circuits of commit cbf3b9c): drift 0.18% to
       0.57% at ss_cold and 0.17% to 0.46% at ff_hot, and 0.096% to 0.292%
       in the ``drift_mismatch`` row's 5 samples at tt (clean-clone run of
       commit 724462a). On commit 67198eb, with the slope units at code 8,
       the same target gave 0.14% to 0.48% and 0.10% to 0.37%.
   * - DR14
     - The clean-clone CI was already over 30 minutes on the slower host
       before the new benches.
     - Medium
     - Each new piece of work adds at most 10% of CPU time on the same
       host (15% for the curvature correction, whose drift bench gains six
       points), and long records use the model.
     - The CPU minutes of each clean-clone run in the README (section 2.3).
       The run of commit 724462a took 78.7 CPU minutes and 14.5 minutes
       of wall time, and the run of commit 5c61bcc, nearly the same work,
       91.3 and 17.9, against 80.0 and 21.4 for commit 9d2b43f. The slope
       trim adds 42% (110.2 CPU minutes for commit e576d44 against 77.4
       for commit b7337a2, run on one host on one day), after its slope
       units were redrawn from 32 devices to 10; it stands in
       signoff/pending (ci_cpu_time) with three recorded attempts.

7. Cases of the review of the netlists before drawing and of the drawn macro plan
=================================================================================

The netlists were read by one reviewer with the kit's model and generator
files, and the plan for the drawn blocks by another who had no part in it,
by reading and hand calculation. Each finding was checked against the kit's
files, the landed netlists or the sign-off tool's help before the plan was
changed. The cases are listed in the following table. DR18 and DR19 concern
current_summer and the top cell, which are not drawn yet, and are covered
when they are.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - Units written as one device with m = mult = N extract as N devices.
       Drawn unit by unit, the bias and the summer hold about 780 devices
       against 227 instances, and the whole-circuit benches would cost two
       to three times as much. Merged with m alone, a group draws one
       unit's mismatch, and merged into one wide gate it falls in another
       size.
     - High
     - Every unit is drawn as its own gate, wide devices are written as
       the fingers that are drawn, and ``make layout`` merges identical
       parallel devices of the extraction back into one instance with
       m = mult = N.
     - tests/test_merge_extracted.py: for each drawn leaf the merged
       netlist holds the schematic's total width, area or unit count for
       every device kind and length, no more instances than the
       schematic, and m equal to mult on every device, and each net keeps
       Magic's capacitance. The six merged leaves hold 274 instances for
       693 extracted devices. ``make ptat-mismatch`` on the extracted and
       the schematic bandgap (README, section 2.2).
   * - DR16
     - R1, R2, R3 and RZ were res_high_po at widths that the kit does not
       characterise, and the long strips must be folded, each strip adding
       a head with no temperature coefficient. R3 in ten strips gains
       about 1.6%.
     - High
     - Every resistor is a string of one kit-width segment. R1, R2, R3 and
       RZ share the 1.41 um by 59 um segment and RA and RB the 0.69 um by
       123 um one, so the ratios are counts and the heads cancel. R2 to R1
       went from 9.76 to 9.5, and the pass device was tuned again from 67
       to 66 units with R3 at 16 segments (design notes, section 1.11).
     - ``drift`` rows at every corner on the merged extracted leaves, and
       ``make drift-mismatch`` (README, section 2.2).
   * - DR17
     - Every copy of VBP and VBPC sits in another block than its
       reference, and 1 mV of VDDA drop between them moves a copy by 1.0%
       to 1.7%.
     - High
     - circuits/denro.spice feeds the bias blocks, the summer and the
       core each through its own estimated strap of 5 um metal 3 (2.8,
       1.9 and 2.8 Ohm, the kit's metal resistor), and every drawn leaf
       takes VDDA on one strap. R3 is drawn from R1's segment in R1's
       orientation.
     - ``drift`` rows with the straps in place. The straps' values are
       estimates until the top cell is drawn.
   * - DR18
     - Listing only a flat drawn top cell would drop the leaf subcircuits
       that the block benches and the model bench use.
     - High
     - signoff/denro.toml keeps the drawn leaves as cells, each with its
       layout and merged netlist, and circuits/denro.spice stays the level
       above.
     - Done for the drawn bias leaves. The flat top cell's own
       configuration is not made yet (signoff/pending).
   * - DR19
     - The circuit faults patch circuits/current_summer.spice, which a
       drawn summer would no longer simulate.
     - High
     - A drawn block's faults move into its layout script, with a build
       that remakes the GDS and the merged netlist.
     - Not yet due, because current_summer is not drawn. The new leaf
       fault follows the rule: tests/faults/r3_segments_short.patch
       changes layout/ctat_core.py and is built by ``make layout``.
   * - DR20
     - The loop benches break each loop between its halves, so with the
       bandgap and ctat_bias drawn as one cell each, the phase margins
       would still be taken on schematics.
     - High
     - bandgap and ctat_bias are each drawn as two leaf cells, and the
       loop and start-up benches instantiate the leaves.
     - ``bandgap_phase_margin``, ``ctat_phase_margin`` and
       ``bandgap_startup`` in signoff/denro.toml, now on the merged
       extracted halves.
   * - DR21
     - The clean-clone CI took 107 to 112 CPU minutes, and a slow 2-core
       host would need about 120 minutes before anything new is drawn.
     - High
     - The drift bench reads four settled cycles from 0.8 us of records
       cut from 2.4 us to 2.1 us, the drawn cells are simulated from
       merged netlists, and the new configurations hold one short bench
       each.
     - The README's CPU table: pinned to two cores side by side with
       commit c27eb1b, commit 708fd6a took 125.9 CPU minutes against
       124.2, 1.4% more and inside the 8.5% by which commit c27eb1b moved
       between two such runs; in a third pair commit f53d3bb took 102.4
       CPU minutes against 101.7, 0.7% more, so the item stays in
       signoff/pending (ci_cpu_time).
   * - DR22
     - Nothing tied the project's merged netlist to the current layout,
       and LVS was expected to pass a resistor string one segment short.
     - Medium
     - One target, ``make layout``, draws, extracts and merges, and CI's
       build and every layout fault's build call it. The sign-off's LVS
       did report a string one segment short (885 um against 944 um), so
       the planted fault that LVS cannot see is every R3 segment 0.85%
       short, inside LVS's 1%.
     - tests/test_merge_extracted.py, and the faults check of
       signoff/ctat_core.toml, where the short segments fail
       ``r3_units``.
   * - DR23
     - Once the bias leaves landed, the model's defaults were still the
       older tt fit, 1.6% slow, and no row read them.
     - Medium
     - Defaults fitted again from the model bench at tt.
     - Project row ``model_defaults`` (0.009% at tt).
