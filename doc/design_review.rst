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
     - ``tests/test_sample.py`` (a net with the aggressor-to-aggressor mutual
       left out is refused; three wires at minimum pitch run and settle with
       the cells), ``tests/test_wires.py``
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
     - ``tests/test_netfile.py`` (the load rule at every kit corner and the RC
       corner that loads most, 1% over and just under the limit); SPEF and
       stage delay not built yet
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
     - ``tests/test_sample.py`` (three crossings on a known waveform, the
       alignment with either edge first); every point of the CI sample of
       ``victim_2agg`` has one crossing (``doc/results.rst``); fit and noise
       bench not built yet
   * - 7
     - The 720 transients of the first sample need 12 to 20 minutes on two
       cores against 8 budgeted, and the sign-off benches missed a cache keyed
       on deck text.
     - High
     - Eight sections (checked against 32), window and step sized per point,
       a cache keyed on content, and a budget rebuilt from measured costs.
     - ``tests/test_sample.py`` (8 against 32 sections within 0.5%), the
       measured sampling cost in ``doc/results.rst``, step times in the CI
       log
   * - 8
     - The OpenRCX tables count their metals from li1 and give one width per
       layer, so ``met1`` at 0.14 um was looked up on the wrong layer and
       refused.
     - Medium
     - An explicit layer map, the table's own width only, and interpolation in
       spacing. A test resolves every committed net file.
     - ``tests/test_wires.py`` (off the grid, the last interval, just outside
       the table, every net file of ``tests/cases``)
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
     - Bench ``wires`` (rows ``wires_resistance``, ``wires_ground`` and
       ``wires_coupling``), ``tests/test_wire_bench.py``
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
     - The closed-form row ``noise_closed_form_corners`` of bench ``noise``
       (five points of ``victim_2agg`` at ss and at ff). The fit is not built
       yet and stays listed (``unbuilt:fit_corners``)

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

Findings of the review of the driver-model change
-------------------------------------------------

The plan's section on driver models was rewritten after the first models
missed their own cells' glitch peaks, and the change was worked through by hand
arithmetic. The numbers follow the plan's own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Step 4 of the closed form keeps only the area above the coupling-node
       waveform. A 100 ps ramp and its area-matched exponential give peaks on
       a one-pole victim that differ by +9%, -20% and -17% at victim time
       constants of 20 ps, 80 ps and 320 ps, so a source that matches its cell
       exactly still fails the closed form.
     - High
     - The fit target is the closed form's own peak on coupled check victims
       from 5 ps to 1 ns. Where one source per slew and load cannot hold 5%,
       the victim time constant is a third axis of the table. The steps bench
       runs ramp-driven cases at 0.4, 1.6 and 6.4 times ``tx``.
     - Rows ``thevenin_aggressor_CELL_EDGE`` of the thevenin bench, the ramp
       figures of the steps bench
   * - 11
     - For ``a21oi_1`` holding low with 50 fF of coupling, a 100 ps ramp and
       about 5 fF on the victim, the first estimate of the peak (0.92 V) lies
       past a curve that ended at half the supply, and plain substitution
       still moves by 0.2% at iteration 10.
     - High
     - Each held rail's curve runs from rail to rail in 1 mV steps. The
       holding resistance is found by Brent's method on a bracket that starts
       at ``Rd``, with at most 50 evaluations, and stopping on the count is an
       error. Windows of the transistor-level runs are sized from ``Rd``.
     - Rows ``thevenin_holding_CELL_RAIL``, ``tests/test_thevenin_units.py``
   * - 12
     - The load grid started at the lightest net load, so a strong driver
       behind a resistive wire was looked up outside it, and a new net would
       have refitted every source.
     - Medium
     - A fixed grid of slews (20 ps to 400 ps), loads (1 fF to 0.9 of the
       least ``max_capacitance`` of the three kit corners) and victim time
       constants (5 ps to 1 ns). A lookup outside it is refused with the cell,
       the edge and the value. The hash of each set's file is stored in the
       file.
     - ``tests/test_thevenin_units.py``, ``tests/test_tables.py``. Every
       surrogate manifest holds the driver set's hash (``set_hash``) among its
       settings, and the noise bench refuses a surrogate whose hash differs
       from that of the net's driver models under sign-off's header
       (``tests/test_surrogate.py``). The
       hash in baselines is not built yet (watch)
   * - 13
     - ``--models ss`` keeps 1.80 V and 25 C, but only the ss set at 1.60 V
       and -40 C existed, and no kit Liberty exists for that set.
     - Medium
     - Driver models are keyed by process, supply and temperature
       (``ss_1v80_25C``) and fitted when a command needs a missing set. Such a
       set reports its table check as not run.
     - ``tests/test_thevenin_units.py`` (set names and the not-run status).
       ``deltanoise fit --models`` trains on the set of that name, stores the
       models under ``build/models/NET/SET/`` and refuses points or a manifest
       of another set (``tests/test_surrogate.py``). The use of that set by
       ``watch --models`` is not built yet (watch)
   * - 14
     - The CI budget priced every sampling row at 1.5 s per transient and
       nothing for the model loads, while the step rule gives 2 s to 3.4 s,
       and the driver-model row had no transient count.
     - Medium
     - Closed-form points run the two glitch runs only, and the driver-model
       row gives its count. The sampling issue replaces the sampling rows with
       measured costs.
     - The driver-model and sampling costs in ``doc/results.rst``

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

Review of the driver models as built
------------------------------------

The driver models were built to the plan with these departures: ``Rth`` is
lowered at a grid point where the closed form needs a faster coupling node
than the delay slope allows, the victim is held by the resistance of equal
charge along the glitch's rise with the cell's output capacitance added
instead of by the chord at the peak, every deck carries ``chgtol=1e-18``, a
victim's glitch on the second edge of a pulse is taken after subtracting the
tail of the first, and decks were folded to save model loads. One reviewer with
the plan, the code and the first runs at tt, ss and ff worked the change
through with small numpy and ngspice probes on this machine.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The driver models took about 800 CPU seconds a corner, about 20
       minutes on two cores for three corners against 9 budgeted. Most of the
       fit's time was a full closed-form evaluation of every fitted source, at
       28 ms each.
     - High
     - The fit confirms each source with the closed form's own ``tx`` and the
       exact one-pole victim function, and the full closed form runs at the
       check points. The check points share one deck with the grid, and the
       free copies of the held cells have a deck of their own, so that the DC
       sweeps solve only the forced cells. The cost that remains is in
       ``doc/results.rst``. On two cores the three sets now run within the
       528 s of the sign-off group that holds them.
     - Step times in the CI log, ``doc/results.rst``
   * - 2
     - The table check took the slope of the fitted sources' delays, whose
       offsets are fitted to the cell's delays, so it read the cell's own slope
       and a doubled ``Rth`` inside the fit passed it.
     - High
     - The table check holds the delay slope behind ``Rth`` itself to the kit's
       chord, and a second check holds the interpolated source's 50% time to
       the cell's at the centre of the grid, within 5% or 2 ps.
     - ``tests/test_thevenin.py``, rows ``thevenin_slope_CELL_EDGE`` and
       ``thevenin_delay``
   * - 3
     - Four of the five slew and load check points are grid points, and the 5 ps
       and 1 ns victims are grid time constants, so 8 of the 25 cases of an
       edge repeat the fit. Interpolation in load is checked only at the
       geometric centre, which is the worst case of ``buf_8`` at every corner
       (-3.4% to -3.9%).
     - Medium
     - None in this part. The check points are those of the plan, and the
       method says which of them lie off the grid.
     - ``doc/method.rst``
   * - 4
     - The load axis is the ground load beside 20 fF of coupling, and ``Rth``
       is lowered at some points. A net looked up at its ground load with a
       larger coupling would get a short ``tx``. An aggressor with less than
       21 fF in all lies below the grid.
     - Medium
     - A net is looked up at the aggressor's own ground capacitance, without
       its coupling, as the method states under Aggressor tables.
     - Not built yet (noise)
   * - 5
     - A victim held by ``buf_8`` at tt has ``Rd`` of 175 ohm, so with 20 fF its
       time constant is 3.5 ps, below the grid, and a victim held by
       ``a21oi_1`` high at ff near its ``max_capacitance`` reaches 1 ns.
     - Medium
     - None in this part. A net outside the grid is refused with the value,
       and the closed form on nets must state its handling.
     - Not built yet (noise)
   * - 6
     - The holding rule was chosen and judged on the same 24 runs.
     - Medium
     - A case that took no part in the choice (a 300 ps ramp through 10 fF
       into 30 fF) is run beside them and printed without a bound.
     - Figures ``held_out_peak_error_pct_CELL_RAIL``
   * - 7
     - ``chgtol=1e-18`` raised the time points of the probe deck by 29% at the
       same largest step, and the sampling budget was priced without it. The
       subtraction of the previous glitch's tail counts the aggressor's own
       small recovery with the new edge.
     - Low
     - The sampling issue measures its cost with the option. The method says
       what the subtraction counts.
     - Sampling cost in ``doc/results.rst``, measured with the option,
       ``doc/method.rst``

Review of the sampler as built
------------------------------

The wire tables, the net files and the sampler were built to the plan with
these additions: every wire starts level with the victim's driver and couples
over its window only, quiet aggressors hold the output that an input at 0 gives,
the load rule takes the RC corner that loads the victim most, and each quiet
line's ``Ceq / Cc`` is written beside the sampled figures. One reviewer with the
specification, the plan's sections on settings, net files, decks, cache and
sign-off, and the user guide's sections on net files, wires and sampling worked
cases through them with ngspice probes on the extracted cells at tt, ss and ff.
The driver models at ss were taken as those at tt scaled by a measured factor
for ``a21oi_1``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``quiet_shielded`` at 1300 um in eight sections puts its 260 um
       window across 1.6 victim sections and lumps 31% of the coupling on the
       driver node. The glitch peaks read 4.4% and 2.7% above 32 sections.
     - Medium
     - A coupled window must hold four sections of the victim and of its
       aggressor, and ``quiet_shielded`` takes 20 sections. Its glitch peaks at
       20 sections are within 0.04% of 80.
     - ``tests/test_netfile.py`` (a window of 3.92 sections is refused),
       ``tests/test_sample.py`` (``quiet_shielded`` against four times its
       sections within 0.5%)
   * - 2
     - The windows of ``quiet_shielded`` are about twelve times longer than
       its glitch needs, because the slowest mode of its network (1.5 ns to
       2.0 ns) is the quiet line floating behind ``a21oi_1``. Its 40 glitch
       runs of the closed-form row would take about 175 core seconds against
       the one minute on two cores budgeted.
     - Low
     - Each window is sized from the victim and the active aggressor, each
       alone with its coupling put to ground. The windows of
       ``quiet_shielded`` became 8.5 times shorter, and its glitches are back
       within 0.41% of their peak at the end.
     - ``tests/test_sample.py`` (two points of ``quiet_shielded`` at tt back
       within 10% of their peak; a quiet line leaves the settle time alone);
       bench ``noise``
   * - 3
     - The cache key holds the source of every module of the package, so a
       fault patched into the 4-pi reduction misses every transistor-level
       entry. The quiet-Cc fault alone would run about 240 transients (3.3
       minutes on two cores) against 6 minutes budgeted for five faults.
     - Low
     - The key holds the measuring module and the package modules that it
       imports (finding 20), and the fault ``quiet_cc`` is planted in the net
       reduction, which no measuring module imports, so its copy reruns no
       transistor-level deck.
     - The faults group of ``.ci/run`` (``doc/results.rst``)
   * - 4
     - Section inductances summed without the mutuals between sections of one
       wire: a 130 um wire had 121.7 pH in eight sections and 86.2 pH in 32,
       against 175.6 pH as one bar.
     - Low
     - Each section takes its share of the whole wire's partial inductance,
       and each section pair its share of the mutual over the shared length.
     - ``tests/test_sample.py`` (sections sum to the whole wire at 8 and 32)
   * - 5
     - The aggressor's delay to its coupling node is taken with the victim
       held, and the moving victim slows it in the switching run. At ss, RC
       corner max, 130 um and 0.14 um, the aggressor's 50% point lands 3.7 ps
       and 10.5 ps late, still with one crossing.
     - Low
     - The user guide states that the alignment uses the timing of the runs
       with the victim held.
     - README (Sampling); one crossing at every point of the CI sample

The reviewer found the window rule, the step rule and the alignment sound in
every case run. The delay run of ``a21oi_1`` rising at ss and RC corner max
reached its rail after five of its six settle times, so that window's margin is
about one settle time.


Findings on repeatable runs
---------------------------

A review of the landed code at commit 436725b ran the same inputs twice and
priced the fault copies against the plan's budget. The plan was changed for
each finding below (sections on repeatability, driver models and cache), and
the numbers are those of the plan's own review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Two extractions of ``inv_2`` hold the same 15 capacitors in another
       order, and two cold tt driver sets fitted from two extractions differ
       by up to 2.9% in their tables (hashes 2a6c9613 and b08d26a0). A
       baseline would drift with nothing changed.
     - High
     - The extraction writes devices, then capacitors with their nodes
       sorted, each group sorted by its text and numbered in that order.
     - ``tests/test_extract.py`` (one cell extracted twice in two folders,
       compared byte for byte; shuffled lines give one text); two cold
       ``deltanoise thevenin --corner tt`` runs in separate clones
       (``doc/results.rst``)
   * - 18
     - ``make test`` fits the tt set for the sample, and sign-off fits it
       again from its own header text, about 215 s on two cores outside the
       budget. A warm 120-point sample is only about 14 times faster than a
       cold one.
     - Medium
     - Sets are keyed on the resolved header and stored in parts per cell,
       so sign-off's bench reads what the sample stored, and the sample asks
       for the holding part only. Each kit Liberty is parsed once and kept
       under ``build/liberty/`` by its hash. Source parses, include trees,
       library sections and resolved headers are kept by the stamps of the
       files that they read, and the cache is read before the pool starts.
     - ``tests/test_sets.py`` (the bench's and sign-off's headers give one
       part key); ``.ci/run``'s step times (``doc/results.rst``); the cold
       and warm sample benchmark (``make benchmark``, ``doc/results.rst``)
   * - 19
     - A fresh draw at review (seed 20261221) left ``ebufn_2`` holding high at
       tt 5.22% low at 10 fF of coupling and a 30 ps ramp; the bench's own
       cases read it 3.6% low at tt and 5.7% low at ss.
     - Medium
     - The holding check gains the 30 ps ramp through 10 fF into 5 fF. The
       output capacitance is taken over a 30 ps swing from the rail to half the
       supply in place of a 10 mV step at the rail, because the output stage
       saturates and cuts its inner nodes off as the glitch grows. Every cell,
       rail and corner then meets 5% on every case (worst -4.3%, ``inv_2``
       holding low at ff), and the pending row of ``ebufn_2`` holding high at
       ss is gone.
     - The holding rows of bench ``thevenin``; ``tests/test_thevenin_units.py``
       (the swing by hand at both rails, the swing just short of half the
       supply, garbled swings); ``tests/test_thevenin.py`` (5 fF beside a bent
       curve read back from ngspice at both rails)
   * - 20
     - Every fault copy refit the whole tt set, because the set was keyed on
       the package source, the options and every netlist: five entries at
       215 s to 266 s each against a faults budget of 5 minutes.
     - High
     - A set has a holding part and an edge part for each cell, each keyed on
       its own cell's subcircuit and on the modules that fit it. A deck's
       cache key holds the measuring module and the package modules that it
       imports, not the whole package.
     - ``tests/test_sets.py`` (a changed netlist refits its own cell only; a
       changed reduction leaves the keys of the sample's and the aggressor
       decks' measurement; a changed measuring helper misses),
       ``tests/test_spice.py``; faults group time in ``.ci/run``
   * - 21
     - Hashing every file of the model library's include tree, 39 files over
       all 19 sections, would give tt and ss one key once the header's text
       is dropped, and sign-off's tt header, which lists the section's files
       in its own text, would not match the bench's one ``.lib`` line.
     - High
     - The header is resolved as ngspice reads it: the selected section's
       statements and the files that it includes, in order, with the
       temperature and options kept apart.
     - ``tests/test_sets.py`` (tt against ``ss_1v80_25C``, the bench's
       against sign-off's tt header, a section read in and the others
       skipped, garbled headers refused)
   * - 22
     - An include hashed once for the life of a process returns the old digest
       after the file is rewritten, so a long-lived worker would return old
       figures after a re-extraction.
     - Medium
     - Each included file is hashed again whenever its size or modification
       time changes, in the deck cache and in the header resolver alike.
     - ``tests/test_spice.py`` (a rewritten nested include misses),
       ``tests/test_sets.py`` (a changed model file changes the key)

Findings on the closed form on the nets
---------------------------------------

A probe of the landed code at commit 436725b ran the closed form on every
sampled point of the nets. The plan was changed for each finding below (section
"On the nets"), and the numbers are those of the plan's own review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - ``quiet_shielded`` at tt, 20 points: with the quiet line's equivalent
       capacitance at the coupling node, the peak read +21.0% high on rising
       glitches and +9.6% on falling ones, nearly all from the template.
     - High
     - The victim is a chain of its own sections, each quiet line's
       ``Ceq / Cc`` times the coupling at each node is added to that node, and
       the victim function takes its poles and moments from the chain. On the
       20 points the worst peak error is now +4.9%.
     - Row ``noise_closed_form_quiet_shielded`` of bench ``noise``; the fault
       ``quiet_cc``
   * - 16
     - ``victim_2agg`` at tt, 120 points: the kit Liberty's pin capacitance of
       the receivers accounted for -2.9 to -4.3 points of a -5% bias of the
       falling glitches.
     - Medium
     - Each receiver is loaded with its input capacitance at the held rail
       from an AC run on the extracted cell, and a 10 mV step measures it a
       second time.
     - Row ``noise_closed_form_unseen``; ``tests/test_receivers.py`` (AC
       against the step at both rails of ``inv_2`` and ``nand3_2``, a factor
       of 2 and a swapped rail rejected)
   * - 23
     - Both CI nets run the quiet line along the whole victim, so a spread
       written in reverse would pass every row.
     - Medium
     - The sectioned victim function is held to a state-space solve of the
       same sections with a quiet line over the first and over the last 30% of
       a 1200 um victim, and the closed form runs against ngspice on one point
       of the second.
     - ``tests/test_closed_form.py`` (both nets, two holders, and the reversed
       spread seen to miss); row ``noise_closed_form_quiet_receiver_end``

Review of repeatable runs as built
----------------------------------

The canonical extraction, the sets keyed on the resolved header in two parts a
cell, the cache keys on the measuring modules, the sample folders and the
install were built to the plan. One reviewer with the specification and the
plan's sections on cache and job control, repeatability, driver models and
sign-off worked cases through them in a clone of the project, with ngspice and
Magic runs at tt and ff. Case 10 was found while the pending row of
``ebufn_2`` holding high at ss was checked after the change.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Editing ``holding.sp`` or ``aggressor.sp`` left every part key equal,
       and ``deltanoise thevenin`` read all twelve stored parts, because the
       key hashed the modules' Python source only.
     - High
     - A module's digest also holds the deck templates that it fills.
     - ``tests/test_spice.py`` (a changed ``holding.sp`` changes the holding
       module's digest and not the aggressor module's)
   * - 2
     - The benches ``example`` and ``steps`` run as ``python3 -m``, so their
       measuring functions belong to ``__main__``, whose imports did not
       resolve. A doubled peak in ``measure.glitch`` came back from the cache
       unchanged.
     - High
     - A module is named by its file where the file lies in the package.
     - ``tests/test_sets.py`` (a measuring function of ``__main__`` keys as
       its own module)
   * - 3
     - A net file of the same ``name`` with ``offset_ps: 40`` wrote its sample
       over the other's without refusal, and push-out moved by 13 ps.
     - Medium
     - ``points.csv`` holds the net file's hash and the ngspice version, and
       both are compared before a sample is written over another.
     - ``tests/test_sample.py`` (another net file of the same name is
       refused)
   * - 4
     - A comment added to ``fourpi/reduce.py`` refit every edge part and
       changed the tt set's hash with every figure equal, which a baseline
       would take for a changed setting.
     - Low
     - Source is hashed as its syntax without comments, docstrings or layout.
       A set's hash leaves out its part keys, and an edge part is keyed on
       the side states that it runs rather than on the whole holding part.
     - ``tests/test_spice.py`` (a comment and a docstring leave the digest),
       ``tests/test_sets.py`` (set hash without part keys, edge key on the side
       states)
   * - 5
     - The cell's key held its own subcircuit only, so a subcircuit that it
       calls could change unseen.
     - Low
     - The key holds the subcircuits that the cell calls, directly or through
       another, and the netlist's top-level statements.
     - ``tests/test_sets.py`` (a called subcircuit changes the key, another
       does not)
   * - 6
     - The seed option was left out of the key even with a mismatch switch on.
     - Low
     - The seed is left out only while every ``mc_*switch`` parameter is 0.
     - ``tests/test_sets.py``
   * - 7
     - ``.temp 30 $ room`` runs in ngspice but the resolver refused it. The
       resolver also reads a nested relative include from the including
       file's folder, while ngspice looks in its working folder first.
     - Low
     - Inline ``$`` comments are dropped. The search order is left as it is,
       because every deck runs in a fresh worker folder that holds only the
       deck and its start-up file.
     - ``tests/test_sets.py`` (inline comment)
   * - 8
     - Deck cache keys hash the header's text with its includes, so the same
       held deck keys differently with the bench's header and with sign-off's.
     - Low
     - None in this part. The thevenin bench reads the stored parts and runs
       no deck when they match. The benches that share decks with sign-off
       (noise, stage delay) must key them on the resolved header.
     - Not built yet (noise, stage delay)
   * - 9
     - Finding 17 above cited two cold runs that ``doc/results.rst`` did not
       hold.
     - Low
     - The runs are recorded there.
     - ``doc/results.rst`` (Repeatability)
   * - 10
     - The output capacitance from an AC run at 1 GHz moved with the order of
       the extracted netlist's elements: ``ebufn_2`` holding high at ss read
       5.16 fF in Magic's order and 4.64 fF in the fixed one, with equal
       operating points, and its holding row moved from -5.7% to -4.1%.
       Over every cell, rail and corner the AC figure read 0% to 25% below
       the charge of a 10 mV step, which read the same in both orders.
     - High
     - The output capacitance is the charge of a 10 mV step away from the
       rail less the holder's own current, and a step that has not settled
       fails. ``ebufn_2`` holding high at ss then reads -6.4% and stays on
       the pending list.
     - ``tests/test_thevenin_units.py`` (step by hand, the settle limit just
       inside and just past, garbled steps), ``tests/test_thevenin.py`` (5 fF
       and 6 kohm read back from ngspice at both rails)

The unit tests took 291 s in ``.ci/run`` on two cores at commit 909eebf,
against the architecture's 2 minutes, so that step was more than half over its
budget. Four cases took 250 s of it: the fit of ``inv_2`` and ``nand3_2`` on a
small grid behind the tests of the thevenin windows, and the points of
``victim_2agg`` at 8 and 32 sections and of ``quiet_shielded`` at 20 and 80
sections. Every test that simulates extracted cells (it takes the fixture
``models`` or ``cells``) now runs in a step of its own after the unit tests, and
each pair of section counts runs as two decks side by side on two workers.
Every case is kept. The unit tests then took 45 s on two cores and the cell
tests 178 s (``pytest -m "not cells"`` and ``pytest -m cells`` under
``taskset -c 0,1`` at commit afe6129). The cell tests are a step that the
architecture's budget does not price.

Two commands run at once in one project shared the worker folders
``build/work/0`` and ``build/work/1`` while this review was checked, and a
measurement that found its waveform file gone was stored in the cache as a
failed deck. Each worker's folder is now named by the process that started the
pool (``tests/test_spice.py``).

Review of warm runs as built
----------------------------

The Liberty store, the kept resolutions, the cache read before the pool, the
split of the cell tests, the step times and the output capacitance over a swing
were reviewed at commit afe6129 by one fresh reviewer with the specification and
the plan's sections on cache and job control, repeatability, driver models and
sign-off. The reviewer ran edits of a copied kit Liberty and of a small model
library in new processes, the holding deck of ``ebufn_2`` and ``a21oi_1`` at tt
with and without the swing, ``.ci/times.py`` on a stored sign-off run and a
20-point benchmark, and read the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every kit file here carries a modification time of 1 s. A value edited
       in a copy of the tt Liberty, with its size and time kept, was still
       read from ``build/liberty`` by a new process, and a model file edited
       the same way left the kept header, section and deck keys unchanged.
     - Medium
     - A kept resolution holds the content hash of every file that it read
       and is checked against it in a new process (0.035 s for the 119
       files of the tt section). Each command hashes the kit Liberty files
       that it reads. Within one process the stamps still serve.
     - ``tests/test_spice.py`` and ``tests/test_kit.py`` (an edit that keeps
       size and time, seen by a new process)
   * - 2
     - Switching a symlinked model folder to another version left the kept
       header key of the old one.
     - Medium
     - Each file is recorded as its include wrote it with its target, and a
       new process resolves the include again.
     - ``tests/test_spice.py`` (a moved link)
   * - 3
     - The resolver's digest held the source of its functions but not the
       values of ``SEED_OPTIONS`` and ``SWITCH``.
     - Low
     - The values are hashed with the source.
     - ``tests/test_spice.py`` (a changed seed rule misses the kept header)
   * - 4
     - ``.ci/times.py`` joined two runs without a fault into one span of
       12.4 s that held fault work between them, and the rows add up to more
       than the group.
     - Medium
     - Each run without a fault is timed apart, and the table says that the
       spans overlap.
     - ``tests/test_ci_times.py`` (two runs without a fault beside the
       entries)
   * - 5
     - The held-out case at 300 ps moved by only 0.1 to 1.6 points between
       the capacitance at the rail and over the swing, so it said little
       about the choice. ``ebufn_2`` holding low read 3.77 fF at 30 ps and
       4.62 fF at 300 ps. On cases that the choice never saw (20 fF and 5 fF
       at 150 ps, 10 fF and 5 fF at 300 ps, tt), the swing stayed within
       -2.7% to +1.1%.
     - Low
     - A held-out case of 20 fF into 5 fF at 150 ps is printed at every
       corner (worst -3.4%, ``buf_8`` holding low at ff), and the method
       describes the figure as an effective capacitance that depends on the
       ramp. The reviewer's suggestion to hold a quiet line's driver by the
       capacitance at the rail is left to the closed form on the nets, which
       reads it.
     - The held-out rows of bench ``thevenin``
   * - 6
     - Row 18 named a benchmark that ``doc/results.rst`` did not hold yet,
       the README gave Liberty times recorded nowhere, and a row reason in
       ``signoff/deltanoise.toml`` still said that ``ebufn_2`` holding high
       at ss stood on the pending list.
     - Low
     - ``doc/results.rst`` gives the benchmark runs, and the split row of
       ``ebufn_2`` holding high is one row again.
     - This document and ``doc/results.rst``
   * - 7
     - A stored cell read back at the wrong offset would be taken as the cell
       asked for, and the parser's digest left out ``_as_group`` and
       ``Group``.
     - Low
     - A read-back cell must carry the asked name, and the digest holds the
       reader and the group too.
     - ``tests/test_kit.py`` (two cells' offsets swapped)

The reviewer found sound that the ngspice ``alter`` of the forcing source's
ramp starts the second transient from a fresh operating point at the rail, that
the later DC sweeps and operating points are the same with and without the
swing, that the test split keeps all 871 cases, and that the tt and ss sections
still key apart.

Review of the closed form on the nets as built
----------------------------------------------

The closed form on the nets, the receivers' capacitance, the windows from the
switching wires, the glitch-only samples and the bench ``noise`` were reviewed
at commit 10b153b by one fresh reviewer with the specification and the plan's
sections on driver models, the closed form and its nets, and sign-off. The
reviewer ran the closed form on copies of the stored samples and sets, at RC
corner min and on nets of its own with the aggressor near the victim's
receiver, ran three points of ``quiet_shielded`` in ngspice, and read the
modules, tests and rows of the change. The reviewer did not read the report's
tests, the wire and network modules or the documents, and did not time a CI
run. Rows 7 to 9 were found while the change was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The admittance beyond the aggressor's coupling node kept the wire's
       inductance, and its pi then held a negative capacitance. On
       ``quiet_shielded`` at 1300 um and RC corner min every point was refused
       (an equivalent capacitance of 6e125 fF), and at ``nom`` the pi held
       -48.6 fF beside +62.3 fF and gave the right total by chance.
     - High
     - The admittance is taken without inductance, as the template's own
       downstream reduction takes it, and a pi with a negative element is
       refused.
     - ``tests/test_closed_form.py`` (``quiet_shielded`` at RC corner min; a
       plain wire against the template's reduction; a pi that is not an RC
       network refused)
   * - 2
     - With the aggressor near the victim's receiver, the two-pole function at
       the driver started the rise 1.2 mV to 2.6 mV below zero, and the
       holding search refused every point.
     - Medium
     - The rise at the driver is solved in state space on the victim's own
       held sections.
     - ``tests/test_closed_form.py`` (``aggressor_receiver_end`` at three
       lengths; the rise against the linear solver within 0.1%)
   * - 3
     - The receiver test read ``build/extracted``, which the cell tests run
       before.
     - Medium
     - The test extracts its two cells itself (commit 69121a7).
     - ``.ci/run``
   * - 4
     - A quiet line was entered at its node beside the aggressor's coupling
       point, which on ``quiet_receiver_end`` lies 12 nodes from its coupling
       to the victim.
     - Low
     - A quiet line is entered at the centre of its coupling to the victim.
       The peak errors moved from -0.3% and 0.0% to +1.3% and +2.1% on
       ``quiet_receiver_end``, and to +4.9% at worst on ``quiet_shielded``.
       The quiet driver keeps its capacitance at the rail (the 10 mV step),
       because it stays within millivolts of its rail, while the victim's
       driver takes it over its swing.
     - ``tests/test_closed_form.py`` (the entry node of both partial nets)
   * - 5
     - A spread shifted by one section passed every test.
     - Low
     - The capacitance added at each victim node is held to the ratio times
       the layout's own coupling at that node.
     - ``tests/test_closed_form.py``
   * - 6
     - The receivers' second measurement was checked at tt only, in a test.
     - Low
     - Every pin whose two measurements differ by more than 1% is refused, at
       every corner.
     - ``tests/test_receivers.py`` (agreement just inside and past the window)
   * - 7
     - A deck with a relative include was keyed on the file's content read
       from the project's folder, while ngspice looked for it in the worker's
       folder, so its failure was kept under the content's key and returned
       after the path was mended.
     - Medium
     - ``spice.run_many`` refuses a relative include before it keys a deck.
     - ``tests/test_spice.py``
   * - 8
     - Fitting the three driver sets before sign-off took 1234 s on two cores
       one after another (``.ci/run`` at 69121a7), twice the 9 minutes that
       the budget gives them. One set alone takes 337 s on two idle cores
       (ss, ``deltanoise thevenin --corner ss --jobs 2`` at f95d1fd) and keeps
       them 79% busy.
     - Medium
     - The three sets side by side took 1100 s and 1187 s (``.ci/run`` at
       f95d1fd and ec7712b), because their holding decks ran four times slower
       three at a time, so ``make test`` fits them one after another. The
       step stays over its budget and is priced in ``doc/results.rst``.
     - ``.ci/run``'s step times (``doc/results.rst``)
   * - 9
     - The fault ``quiet_cc`` took 206 s in its copy of the project
       (``.ci/run`` at 69121a7) against 10 s for ``mutual_sign``. Sign-off's
       netlist wrapper names the copied netlists by their paths, and an
       included file's digest held the paths of its own includes, so every
       deck that included sign-off's netlist missed the cache in the copy.
     - Medium
     - An included file is digested with the paths of its own includes left
       out, and the digests of their content follow in their place.
     - ``tests/test_spice.py`` (wrappers of equal files in two copies key
       alike); the faults group of ``.ci/run`` (``doc/results.rst``)

The reviewer found sound the fault ``quiet_cc`` (the clean run +2.8% to +4.2%,
the fault -20.7% to -30.7% on the 20 points of ``quiet_shielded``), that no
measuring module imports the net reduction, the windows of ``quiet_shielded``
(back within 0.22% to 0.40% of their peak at three ss points), the edges, rails
and slews of the lookups, the sign of the AC current, the victim function's
moments, the area formula, and two runs of the closed form on one sample giving
the same bytes.

Review at the fourth turn
-------------------------

The landed code at commit e6bfa9a was measured on fresh points of every net
file, a fresh draw of the driver models, the model load times of ngspice and a
trial as a new user would make it, and one reviewer with the specification and
the changed plan worked cases through the change. The rows below keep the
numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - ``aggressor_receiver_end`` (a ``buf_8`` victim whose aggressor couples
       over its far 40%, with a branch near the aggressor's end) read -15.3%
       at tt and -15.5% at ff in peak on ten fresh points each, with one
       point refused at each corner and one failed window at ss. The bench
       held only ``victim_2agg``, ``quiet_shielded`` and one point of
       ``quiet_receiver_end``.
     - High
     - A split that replaces one part at a time with its exact counterpart
       put 9.4 to 14.3 points of the error on the edge at the aggressor's
       coupling node, which the area-matched exponential gave the slope of
       a much slower edge. That edge is now a delayed exponential with the
       mean and variance of the source's exponential spread by the
       aggressor's sections. A rise that starts in round-off below the rail
       is read as starting on it, and the glitch runs size the switching
       aggressor's window from its resistance over the swing. Every net file
       with an active aggressor now reads within 10% at tt, ss and ff.
     - The noise bench's rows of every net file at tt, ss and ff;
       ``tests/test_thevenin_units.py`` (a rise in round-off below the
       rail); ``tests/test_sample.py`` (the window of the failing ss point)
   * - 25
     - Loading the ``tt`` section of the kit's combined library took 6.5 s of
       one core, and a tt driver set runs about 41 decks in about 360
       core-seconds, so model loading was about three quarters of the set.
     - High
     - Every deck that ``spice.run`` and ``spice.run_many`` simulate loads a
       pruned copy of its section, written once under ``build/cache/models``,
       which holds every parameter and option statement and only the
       subcircuits and model cards that the deck calls.
     - ``tests/test_pruning.py`` (toy libraries, the kit's sections, missing
       devices, truncated files, records); ``tests/test_pruned_decks.py``
       (one deck of each kind at tt, ss and ff with both libraries)
   * - 26
     - ``buf_8`` holding low at ff moved 1.1% to 3.0% when the free copies'
       step went from 0.5 ps to 0.1 ps, and the averaged-slope ratio sat at
       0.981 against its window edge of 0.98 with the aggressor deck's 20 ps
       largest step.
     - Medium
     - Each deck kind takes the step at which a run at a quarter of it moves
       no figure by more than 0.2% (probes 5 ps, fitted sources half their
       old step). The held copies' move was the glitch measurement's, whose
       parabola through the sample at a ramp's end read up to 1.4% above
       every sample. The peak is now taken at its sample where ngspice cuts
       its step, and the copies meet the limit at 2 ps. The aggressor decks
       meet it only at 2.5 ps, 3.5 times the cost of the edge parts, so they
       keep 20 ps and stand on the pending list as
       ``tests:convergence_aggressor``.
     - ``tests/test_convergence.py`` (a quarter step at one point of each
       kind at tt, the aggressor kind an expected failure);
       ``tests/test_measure.py`` (a peak at a ramp's corner, steps just
       inside and past the ratio); the step study of
       ``benchmarks/step_study.py`` (``doc/results.rst``)
   * - 27
     - With Debian's ``python3`` 3.13 first on ``PATH``, ``make install``
       installed every dependency and then failed on ``import setuptools``,
       because a virtual environment of Python 3.12 or later holds no
       setuptools.
     - Medium
     - The package is linked into the virtual environment by a ``.pth`` file
       and a small ``deltanoise`` script, which need nothing from the
       registry. ``make install`` ran with Python 3.11.7 and 3.13.5.
     - Fresh clones with an empty ``HOME`` on both versions (README)
   * - 28
     - A cache file cut in half blocked every later sample with a JSON error
       that named no file. ``--option bogus=1`` ran and recorded the option,
       and ``--option reltol=abc`` cached an all-failed sample. Ctrl-C took
       29 s and printed a traceback. Two identical samples ran every deck
       twice, and results were written with mode 0600. ``--n 0`` fitted
       holding parts for 38 s before it was refused.
     - Medium
     - A damaged entry is named, moved aside and simulated again. Options are
       checked against a table of ngspice's options and their types before
       any run, and so are every count and name of the command line. Ctrl-C
       ends the pool's workers and their ngspice runs, prints one line and
       exits with 130. Each deck is simulated under a lock of its key, so a
       second command waits for the first one's entry. Files take the
       user's umask.
     - ``tests/test_spice.py`` (a cut and a garbled entry, an interrupted run
       and pool, a held deck, the umask); ``tests/test_command_line.py`` and
       ``tests/test_sample.py`` (counts, options and names just past each
       limit)
   * - 29
     - The steps built at e6bfa9a took up to 46 minutes of the 60 on two
       cores, and the budget with the steps still to come came to 61 to 64
       minutes.
     - High
     - The pruned libraries remove the model loads, and the budget is priced
       again from ``.ci/run`` on two cores before and after.
     - ``.ci/run``'s step times (``doc/results.rst``)
   * - 30
     - ``ring_coupled.yaml`` has no active aggressor, so a noise bench that
       ran every net file would stop on it, and every row would fail.
     - High
     - The bench runs every net file with an active aggressor, and ring
       segments are left out by that rule.
     - ``tests/test_benches.py`` (the bench's list of nets against the net
       files with an active aggressor, at each corner; a folder with a ring
       segment)
   * - 31
     - ``spice.settings_of`` read the process from exactly one ``.lib`` line,
       which a pruned include removes, and sign-off's tt header writes its
       section as 5 ``.param`` and 13 ``.include`` lines with no ``.lib``
       line, so pruning at the ``.lib`` line did nothing for it.
     - Medium
     - An include that loads models is matched against the sections of the
       kit's library by content and pruned like a ``.lib`` line, and the other
       statements of sign-off's header stay in the deck in their order. The
       library's first line records its section and the section's digest,
       and ``spice.settings_of`` reads the process from it and checks the
       content against the section. Set keys are taken from the header as
       written, before pruning.
     - ``tests/test_pruning.py`` (both tt headers give one library and one
       key; a record that disagrees with the content fails); ``noise`` bench,
       whose samples read their settings from the pruned decks
   * - 32
     - The resolver joined continuation lines and stripped only ``$``
       comments, and ``models_global.spice`` holds a ``.param`` block with 23
       ``;`` comments, so a library written from joined statements lost the
       parameters that follow them.
     - Low
     - ``;`` and ``$`` comments are cut from each physical line before lines
       are joined, and the pruned library is written from the physical lines.
     - ``tests/test_pruning.py`` (a parameter after a ``;`` comment);
       ``tests/test_pruned_decks.py``
   * - 33
     - Sources fitted behind 20 fF alone read peaks behind 2 fF and 5 fF 11%
       to 47% off (``deltanoise thevenin`` at 357de1c).
     - High
     - Fit behind 20 fF and 1 fF; look up both couplings' ``tx``.
     - Rows ``thevenin_light_CELL_EDGE``, ``ebufn_aggressor``
   * - 36
     - ``quiet_shielded`` at 0.28 um read +10.3% at ff, its driver's output
       on a wire taken as unshielded.
     - Medium
     - Shield it by ``Rd``; past its mean, the edge is area-matched.
     - Rows ``quiet_shielded_narrow``; ``unbuilt:closed_form_spread`` (-39%)

Review of the closed form on every net file
-------------------------------------------

The delayed exponential at the aggressor's coupling node, the rise read on the
rail from round-off, the windows of switching aggressors from their swing
resistance and the noise bench on every net file with an active aggressor were
reviewed at commit 96a30ac by one fresh reviewer with the specification and the
plan's sections on driver models, the closed form and its nets, and sign-off.
The reviewer read the change's diffs and the method, and ran numpy, scipy and
sympy probes of the code's own linear network with synthetic sources. The
reviewer ran no ngspice, no driver fit, no test and no CI, and compared nothing
with the cells.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The quiet lines and the victim's equivalent capacitance are taken at
       the area-matched ``tx``, while the victim is driven by the delayed
       exponential. On point 0 of ``quiet_shielded`` (a synthetic source of
       150 ohm and 20 ps) ``tx`` is 30.3 ps and the edge 25.9 ps, the quiet
       ratio 0.538 and 0.511, and at the edge's time constant the peak rises
       by 0.8% to 2.6% in the linear network.
     - Medium
     - None in this change. The quiet line's equivalent capacitance is a
       match of charge, and the delayed exponential keeps the area above the
       edge that the area-matched ``tx`` has, so the ratio stays at ``tx``.
       The cells read ``quiet_shielded`` 8.4% to 9.1% high already, and the
       probe's direction would move it toward its bound, so no change is made
       without a split on the cells that shows the gain.
     - The noise bench's rows of ``quiet_shielded`` at tt, ss and ff
   * - 2
     - The refusal of an edge whose spread passes its mean can be reached by
       a valid net file (an 800 um victim whose ``buf_8`` aggressor couples
       over its first half, 300 um branch at 0.9, source 100 ohm and 10 ps:
       delay -1.33 ps), and nothing tested or described it. Just inside the
       limit both edges read 13% to 26% low against the exact RC tree.
     - Medium
     - The refusal is described in ``doc/method.rst`` and tested just inside
       and just past its limit, and the class stands on the pending list as
       ``unbuilt:closed_form_spread`` until a net file of it is held.
     - ``tests/test_closed_form.py`` (an edge just inside and just past the
       limit)
   * - 3
     - Against the exact coupling-node edge in the closed form's own victim
       function, the delayed exponential reads short victims of
       ``aggressor_receiver_end`` high: +6.5% at 1300 um, +18.0% at 300 um.
       The bench's points put one victim below 400 um at tt.
     - Low
     - None until the cells show it. The trend is against the linear network,
       and on the cells the net reads +0.5% to +8.5% over 50 points at tt, ss
       and ff (``doc/method.rst``).
     - The noise bench's rows of ``aggressor_receiver_end``
   * - 4
     - The plan still names the area-matched edge for step 4 on the nets and
       sizes every window from ``Rd`` at the rail.
     - Low
     - This project keeps the plan's text as it was reviewed. The method and
       this table record the departures: the delayed exponential on the nets
       (the specification's step 4 stays on the template and the check
       victims) and the swing resistance for the windows of switching
       aggressors in glitch runs.
     - This document and ``doc/method.rst``

The reviewer found sound the edge's moments (on a random 12-node RC tree they
matched a state-space solve in mean and variance), that the variance cannot
turn negative on an RC tree, that a coupling node at the aggressor's own driver
cannot be reached because a window holds at least four sections, that every net
file gave a prediction at RC corners min, nom and max with sources from 60 ohm
and 5 ps to 600 ohm and 80 ps, the round-off rule of the holding rise, the
bench's list of nets with its gated rows, and the windows of the delay runs.
