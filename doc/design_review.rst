Design review
=============

The plan of the bench was worked through on concrete cases before any design
work. The cases were run as small ngspice, OpenSTA and numpy probes on the kit's
netlists and tt models, and the plan was fixed wherever a case failed. The
tables below give each failing case, its severity, the fix and the test or run
that covers it. A finding whose part is not built yet stands on
``signoff/pending`` under the key of that part, and you can check the list
with ``python3 -m deltanoise.pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On ``victim_2agg`` at minimum met1 pitch, mutuals only from the victim
       to each aggressor give k of 0.66 to 0.86 on both sides. Each section's
       inductance matrix then has a negative eigenvalue and ngspice diverges.
     - High
     - Every pair of parallel sections gets a mutual, aggressor to aggressor
       included. A Cholesky check refuses a matrix that is not positive
       definite before the deck is written, and the ngspice warning fails the
       run.
     - Not built yet (wires)
   * - 2
     - The loosened reltol fault never reached watch, because watch reran the
       baseline's stored options and so simulated the same decks.
     - High
     - Watch takes its ngspice options from the current defaults plus
       ``--option``, reads them back from the deck text and compares them with
       the baseline.
     - Not built yet (baseline and watch)
   * - 3
     - For ``a21oi_1`` holding low at tt, ``Rd`` is 1.40 kOhm while the kit
       table's fall slope over ln 2 is 4.70 kOhm. A doubled ``Rd`` and the
       swapped edge both landed nearer the table than the right value.
     - High
     - ``Rd`` is compared with the resistance of the holding path from an
       ngspice operating point at the rail, each device taken as 1/gds plus
       its diffusion resistance, and only ``Rth`` with the table slope. Each
       window rejects twice and half, and the swapped edge except on
       ``nand3_2``, whose rise and fall ``Rth`` differ by 3% (listed).
     - Thevenin bench, ``tests/test_thevenin.py``
   * - 4
     - The stage delay median missed 10% on a clean build. ``a21oi_1`` B1 to Y
       with both pull-ups on is 441 ps in ngspice and 554.9 ps in the kit
       table, a load past ``max_capacitance`` is extrapolated silently, and the
       held aggressor was left out of the SPEF.
     - High
     - Side inputs take the slowest state, and the victim load must stay within
       ``max_capacitance`` at every corner. Every aggressor that does not
       switch is folded into the SPEF as its equivalent capacitance. The median
       is judged per edge, and a wider bound of at most 20% needs the measured
       table error of the driver's arc.
     - Not built yet (SPEF and stage delay)
   * - 5
     - The example network rings with k = 1, so the closed form's peak time and
       width are 50% to 60% off. A flipped M moved the ngspice peak time nearer
       the closed form and was not caught.
     - High
     - The example bench holds ngspice to an independent state-space solve
       within 1%, where a flipped M moves the peak by 21%. The closed form's
       example figures are stretch rows, and each reduction step is gated on
       its own circuit. A unit test checks M dI/dt noise in sign and size.
     - Example bench (rows ``example_peak``, ``example_peak_time`` and
       ``example_width``, and the fault ``mutual_sign``), steps bench,
       ``tests/test_network.py``
   * - 6
     - With a 200 um victim and 20 ps slews, the receiver input crosses 50%
       three times at 100 ps skew and once at 75 ps and 125 ps. Push-out then
       jumps by 50 ps to 70 ps, which no smooth fit can follow.
     - High
     - The aggressor edge is aligned with the victim's quiet 50% point at the
       coupling node. Delay is taken at the last crossing and the crossing
       count is stored. A sample with two regimes is fitted per regime.
     - Not built yet (sample, fit, noise bench)
   * - 7
     - The 720 transients of the first sample need 12 to 20 minutes on two
       cores against 8 budgeted, and the sign-off benches missed a cache keyed
       on deck text.
     - High
     - Eight sections (checked against 32), window and step sized per point,
       a cache keyed on content, and a budget rebuilt from measured costs.
     - Step times in the CI log
   * - 8
     - The OpenRCX tables count their metals from li1 and give one width per
       layer, so ``met1`` at 0.14 um was looked up on the wrong layer and
       refused.
     - Medium
     - An explicit layer map, the table's own width only, and interpolation in
       spacing. A test resolves every committed net file.
     - Not built yet (wires)
   * - 9
     - The kit ships CCS-noise tables at ss and ff only.
     - Low
     - Any comparison with the kit's noise tables runs at ss and ff.
     - No test needed

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wire resistance or capacitance off by a factor of 2 would pass every
       row, because the closed form, the surrogate and ngspice all read the
       same tables.
     - High
     - One drawn met1 pair's resistance, ground and coupling capacitance per
       micron is compared with a Magic extraction or the kit's technology
       data, within limits that reject half and double.
     - Not built yet (wires), listed
   * - 2
     - The cache returned old figures after the measurement code changed,
       because its key held only the deck and the files it includes.
     - High
     - The cache key includes a hash of the measurement code.
     - ``tests/test_spice.py``
   * - 3
     - The closed form and the surrogate were held to their limits at tt only,
       so a model that misses at ss or ff would pass.
     - Medium
     - The noise bench also checks the closed form on a few points at ss and
       ff. The fit tests unseen points at its own corner and refuses to save a
       model that misses.
     - Not built yet (noise bench, fit), listed

Review of the driver models and cache as built
----------------------------------------------

The driver models and the cache changed from the plan when they were built:
``Rth`` became the delay slope over ln 2 with ``tr`` fitted behind it, ``Rd``
gained the diffusion resistance in its second calculation, and the cache key
gained the package's source. These changes were worked through once more on
the extracted cells at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fitted source behind ``Rth`` puts the glitch peak on a lumped
       coupled load 11% to 14% above the cell's own at ss for ``inv_2`` and
       ``nand3_2``. Fitting ``Rth`` to the area or to the slew made it worse.
     - High
     - The thevenin bench now drives a coupled victim with each cell and with
       its fitted source and prints the peak error as a stretch row. The
       closed form must choose what the driver is fitted to by its peak
       error against transistor-level runs.
     - Stretch row ``thevenin_driver_peak``, listed
   * - 2
     - The fitted ``Rth`` and the table's slope went through the same
       function, so a factor of 2 there cancelled in the ratio. ``tr`` and
       ``Rd`` at 10%, 20% and 30% had no second calculation.
     - Medium
     - The table side is a chord in the table's own units. ``Rd`` at each
       share is compared with an operating point there, and the fitted
       source is simulated as a circuit against its own crossing times.
     - Thevenin bench, ``tests/test_thevenin.py``
   * - 3
     - A start-up file named by ``SPICE_SCRIPTS`` changed a result that was
       then cached under the key of a clean run.
     - Medium
     - ngspice runs without the caller's ``SPICE_`` variables, and the key
       holds its version text and installed start-up script.
     - ``tests/test_spice.py``
   * - 4
     - A killed ngspice was cached as a failed run for good.
     - Low
     - A run that ends with a non-zero status and no error line is not
       stored, and the status is part of every failure's reason.
     - ``tests/test_spice.py``
   * - 5
     - A change to a file included by an included file kept its old hash
       within one process.
     - Low
     - Each file's own hash is kept by its stamp, and the tree is composed
       anew every time.
     - ``tests/test_spice.py``
   * - 6
     - At ff the kit table's rise of ``a21oi_1`` and ``mux2_1`` is far faster
       than ngspice, so their rows are open and a halved ``Rth`` would pass.
       The ``nand3_2`` swapped edge passes at every corner.
     - Low
     - None in this part. The rows stand on the pending list with their
       measured ratios.
     - Listed
   * - 7
     - At ff the slowest side state of ``mux2_1`` rise is chosen by 0.1 ps at
       the probe point, and the other state is slower by up to 0.5 ps (0.33%)
       at 11 of 25 points.
     - Low
     - None. The difference is well inside every bound of the bench.
     - No test
   * - 8
     - The bench checked only the supply of a sign-off corner, so a tt corner
       named ss ran against the ss tables.
     - Low
     - The bench refuses a corner whose process, supply or temperature
       differs from the kit corner of that name.
     - ``tests/test_thevenin.py``

Review of the closed form as built
----------------------------------

The closed form, its derivation, the deck writer, the state-space solve and the
benches ``example`` and ``steps`` were worked through once more as built, on
lumped templates of sky130 met1 in ngspice. The cases below failed, and the
closed form was changed where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the edge at the coupling node reduced by its area alone, the closed
       form read the peak of whole met1 templates 10% to 12% low against
       ngspice, and no gated row compared a whole template.
     - High
     - Six whole templates are printed beside the steps without a bound,
       because the loss is the shape of step 4, which the driver fit takes up.
       A delayed exponential that matched the spread too was tried and not
       kept (review of the closed-form change, below).
     - Figures ``template_N_*``, not met (9% to 12% low)
   * - 2
     - A doubled victim load on the aggressor, or quiet lines left out of the
       victim function, passed every test, because the hand calculation had no
       aggressor resistance.
     - High
     - A second hand calculation with ``Rth``, ``R1a`` and a quiet line
       follows the whole assembly and its fixed point.
     - ``tests/test_fourpi.py``
   * - 3
     - Every gated quiet and victim case was symmetric, so swapping the sides
       of the coupling node passed, while it moved a 1500 um and 500 um victim
       by 21%.
     - High
     - Cases with either side the longer, for the quiet line, the victim
       function and the whole templates.
     - Rows ``steps_quiet`` and ``steps_victim_N``
   * - 4
     - The victim function cut after ``s²`` missed its own 5% on long resistive
       victims (ratios 1.3 to 2.0), and could place its poles where the network
       has none.
     - Medium
     - The function keeps the network's own slowest poles and two moments. The
       case with 1500 um upstream and 500 um downstream still misses (ratio
       2.02) and is listed.
     - Rows ``steps_victim_N``, ``tests/test_fourpi.py``, listed
   * - 5
     - The ramp cases of step 4 at 0.4, 1.6 and 6.4 times the edge were not
       built.
     - Medium
     - The bench prints them for both exponentials.
     - Figures ``ramp_*``
   * - 6
     - On inductive lines (met3, 100 ohm drivers, 5 ps edges) the closed form
       read 21% to 54% low without a word.
     - Medium
     - The prediction reports how far inductance moves the full victim
       function, and ``deltanoise predict`` prints a note past 2%.
     - ``tests/test_fourpi.py``
   * - 7
     - A branch with neither resistance nor inductance was written as a zero
       resistor, which ngspice replaces by 1e-12 ohm with only a warning.
     - Medium
     - The deck writer refuses such a branch and a zero resistor.
     - ``tests/test_network.py``
   * - 8
     - The example has equal inductances, so a coupling coefficient of
       ``M/L1`` would have passed.
     - Low
     - The M dI/dt test in ngspice uses unequal inductances.
     - ``tests/test_network.py``
   * - 9
     - The deck writer, the state-space solve and the measurements had no
       tests, and a piecewise source that starts late above zero was solved
       from zero.
     - Low
     - Tests were written, and a source is read at time zero as ngspice holds
       it.
     - ``tests/test_network.py``, ``tests/test_linear.py``,
       ``tests/test_measure.py``
   * - 10
     - The domain check refused a coupling window at the end of a line.
     - Low
     - Each line's coupling and receiver nodes must hold capacitance, and
       every other value must not be negative.
     - ``tests/test_fourpi.py``
   * - 11
     - ``deltanoise predict`` read ``1a`` as one second and dropped unknown
       letters.
     - Low
     - Only SPICE scale factors (``a`` included) and unit names are accepted.
     - ``tests/test_fourpi.py``

Review of the closed-form change
--------------------------------

The fixes of findings 1 and 4 above changed two steps of the plan: the
coupling-node exponential was delayed so that the spread of the edge matched as
well as its area, and the victim function kept the network's own slowest poles.
The change was worked through once more against the plan of the driver models,
on lumped sky130 templates in ngspice and the state-space solve.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Where the next victim pole belonged to a complex pair, one pole was kept
       and the noise jumped at its start. On a 2369 um and 307 um thick-metal
       victim behind 1670 ohm the search found no peak, and on a 2081 um and
       1473 um victim the peak jumped from +11.9% to -1.4% of the exact value
       as ``Rd`` crossed 150.5 ohm, where the pair turned real.
     - High
     - A real pole at the pair's modulus takes the pair's place, so two poles
       are always kept and the prediction is continuous where a pair turns
       real.
     - ``tests/test_fourpi.py``
   * - 2
     - The delayed exponential fell back to the area match where inductance
       left no real spread, and the prediction jumped there (from +98% to -25%
       on the document's example with a 52.27 nH upstream inductance). On 3 mm
       of top metal behind about 73 ohm the fixed point cycled between 45 ps
       and 2 ps and never settled.
     - Medium
     - The delayed exponential is not kept. Step 4 is the document's area match.
     - Figures ``template_N_*`` and ``ramp_*``
   * - 3
     - The delay does not change the peak, so the driver fit gains nothing on
       its check victims (21.8% worst for ``inv_2`` at tt with either rule),
       and on 120 random on-chip templates with fast victims behind slow
       sources the delayed rule read -21.8% to +31.3% against -23.0% to +5.3%
       for the area match.
     - Medium
     - As for finding 2. The whole templates are printed without a bound,
       because step 4 reshapes the edge, and the driver fit takes up the shape.
     - Figures ``template_N_*``
   * - 4
     - Taking the first extremum instead of the largest passed every unit test.
     - Low
     - A unit test with two unequal extrema in both orders.
     - ``tests/test_fourpi.py``
   * - 5
     - A fall-back branch that no passive template reaches, and a placeholder
       for the run behind the method's figures.
     - Low
     - The branch went with the delayed exponential, and the run is named.
     - ``doc/method.rst``
