The 4-pi closed form
====================

The bench predicts the glitch at a victim receiver with the 4-pi model of
"Accurate Crosstalk Analysis for RLC On-Chip VLSI Interconnect" (Sahoo, Datta,
Kar). Each side of the coupling node of the aggressor and of the victim is one pi
section, the aggressor driver is a source of time constant ``tr`` behind ``Rth``,
and the victim is held by ``Rd``. The model is reduced step by step until the
noise at the receiver is a rational function of three poles, whose peak and width
are found in closed form or by a bounded search.

The expressions are derived again with sympy from the nodal equations of each
circuit in ``deltanoise/fourpi/derive.py``, which writes
``deltanoise/fourpi/expressions.py``. You regenerate the file with
``python3 -m deltanoise.fourpi.derive`` and compare it with a fresh derivation
with ``--check``. A unit test makes the same comparison, and sympy is pinned to
one minor release so that the printed expressions do not move.

Template
--------

Every line of the template has the same form. The node capacitances follow from
the wire capacitance on each side of the coupling node and the load.

.. list-table::
   :header-rows: 1

   * - Node
     - Capacitance
     - Connection
   * - 1 (driver end)
     - ``Cu/2``
     - ``Rth`` to the source, or ``Rd`` to the held rail
   * - 2 (coupling node)
     - ``(Cu + Cd)/2``
     - ``R1 + sL1`` to node 1, ``Cc`` to the other line
   * - 3 (receiver)
     - ``Cd/2 + Cload``
     - ``R2 + sL2`` to node 2

The mutual inductance ``M1`` couples the two upstream sections and ``M2`` the two
downstream sections. Quiet lines are held lines of the same form, coupled to the
victim's coupling node. A branch is a chain of sections that hangs from the
aggressor's receiver node.

Reduction
---------

1. **Quiet lines.** The admittance of a held line at its coupling node is
   expanded in powers of ``s`` and matched to ``sC' + 1/(R' + sL')`` with
   ``L' = L1``. The first two moments give ``R' = 1/y0`` and
   ``C' = y1 + L1 y0²``. The coupling node of this reduced line is driven
   through ``Cc`` by ``1 - exp(-t/tau)``, and the equivalent capacitance is the
   one that draws the same charge at ``5 tau``, ``Ceq = Cc (1 - VA(5 tau)/Vv(5 tau))``.
2. **Victim load on the aggressor.** The victim, with its quiet lines folded into
   its coupling node, is reduced the same way to ``Ceqv``.
3. **Downstream part and branch.** The admittance of the aggressor beyond its
   coupling node, branch included, is matched to an RC pi by its first three
   moments (``Cfar = y2²/y3``, ``Rpi = -y3²/y2³``, ``Cnear = y1 - Cfar``). With an
   exponential at the near end, the charge at ``5 tau`` gives
   ``Cdown = Cnear + Cfar VB(5 tau)/VA(5 tau)``.
4. **Coupling-node waveform.** The aggressor is ``Rth``, ``C1a``, ``R1a + sL1a``
   and the lumped ``C = C2a + Cdown + Ceqv``. Its transfer to the coupling node
   is ``1/(1 + a1 s + a2 s² + a3 s³)``, and the exponential with the same area
   above it has ``tx = tr + a1``, where ``a1 = (C1a + C) Rth + R1a C``. The area
   is exact, because the area above a response is its first moment, but the
   shape of the edge is not kept.
5. **Time constant of the reductions.** Steps 1 to 3 use ``tau = tx``, the time
   constant of the waveform that each reduced part sees. ``tx`` depends on the
   capacitances that it sets, so the steps are repeated from ``tau = tr`` until
   ``tx`` changes by less than one part in 10⁹, at most 50 times. A run that
   stops on the count is an error.
6. **Victim function.** From the coupling node to the receiver the victim gives
   ``s Cc U(s)/D(s)``, with ``U`` of second and ``D`` of fifth order (third on
   RC wires). The function is cut to two dominant poles: the slowest pole with
   its conjugate, or with the next pole. Where the next pole belongs to a complex
   pair, a real pole at the pair's modulus takes its place, because a pair that
   turns real passes through that point and the prediction then stays
   continuous. The numerator ``n0 + n1 s`` keeps the first two moments of
   ``Cc U/D``, and the noise starts from zero because two poles are kept.
7. **Noise.** The receiver noise for a unit aggressor edge is
   ``(n0 + n1 s)/((1 + s tx)(1 + d1 s + d2 s²))``, evaluated as the impulse
   response of its companion matrix with a matrix exponential, so complex and
   coincident poles need no special case. The peak is the largest extremum: the
   derivative is scanned on a geometric grid from a sixteenth of the fastest to
   40 times the slowest time constant, and each change of sign is refined by
   Brent's method. The width at half the peak comes from Newton iterations
   started at a quarter and at four times the peak time, each kept inside its
   bracket by halving. Both searches stop after 50 iterations or at a step below
   1 fs, and a search that stops on the count is an error.

The closed form holds no inductance apart from the inductive terms of the victim
function's poles. The prediction reports how far the victim's inductance moves
the peak of the full victim function (``inductive_shift``), and
``deltanoise predict`` prints a note when that exceeds 2%.

``deltanoise predict`` evaluates the closed form for a parameter file or for the
document's example (``--example``), with ``NAME=VALUE`` overrides such as
``victim.driver=300`` or ``tr=100p``. A negative resistance, a capacitance that
is not positive, a time constant of zero or a mutual above the geometric mean of
its inductances is refused with the name of the value.

Differences from the document
-----------------------------

The derivation differs from the typeset equations at the places below. Section
and equation numbers are those of the reference document.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Place
     - Document
     - Bench and reason
   * - III, eq. 2
     - ``L'a = L1a + L1v + 2M``
     - ``L'a = L1a``. The current drawn through ``Cc`` returns through the quiet
       line's own upstream section and driver, not through the victim.
   * - III, eq. 3
     - ``C'a = C2a + C1a + (Rth/(Rth + R1a))² C1a``
     - ``C'a = y1 + L'a y0²``, which is ``C2a + C3a + (Rth/(Rth + R1a))² C1a``
       for the template. The document counts ``C1a`` twice and leaves out the
       downstream capacitance.
   * - III, eq. 5 and IV, eq. 19
     - ``Ceq = Cc (1 - VA(5tr))``
     - The charge balance at ``5 tau`` divides by the driving waveform there,
       ``1 - e⁻⁵``, which the document takes as 1.
   * - III, eq. 11 to 13
     - ``exp(-alpha t)`` with ``alpha`` a root of negative real part
     - The roots and the exponent disagree in sign, so the terms grow. The bench
       evaluates every response from its polynomial coefficients.
   * - III, eq. 14
     - ``A1`` contains ``R'a - L'a``
     - A resistance minus an inductance does not balance. ``VA`` follows from
       the nodal equation instead.
   * - III, eq. 17
     - ``exp(-5/tr)`` and ``exp(-5 alpha)``
     - Both exponents carry a dimension. The window ends at ``5 tau``.
   * - IV, eq. 20 to 31
     - The branch pi keeps the inductance ``L''a``
     - The pi is matched to the moments of the RC part alone. With the example's
       100 nH the third moment of the RLC branch is negative, and no RC pi fits
       it. Eq. 27 also writes ``alpha`` for ``alpha1``.
   * - V, eq. 34
     - ``C = C2a + Ceq-br + Ceqv`` with ``Ceq-br`` from eq. 18, which already
       holds ``C2a``
     - ``C2a`` is counted once. ``Cdown`` holds only what lies beyond the
       coupling node.
   * - V, eq. 34
     - ``Leq = L1a + L1v + L2a + L2v + 4M``
     - ``L1a``. The path from the aggressor driver to its coupling node holds
       only the upstream section.
   * - V, eq. 37
     - Denominator of ``V2/Vin``
     - Agrees with the derivation.
   * - V, eq. 38 to 48
     - A dominant-pole reduction of the fifth-order product, with ``(a1/tr - 1)``
       in eq. 39, and ``tx = -tr² alpha² beta²/(alpha + beta)``
     - Eq. 38 has ``+1`` in that coefficient, and eq. 48 has the dimension of a
       rate, not a time. The area above the coupling-node waveform is its first
       moment exactly, ``tr + a1``.
   * - VI, eq. 50
     - ``1/(R2v + L''v) + 1/(sClv)``
     - The downstream admittance is ``sClv/(1 + sR2vClv + s²L2vClv)``. The
       document drops ``s`` from the inductance and places ``Clv`` in parallel.
   * - VI, eq. 54 and 55
     - The factor ``Clv L''v s² + R2v Clv s + 1`` stands above and below the
       fraction, and the polynomials are cut after ``s²``
     - The factor cancels. The bench keeps the network's own slowest poles and
       matches two moments, because the cut polynomials can place the poles
       where the network has none and missed their own 5% on long victims.
   * - VI, eq. 56 to 62
     - A second dominant-pole reduction to two poles, with the same sign fault
       as eq. 39, and ``(a0 - a1 alpha3)`` in both terms of eq. 62
     - The three poles are kept, and the peak time comes from the zero of the
       derivative by a bounded search instead of eq. 63.
   * - V and VI
     - Every reduction uses the aggressor input's ``tr``
     - The reductions use the coupling-node time constant ``tx`` by the fixed
       point of step 5.
   * - VII and VIII
     - Line capacitances given in nH, widths in µs, ``M`` of 150 nH with self
       inductances of 50 nH to 100 nH
     - A coupling coefficient above one is not passive, and the deck writer and
       the closed form refuse it.

Checks
------

Two sign-off benches hold the closed form and its circuits. Neither simulates a
corner, because their circuits are linear and carry no device model. The figures
in this section come from ``signoff run signoff/deltanoise.toml`` in ``.ci/run``
at commit 5d55543, unless a paragraph names another run.

Example network
~~~~~~~~~~~~~~~

The bench ``example`` runs the document's example network (``Rth`` 200 ohm,
``R1a = R2a`` 120 ohm, ``Rd`` 250 ohm, ``R1v = R2v`` 100 ohm, ``Cc`` 150 fF,
every upstream and downstream capacitance 100 fF, loads 50 fF, ``tr`` 150 ps and
100 nH inductors with ``M = L``). The deck writer's ngspice run is compared with
the independent state-space solve of ``deltanoise/linear.py``, which builds its
own equations from the same elements and handles ``k = 1`` by eliminating the
current modes that hold no flux. Peak, peak time and width must agree within
1%. The closed form is then compared with ngspice in stretch rows, which gate
nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ngspice
     - State-space solve
     - Closed form
   * - Peak (V)
     - 0.29953
     - 0.29953
     - 0.17731
   * - Peak time (ps)
     - 784.70
     - 784.70
     - 254.34
   * - Width (ps)
     - 567.17
     - 567.17
     - 411.69
   * - Area above the coupling node, ``tx`` (ps)
     - 272.00
     - 272.00
     - 271.54

ngspice and the solve agree within 0.0001%. The closed form's ``tx`` is within
0.2%, but its peak is 41% low and its peak time 68% early. The example rings:
the victim first swings to -0.193 V and reaches its peak of 0.300 V on the
second lobe. Neither the area-matched ``tx``, a first moment, nor the
two-pole victim function follows that ringing, and the victim's inductance
moves the peak of its full function by +205%. The planted fault
``mutual_sign`` flips the sign of every mutual in the deck writer, and the
ngspice peak then moves 21.5% away from the solve, which fails the row
``example_peak``.

The example's inductances are not on-chip values. A met1 wire of 0.14 um by
0.36 um has a partial self inductance of 1.76 pH per micron over 1 mm, so 100 nH
is a met1 wire of about 40 mm, and two such wires at the minimum pitch of
0.28 um have a partial coupling coefficient of 0.90, never 1. The bench prints
these figures beside the example's (``onchip_l_ph_per_um``,
``onchip_k_min_pitch``, ``example_l_as_met1_mm``).

Reduction steps
~~~~~~~~~~~~~~~

The bench ``steps`` runs each reduction on its own small circuit in ngspice,
with lines of 100 um to 2 mm of minimum-width met1 (about 0.9 ohm, 0.1 fF and
1.5 pH per micron) and either side of the coupling node the longer. Each gated
figure is the worst ratio of the error to its allowance (5%, or 2 ps for times
where that is larger), with a limit of 1. The victim function has one row per
case, so that a case that misses stands on the pending list by itself.

.. list-table::
   :header-rows: 1

   * - Step
     - Circuit
     - Cases
     - Worst error
   * - Area-matched ``tx``
     - Reduced aggressor to its coupling node, area above the simulated node
     - 3
     - 0.000001%
   * - Quiet line
     - Full two-pi held line behind ``Cc``, charge through ``Cc`` at ``5 tau``
     - 6
     - 0.91%
   * - Downstream part and branch
     - Section to the receiver and an eight-section branch, charge delivered at
       ``5 tau``
     - 3
     - 0.42%
   * - Victim function
     - Full two-pi victim driven through ``Cc`` by an exponential
     - 9
     - ratio 0.74 on eight cases, 2.02 on case 8 (listed)

Victim case 8 has 1500 um of met1 upstream and 500 um downstream of its coupling
node, held by 2 kohm, at a 20 ps edge. The two-pole function reads its peak 6.2%
low, its peak time 8.0% late and its width 10.1% wide, because two poles cannot
follow the fast response of the long upstream section. The mirrored case passes
with a ratio of 0.007. The case stands on the pending list.

Limits of the closed form
~~~~~~~~~~~~~~~~~~~~~~~~~

Some figures are printed without a bound, because they measure the limits of a
step rather than its arithmetic.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it shows
     - Measured
   * - ``quiet_limit_error_pct``
     - A quiet line of 2 kohm and 200 fF each side of its coupling node behind
       10 kohm, at a 20 ps edge, where two admittance moments no longer
       describe it
     - +5.3%
   * - ``template_N_peak_error_pct``
     - The whole closed form on six linear templates with mutuals, quiet lines
       and a branch, against ngspice
     - -12.1% to -9.0%
   * - ``template_N_peak_time_error_pct``, ``template_N_width_error_pct``
     - Peak time and width of the same templates
     - -13.3% to +14.0%, and +12.9% to +17.6%
   * - ``ramp_S_peak_error_pct``
     - A 100 ps ramp at the coupling node into one-pole victims of 0.4, 1.6 and
       6.4 times its area-matched ``tx``
     - +9.2%, -20.0% and -17.4%

Each step alone is within 1% on its own circuits, and on the whole templates
the closed form still reads the peak 9% to 12% low and the width 13% to 18%
wide. The loss is in step 4. The area-matched exponential rises from the start,
while the real coupling-node edge, an exponential through the aggressor's RC,
starts slowly and then rises more steeply, so a victim that follows the steep
part sees a larger glitch. The ramp cases show the same loss from the other
side. The driver models are fitted to the closed form's own peak on victims
from 5 ps to 1 ns so that this shape error is taken up at the source, and the
closed form's 10% bound against transistor-level runs on sampled nets rests on
that fit.

An exponential delayed so that the spread of the edge matched as well as its
area was tried. In ``.ci/run`` at commit c671022 it read the six templates'
peaks within 4.7%, which shows that the loss above is the shape of step 4. Behind
the 100 ps ramp, however, it read the fastest victim 52% high (-1.5% and -8.3%
on the other two), because its slope is steepest where it starts. It was not
kept, for the reasons given in the design review (review of the closed-form
change).

Driver models
=============

The closed form drives its aggressor with a source of time constant ``tr``
behind ``Rth`` and holds its victim with one resistance. The bench fits both
from the extracted cells in ngspice, for each set of process, supply and
temperature, and writes them to ``build/thevenin/SET.json``. SET is the corner
name for tt, ss and ff, and ``PROCESS_VDD_TEMP`` otherwise (``ss_1v80_25C`` for
the ss models at the tt supply and temperature). A command that needs a set
that is missing fits it first, and each file holds the SHA-256 of its own
content under ``hash``.

A set is assembled from two parts for each cell. The holding part holds the
side-state probes, each held rail's curve with ``Rd``, the chords, the output
capacitance and the holding checks. It costs one probe transient, one DC sweep
with a small output step and one transient of free copies a cell, and it sizes every
transient window. The edge part holds the aggressor tables, the fitted sources
simulated as circuits and the aggressor checks, and only the closed form reads
it. Every deck holds one cell, so that a cell's figures never depend on the
other cells fitted beside it.

Each part is stored under ``build/thevenin/parts/CELL/`` and keyed on the
header as ngspice resolves it, never on its text. The resolver reads each
``.lib FILE SECTION`` and ``.include`` in, joins continuation lines, drops
comments, and hashes the remaining statements in order. ``.temp`` and the
options are kept apart, and the option ``seed`` is left out because no deck
holds a random source and a section with mismatch on differs in its ``.param``
lines. The bench's own header (one ``.lib`` line) and sign-off's (the same
section's ``.param`` lines and files in its own text) therefore resolve alike,
while tt and ``ss_1v80_25C`` do not. The key also holds the supply, the ngspice
installation, the grid, the cell's own subcircuit and the source of the modules
that fit the part with the package modules they import. The edge part adds its
cell's holding key and the kit Liberty that its table check reads.

Aggressor tables
----------------

Step 4 of the closed form keeps only the area above the coupling-node waveform,
so the shape of a cell's edge is lost there, and a source that follows its
cell's crossing times still misses the closed form's peak. The source is
therefore fitted to the closed form's own peak. Each cell and edge is run at
every point of a fixed grid, coupled to one check victim of each time constant
of the grid, once by 20 fF and once by 1 fF. A check victim is 20 fF to ground
held by an ideal resistor, so its time constant is that resistor times the
coupling and its 20 fF.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - Input slew (20% to 80%)
     - 20, 50, 100, 200 and 400 ps
   * - Load to ground, beside the coupling
     - Points spaced evenly in log from 1 fF to 0.9 of the least
       ``max_capacitance`` of the output in the three kit Liberty files: six,
       or more where neighbours would lie more than a factor of 3 apart
       (nine for ``buf_8``)
   * - Victim time constant
     - 5, 12, 30, 75, 180, 420 and 1000 ps

On a one-pole victim the closed form's victim function is exact, so the
coupling-node time constant ``tx`` that meets the cell's peak follows from the
peak by a root search, behind each of the two couplings. The closed form's fixed
point gives the capacitance that ``Rth`` drives at that ``tx``: the load and the
victim's equivalent capacitance. The source's ``tx`` is ``tr`` plus ``Rth``
times that capacitance, so ``Rth`` is the slope of ``tx`` between the two
couplings, and ``tr`` is what is left of ``tx`` behind 20 fF. A cell's ``tx``
moves with the coupling more steeply than its delay moves with its load, so the
delay slope cannot stand in for ``Rth``. Where ``tx`` grows faster than in
proportion to the capacitance, the intercept falls below 5% of the light
coupling's ``tx``; ``tr`` is then held there, and ``Rth`` splits the error of
``tx`` in the ratio of the two checks' bounds, the heavy coupling's ``tx``
missing by half as much in log as the light one's, the other way. A point whose
``tx`` does not grow with the capacitance fails the fit. The closed form is then
run with the fitted source behind both couplings, and it must meet the ``tx``
that the source was fitted to within 0.1% in peak. A start offset places the
source's 50% crossing at the cell's delay behind 20 fF.

A net looks its source up at the aggressor's own capacitance to ground: the
ground capacitance of its wire and branch and its receivers' pins, without its
coupling to the victim or to the quiet lines, as the load axis holds the ground
load beside the check victim's coupling. The net's coupling reaches the source
through the equivalent capacitance that the closed form puts on the coupling
node, which ``Rth`` drives as it drives the check victim's. The grid holds
victim time constants from 5 ps to 1 ns, and a lookup outside it is refused.

``deltanoise.thevenin.source`` returns ``Rth``, ``tr`` and the offset at any
input slew, load and victim time constant inside the grid. It interpolates the
cell's ``tx`` behind each coupling and the offset linearly in slew and load and
in the logarithm of the time constant, and fits the source to the two
interpolated ``tx`` at the point as the fit does at the grid's nodes. ``Rth``
and ``tr`` move with the load and the victim, and interpolated on their own
they would put the product of two interpolated values into ``tx``. A point
outside the grid is refused with the cell, the edge and the value. The closed
form on a net looks the source up at its own dominant victim time constant.

Between nodes the source is one that no grid circuit produced. The aggressor
check therefore also runs the interior points of every cell and edge: the
geometric midpoint of every slew interval at the centre load, and of every load
interval at the centre slew, eight points with six loads and twelve for
``buf_8``'s nine. With six loads the midpoint of the middle load interval is the
centre itself, and it is run once. The interior points run in the same coupled
decks as the grid and are held to the same 5%. Every check point runs again
behind 5 fF and 2 fF of coupling, the few fF that nets carry, and is held to the
specification's 10% of the closed form on nets
(``light_peak_error_pct_CELL_EDGE``).

The transistor-level victims carry glitches of a few millivolts on 20 fF, a
charge far below ngspice's default ``chgtol`` of 1e-14 C, so its step control
did not follow them and the 5 ps victims read up to 5% high with a largest step
of 10 ps. The bench's options set ``chgtol=1e-18``, and the largest step is then
20 ps. The decks behind the couplings of a few fF also set ngspice's ``trtol``
to 0.5 (its default is 7), because with the default their check peaks moved by
up to 1.2% against a run at 1 ps (Measured cost, Sources fitted behind two
couplings). Each edge window is the input ramp, four output time
constants estimated from the side-state probe, and one of the slowest victim. A
victim's glitch is taken after subtracting the exponential tail of the previous
edge's glitch. The victim is linear, so this leaves its response to everything
the aggressor does in the new window, which includes the aggressor's small
recovery from the previous glitch. The peak is read in the direction of the
edge. While the input ramps, the cell's output moves a little against its edge,
and a 5 ps victim behind a few fF follows that kick, which the linear source
does not have. On a heavy load with a fast input the kick can be the larger
excursion.

Targets that were tried
~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the worst closed-form peak error against the cell for
each target, over the victims of the grid. The first two targets keep ``Rth`` at
the delay slope and are evaluated at the corners and the middle point of the
slew and load grid. The chosen target is judged on the check points of the
bench, the four corners and the geometric centre of the slew and load grid,
with victims of 5, 20, 80, 320 and 1000 ps. The centre point and the victims of
20, 80 and 320 ps lie between the table's points, while the four corners with
the 5 ps and 1 ns victims are circuits of the fit itself, so 8 of the 25 cases
of an edge can show only the fit's tolerance. The figures in the table below
were taken on those five points, before the check gained its interior points
(``doc/results.rst``, Aggressor check off the grid).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Target
     - tt
     - ss
     - ff
   * - ``tr`` and offset fitted to the 20%, 50% and 80% times
     - +53.2%
     - +62.0%
     - +50.2%
   * - One ``tr`` per slew and load, least worst peak error over the victims
     - +26.4%
     - +28.6%
     - +31.1%
   * - ``tr`` per slew, load and victim time constant (chosen)
     - -3.4%
     - -3.9%
     - -3.7%

The figures are the worst of ``crossing_target_error_pct_CELL_EDGE``,
``single_source_error_pct_CELL_EDGE`` and ``aggressor_peak_error_pct_CELL_EDGE``
printed by the thevenin bench in ``signoff run signoff/deltanoise.toml`` in
``.ci/run`` at commit 5d55543 on six cores. At that commit Magic's capacitors
were written in an order that changed from run to run, so the fit's alternative
figures moved in their first decimal (the crossing-time target at tt read
+53.1% to +53.5% in three runs of ``.ci/run`` at commits 5d55543 and f20b332).
The extraction now writes its element lines in a fixed order. One source per slew and load misses by up to 31%,
so the victim time constant is an axis of the table. The worst case of the
chosen target at every corner is ``buf_8`` falling at the centre of its load
grid.

Holding resistance
------------------

Each held rail is stored as its DC curve from rail to rail in 1 mV steps, the
output forced by a source and the side inputs in the slowest state of the edge
that leaves that rail. ``Rd`` is the slope at the rail, and the chord at a level
is the level over the current drawn from the rail there. The output
capacitance of the holding cell is added to the victim. It is the charge that
the forcing source draws while it ramps the output from the rail to half the
supply in 30 ps, less the holding curve's current at each level that the ramp
passes, over that swing. The charge is counted up to the end of the ramp. The
same deck first steps the output 10 mV away from the rail in 1 ps and reads the
charge of that step over a window of 2 ns, less the holder's own current. That
gives the conductance at the rail and the capacitance at the rail
(``step_ff_RAIL_CELL`` in the bench's figures), and the same figures over the
first four fifths of the window must agree within 0.5%, or the step fails as
unsettled. After the step, the forcing source's ramp is changed with ``alter``
and a second transient of 45 ps runs the swing, so that no second copy of the
cell is needed.

The figure is an effective capacitance for a fast glitch of a few hundred
millivolts, and it depends on the ramp. ``ebufn_2`` holding low read 3.77 fF
with a 30 ps ramp, 4.49 fF with 100 ps and 4.62 fF with 300 ps, because part of
its charge arrives slowly. The capacitance at the rail overstates what a glitch sees. At the rail the
output stage's transistors are in their linear region and reach the diffusion
of their inner nodes. As the output moves away, they saturate and cut those
nodes off. For ``ebufn_2`` holding high at tt, a 10 mV step read 5.28 fF at the
rail, 3.85 fF at 30% of the supply away from it and 2.56 fF at half the supply,
and its inner node between the two stacked pull-up pairs followed the output
with a slope of 0.52 at the rail and 0.09 at half the supply. Held by the
capacitance at the rail, the model read the glitch peak of that cell 4.2% to
6.2% low at tt and up to 9.1% low at ss. A ramp of 30 ps, the fastest of the
holding cases, is used because some cells holding low (``mux2_1``, ``ebufn_2``,
``buf_8``) draw part of their charge slowly: ``mux2_1`` holding low drew 46% of
it within 10 ps and 81% within 100 ps. A 100 ps ramp also met every case, with
a worst error of 3.8%, but read ``mux2_1`` and ``ebufn_2`` holding low 2.5 to
3.6 points lower on the 30 ps case. These figures come from probe runs of the
holding decks of commit e845554 at tt, ss and ff, outside the repository.

The output capacitance was first read from an AC run at 1 GHz at the rail. That
figure moved with the order of the extracted netlist's elements, for the same
elements: ebufn_2 holding high at ss read 5.16 fF in Magic's order and 4.64 fF
in the fixed order, and mux2_1 holding high at tt 2.09 fF and 1.66 fF, while the
operating points agreed to the printed digit. Over every cell, rail and corner
the AC figure also read 0% to 25% below the charge of the step, which read the
same in both orders (5.39 fF and 2.10 fF for those two). The measurements were
made with ngspice-45 on the extractions of commit 395562a and of Magic's own
order, with the holding decks of ``deltanoise.thevenin.holding``.

A glitch moves the output along a curve whose resistance rises, so ``Rd`` reads
the peak low. The chord at the glitch's own peak reads it high, because the
glitch spends its rise at lower levels. The bench holds the victim with the
resistance that draws the same charge as the curve along the model's own rise
to its peak, the integral of the voltage over the integral of the curve's
current along that rise. It finds that resistance by Brent's method between
``Rd``, whose peak is the least, and the chord at the charge-sharing limit
``Cc/(Cc + Cv)`` of the swing, whose peak lies near that limit. The search
stops with an error after 50 evaluations. The rule gives ``Rd`` for a linear
holder, the chord at the peak for a glitch that rises at once and stays, and
the mean over the curve for one that rises steadily.

Each cell and held rail is checked against an ideal ramp of 100 ps coupled by
20 fF and 50 fF into 5 fF on the cell's output, and a 30 ps ramp coupled by
10 fF into 5 fF. Two further cases, a 300 ps ramp through 10 fF into 30 fF and a
150 ps ramp through 20 fF into 5 fF, took no part in choosing the rule or the
output capacitance and are printed without a bound
(``held_out_peak_error_pct_CELL_RAIL``, the worst of the two).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Holding resistance
     - tt
     - ss
     - ff
   * - ``Rd`` at the rail
     - -33.1%
     - -37.5%
     - -34.7%
   * - Chord at the model's own peak
     - +21.0%
     - +22.6%
     - +25.9%
   * - Resistance of equal charge along the rise (chosen)
     - +3.0%
     - -3.7%
     - -4.3%
   * - The cases that took no part in the choice
     - -2.7%
     - -2.9%
     - -2.4%

The figures are the worst of ``rd_peak_error_pct_CELL_RAIL``,
``chord_peak_error_pct_CELL_RAIL``, ``holding_peak_error_pct_CELL_RAIL`` and
``held_out_peak_error_pct_CELL_RAIL`` over the six cells and both rails, from
the sets of ``deltanoise thevenin --corner CORNER`` at commit 44423af. The worst
of the chosen rule is ``buf_8`` holding high at tt (30 ps ramp through 10 fF)
and ``inv_2`` holding low at ss and ff. The worst at ff, at 50 fF, comes from
the resistance: even no output capacitance at all leaves it 1.7% low. The worst
of the cases that took no part is ``a21oi_1`` holding low at tt and ss and
``inv_2`` holding high at ff. The case at 300 ps moved by up to 1.8
points (``buf_8`` holding low at ff, -2.0% to -0.2%) when the case at 150 ps was
added to the same deck of free copies, while the gated cases moved by less than
0.02 points, so its figure carries that much uncertainty from the step control.

The 30 ps case and the output capacitance over a swing came together. With the
capacitance at the rail, the 30 ps case read ``ebufn_2`` holding high 6.2% low at
tt, 9.1% low at ss and 5.6% low at ff, and ``inv_2``, ``nand3_2`` and ``a21oi_1``
holding high 5.5% to 5.8% low at ss. The swing was chosen on the bench's own
cases, so the cases at 150 ps and 300 ps are the ones that were not looked at.
The case at 300 ps moves little between the two capacitances (0.1 to 1.6
points), so the case at 150 ps was added for this choice. A charge match
weighted toward the end of the rise by the decay of the model's own time
constant was also tried on the stored curves, outside the bench, and gave a
larger worst error (``mux2_1`` holding low), so it was not kept.

Second calculations
-------------------

.. list-table::
   :header-rows: 1
   :widths: 26 52 22

   * - Figure
     - Second calculation
     - Window
   * - Cell's peak on a check victim
     - ``Rh Cc`` times the slope of the cell's own simulated aggressor node,
       averaged over the victim time constant, integrated exactly between
       samples, at every check point and victim behind each coupling
     - 0.98 to 1.02
   * - The cell's delay slope against load
     - Chord of the kit table's ``cell_rise`` or ``cell_fall`` at 100 ps between
       the lightest and heaviest load of the grid, each with the 20 fF of
       coupling
     - 0.71 to 1.41
   * - Source's 50% time
     - The cell's 50% delay at the centre of the slew and load grid, against the
       source interpolated there for an 80 ps victim
     - 5% or 2 ps
   * - Fitted sources, as circuits
     - The sources at 100 ps for the lightest and heaviest load and every
       victim time constant of the grid, simulated into their loads, against
       their own 20%, 50% and 80% times
     - 0.5 ps
   * - ``Rd``
     - Resistance of the holding path by nodal analysis of an ngspice operating
       point at the rail, each device as 1/gds plus its diffusion resistance
     - 0.995 to 1.005
   * - Chord at 10%, 20% and 30% of the supply
     - ngspice operating point at that level
     - 0.995 to 1.005
   * - Output capacitance over the swing, and at the rail from the step
     - The same measurement on a known 5 fF beside 6 kohm (and, for the swing, a
       diode that bends the curve) in ngspice at both rails, in the unit tests
     - 0.5%

A set without a kit Liberty, such as ``ss_1v80_25C``, reports its table check as
not run. The windows reject twice and half of the right value, and the swapped
edge or rail except where the two are nearly equal, as the rise and fall of
``nand3_2`` are. Those cases stand on the pending list.

Transistor-level sampling
=========================

``deltanoise sample`` builds each point of a net as lumped RLC sections between
the extracted cells and runs it in ngspice. The figures that it writes are the
reference that the closed form and the surrogate are held to, so every wire
value comes from the kit's rule tables and every driver and receiver is the
extracted cell itself.

Wires of a point
----------------

Each wire is cut into ``sections`` equal sections of series R and L, and each
section's ground capacitance is split between its two ends. All wires start
level with the victim's driver, and an aggressor lies beside the victim over its
``coupled`` window only. The ground capacitance of a section is summed over the
stretches between section ends and window ends, each with its neighbours on
either side taken from the rule table at their spacing, or with no neighbour.
Two wires on neighbouring tracks are coupled over the length on which both lie
in the bundle, with each section pair's coupling capacitance split between its
two ends. Each section takes an equal share of its whole wire's partial self
inductance, so the total does not depend on the count of sections. Every pair
of sections of two wires that share a length gets its share of the partial
mutual inductance of two filaments over the whole shared length, at the
distance between the two tracks' centres, so the aggressor-to-aggressor terms
are never left out. The inductance matrix of every point is factorised by Cholesky
before its deck is written, and a point that fails is refused with the wire
that carries the weakest mode.

The coupling node of the victim is its node nearest the centre of the active
aggressor's window, and the aggressor's is its own node nearest the same place.
A branch hangs from the aggressor's node nearest ``at`` and couples to nothing.

Decks and passes
----------------

A deck holds up to ten points and loads the models once. Every element value
is a ``.param``, so a deck's circuit is the same for every point, and each point
sets all of them with ``alterparam`` before each ``reset`` and ``tran``. An
element that exists at only some points of a deck is written at every point,
with zero where it does not apply.

The window of a run ends six time constants after its last input ramp. The time
constant is the slowest mode of the victim and of the active aggressor (with its
branch), each taken alone, with its driver replaced by a resistance and its
output capacitance, its receivers by their pin capacitance, and its coupling to
every other wire put to ground. In the glitch runs the aggressor is driven by
its swing resistance and the victim by ``Rd`` at its rail, each the larger of its
two rails in the set's driver models (``settle_ps``). The delay runs keep ``Rd``
for both wires (``delay_settle_ps``), because their check ends at a tenth of the
supply from the rail and never failed, while the swing resistances would make
the windows of ``victim_2agg`` 1.5 times (tt) to 2.1 times (ss) longer. The
swing resistance is the integral of ``dv / I(v)`` along the held rail's curve
from the far rail to a tenth of the supply from the held one, over ``ln 10``, so
that an RC of it takes as long as the curve to cover that span. It equals ``Rd`` for a linear holder. Windows were
first sized from ``Rd`` for every wire, and two of ten points of
``aggressor_receiver_end`` at ss (victims of 384 um and 414 um) ended with 11.8%
of the rising peak left, because a switching output crosses most of its curve
far from the rail. ``buf_8`` holding high at ss has ``Rd`` 722 ohm and a swing
resistance of 1601 ohm, and at tt 521 ohm and 904 ohm. The glitch windows of
that net are 1.3 to 1.7 times longer than before, and those of the nets whose
victim sets the window are unchanged. A quiet line does not set the window. Its own slow
mode, a weak holder behind a long resistive wire, made the windows of
``quiet_shielded`` 8.5 times longer than its victim needs. On its 20 points at
seed 7 the time constant was 1723 ps to 2032 ps with the whole network (at
commit 66ca9e8) and is 196 ps to 248 ps now (``settle_ps`` of the bench
``noise``'s sample at commit 10b153b). At the window's end the glitches of two
of those points are back within 0.24% to 0.41% of their peak (``pytest -s -m
cells -k shielded_glitch_returns tests/test_sample.py`` at commit a06a035). On
the 120 points of ``victim_2agg`` the windows are 3% to 6% shorter than with the
whole network (``settle_ps`` of the CI sample at 66ca9e8 and at ec7712b). The
largest step is a twentieth of the faster of the two input edges of the point
(its 20% to 80% slew). With ``--runs glitch`` only the two glitch runs of each
point run, in one pass.

The first pass runs the glitch and quiet-delay runs. It also measures the
aggressor's delay from its input to its coupling node in each glitch run and the
victim's delay to its coupling node in each quiet run. The second pass starts
the aggressor of each switching run so that the two coupling-node 50% points
fall together, plus ``offset_ps``. The victim's edge starts 0.1 ns into the
window unless the aggressor must start earlier, in which case both are shifted.

Equivalent capacitance of a quiet line
--------------------------------------

For each quiet aggressor the sampler writes the ratio of its equivalent
capacitance to its coupling capacitance (``ceq_over_cc_NAME_EDGE``). The quiet
line is split at its node level with the victim's coupling node into the 4-pi
line form, held by the ``Rd`` of the rail its driver holds, with its receiver's
pin capacitance and its driver's output capacitance at the far end. Its
equivalent capacitance is the charge-matched one of the closed form's reduction
(``reduce.quiet_capacitance``), at a time constant equal to the aggressor's 10%
to 90% time at its coupling node over ln 9, from the point's own glitch run.
A unit test checks the ratio against its two limits by hand: 1 for a line held
by a resistance near zero, and the series value ``Cg / (Cg + Cc)`` for a line
that floats.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Check
     - Second calculation
     - Bound
   * - Eight sections against 32
     - The same point of ``victim_2agg`` with the extracted cells (130 um,
       minimum pitch on both sides, 20 ps and 50 ps slews): both glitch peaks,
       both quiet delays and both switching delays
     - 0.5%
   * - A net's sections against four times as many
     - ``quiet_shielded`` at 1300 um, 0.28 um and a 20 ps aggressor edge, 20
       sections against 80: both glitch peaks
     - 0.5%
   * - Glitch peak of a sampled point
     - The deck with each driver replaced by an ideal ramp behind a resistance
       and each receiver by a capacitance, against the lumped charge-sharing
       peak ``Rh Cc V / T (1 - exp(-T / tau))`` with the table's capacitances
     - 10%
   * - Wire values
     - The bench ``wires``: a Magic extraction of a drawn met1 pair
     - 0.71 to 1.41

With ``pytest -s tests/test_sample.py -k "eight or stand_in or shielded"`` on
the code of commit 61bada8, eight sections of ``victim_2agg`` differ from 32 by
at most 0.008% (the rising glitch peak, 119.27 mV against 119.26 mV), and 20
sections of ``quiet_shielded`` from 80 by at most 0.039% (the rising glitch
peak, 58.108 mV against 58.131 mV). The stand-in's glitch peak is 28.92 mV on
both edges against 28.48 mV by hand (+1.6%), because the lumped hand
calculation leaves out the 62 ohm of the victim wire.


The closed form on sampled nets
===============================

``deltanoise predict --net`` puts the closed form beside every point of a stored
sample. Each point is drawn again from the sample's seed and count, checked
against the values that ``points.csv`` holds, and laid out by the sampler's own
code, so the closed form sees the wires that ngspice ran. Each glitch is reduced
on its own, because the held rail, the aggressor's edge and the receivers'
capacitance differ between the two.

Template of a point
-------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Reduction
   * - Aggressor
     - One pi from its driver to its node nearest the centre of its window
       (``R1a``, ``L1a`` and its ground capacitance split between the two
       ends), and the admittance series of all that lies beyond that node: the
       rest of the wire, its branch and their receivers, without inductance,
       reduced to an equivalent capacitance through its pi (step 3)
   * - Victim
     - Its own sections, held at its driver by the holding resistance and the
       driver's output capacitance over the swing, with its receiver at the far
       end. The total coupling to the active aggressor is placed at its
       coupling node
   * - Quiet line
     - Its own sections held at its driver by ``Rd`` of the rail that its driver
       holds and the driver's capacitance at that rail (the 10 mV step), with
       its receiver at its own rail. Its equivalent capacitance (step 2) is
       taken at its node nearest the centre of its coupling to the victim, and
       ``Ceq / Cc`` times the coupling at each victim node is added to that
       node
   * - Receivers
     - Input capacitance at the held rail from the bench's own AC run on the
       extracted cell: the victim's receiver at the rail that the glitch holds,
       a switching wire's receivers at the mean of both rails, a quiet line's at
       its own rail

The victim function comes from the victim's chain itself. Its nodal matrices
hold one voltage a node and one current a section, so the sections' inductance
stays in. The first two moments of the function from the aggressor's coupling
node to the receiver, and to the driver, follow from solves with the
conductance matrix, and its poles are the generalised eigenvalues of the pair.
The two kept poles and the numerator that matches both moments follow the rule
of step 5. The victim's dominant time constant is one over the magnitude of its
slowest pole.

The coupling-node time constant is found as in the template, by iterating until
``tx`` settles, and each pass looks the source up again. At each pass the quiet
lines' ratios are taken at the current time constant, spread over the victim,
and the victim's poles, its dominant time constant and its admittance at the
coupling node are found from the spread chain. The source is read from the set's
tables at the aggressor's input slew, at its own capacitance and at that time
constant. The victim's equivalent capacitance behind ``Cc`` comes from its
admittance series with the upstream inductance, as in step 2. The iteration
starts at the source's ``tr`` for the victim without quiet lines.

The edge at the aggressor's coupling node is a delayed exponential, matched to
the mean and the variance of the edge's slope rather than to its area alone. The
source's exponential of ``tr`` behind ``Rth`` on the coupling node's load is
taken as the driver's output edge on a lumped load, an exponential of
``tr + Rth (C1a + C)``, as the tables were fitted. On a wire the driver's output
spreads further, because the capacitance behind the wire's resistance charges
late in the edge, when the output stage is in its linear region at the rail that
the edge ends on. That stage is taken as ``Rd`` of the held rail (see Holding
resistance). It adds ``-2 Rd y2`` to the variance and leaves the mean, where
``y1 s + y2 s^2`` is the admittance of the aggressor's tree at the driver's
output with the victim's equivalent capacitance at the coupling node. That is
the shielding of a linear resistance ``Rd`` behind a step. Added to the
variance of the tables' exponential, which stands for the cell's peak rather
than for a source behind a resistance, it is a model and not an exact moment. The
aggressor's own sections from its driver to the coupling node, with its branch,
its receivers and that equivalent capacitance, add their first two moments
``h1`` and ``h2``. Both come from solves with the tree's conductance matrix,
without inductance. The edge's mean is the driver's time constant less ``h1``,
its variance is the square of that time constant plus
``2 h2 - h1^2 - 2 Rd y2``, and the exponential takes the square root of the
variance as its time constant and the rest of the mean as its delay. The delay
moves the peak time only. On the check victims the load is lumped at the
driver's output, so ``y2``, ``h1`` and ``h2`` are zero, the edge is the
area-matched exponential, and the tables keep their fit.

``Rth`` is not used for the shielding, although the reference document's
coupling-node transfer drives the wire through it. ``Rth`` is the slope of the
cell's peak-equivalent time constant over its load, which holds the slowing of
the cell's input stage as well, while the late part of the edge is driven from
the rail, so it overstates the shielding of a long wire.

An edge whose standard deviation passes its mean spreads more than an
exponential of the same area and has no delayed exponential. It is taken as that
area-matched exponential, which meets its mean and joins the delayed exponential
where the delay reaches zero. Points of ``victim_2agg`` and ``one_aggressor``,
whose aggressors carry a 300 um branch near the coupling node, come to it. A long
aggressor coupled near its driver with a large load beyond the coupling node
passes the limit further, and near and past the limit the closed form reads the
glitch far below ngspice. No net file of ``tests/cases`` holds such a point, so
no bench holds that class, and it stands on the pending list with the figures
of the probes that found it.

With the area-matched exponential at every coupling node, ``aggressor_receiver_end``
read 9.6% to 15.3% low at tt. Its coupling node lies behind most of the
aggressor's wire, whose spread delays the edge more than it slows it, and an
exponential of the whole area has the slope of the slowest edge of that area.
``doc/results.rst`` gives the closed form on every net file with the edge as it
stands.

The victim is held by the resistance that draws the same charge as its driver's
held rail along the closed form's own rise at the driver node, found by Brent's
method between ``Rd`` and the chord at the level that the victim's ground
capacitance alone would reach by charge sharing. The rise is that of the
victim's held sections driven through ``Cc`` by the coupling node's edge without
its delay, solved in state space and sampled 401 times up to the zero of its
slope. A rise from rest reads about ``-1e-17 V`` in its first samples, which the
search once refused as no usable trajectory (one point of ten of
``aggressor_receiver_end`` at tt and ff, victims below 375 um). A value below
the rail is read on the curve's first step, mirrored, and a rise that falls past
that step is refused. The two-pole
function is fitted at the receiver, and its first two moments at the driver of
a victim coupled near its receiver start the rise below zero (by 1.2 mV to
2.6 mV before a peak of 24 mV to 30 mV on a 300 um to 1200 um victim, in the
review of commit 10b153b in ``doc/design_review.rst``), which no RC network
does.

The part beyond the aggressor's coupling node is reduced without its
inductance, because the pi of step 3 is matched to an RC network. With the
inductance kept, the third moment of a short wire beyond the node turns
negative once its ``L`` exceeds ``R^2 C``, and the pi then holds a negative
capacitance. On ``quiet_shielded`` at RC corner min that refused every point,
while at ``nom`` the equivalent capacitance came out right by chance (the same
review). A pi with
a negative element is refused. The predicted peak time
is the source's offset after the input's 50% point plus the closed form's peak
time, which is what the sampler measures.

The aggressor's source is looked up on the convention of the aggressor tables.

A receiver pin whose AC figure and step figure differ by more than 1% is
refused at every corner, so the second measurement stands behind every value
that the closed form reads.

A point whose driver models stand on the pending list is marked in
``closed_form.csv`` with the rows that name them. A lookup outside a table is
refused with the net, the point, the edge and the value, and the command exits
non-zero.

Checks of the closed form on nets
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Check
     - Second calculation
     - Bound
   * - Closed-form peak on sampled points (bench ``noise``)
     - ngspice with the extracted cells: 30 unseen points of ``victim_2agg``
       at tt, 20 of ``quiet_shielded``, one of ``quiet_receiver_end``, five
       of ``victim_2agg`` at ss and at ff
     - 10%
   * - Victim function of the sections, quiet line over the first or the last
       30% of a 1200 um victim, held by 150 ohm and 1.5 kohm
     - A state-space solve of the same sections built from the layout's own
       elements
     - 5% or 2 ps
   * - The same spread written in reverse
     - The same solve, which it must miss
     - more than 5% or 2 ps
   * - Capacitance added at each victim node
     - The quiet line's ratio times the layout's own coupling at that node
     - exact
   * - Admittance beyond the aggressor's coupling node
     - The template's own downstream reduction of the same wire as one pi
       section, at 5 ps, 50 ps and 500 ps
     - 5%
   * - Rise at the victim's driver
     - The linear solver on the same held sections, driven through ``Cc`` by
       the same exponential
     - 0.1% of its peak
   * - Peak, ``tx`` and the edge of one point's reduced circuit
     - ``Cc (Rh + R1v)``, the area formula, the edge's moments by sums over the
       aggressor tree's common paths and a partial-fraction sum on a fine grid,
       by hand in the test
     - 0.01%
   * - Peak of one point with driver models whose edges and rails differ
       widely
     - The point's whole linear network with the same models, solved in state
       space (``closed_form.linear_glitch``)
     - 10%
   * - Receiver input capacitance from the AC run
     - The charge that a 10 mV step from the rail draws
     - 0.99 to 1.01

The quiet-line checks run in ``tests/test_closed_form.py``. With
``pytest -s tests/test_closed_form.py`` at commit f95d1fd the sectioned
function is within ratios of 0.42 to 0.73 of its bound on both nets and both
holders, and the reversed spread misses at ratios of 3.79 and 5.56. The linear
network read the closed form 4.5% to 6.7% away from its own peak on two points
whose rising and falling glitches differ by a factor of 3.4 to 3.6. The
receiver checks run in ``tests/test_receivers.py``. With ``pytest -s -m cells
tests/test_receivers.py`` at commit a06a035, at tt, the AC run gives the input A
of ``inv_2`` 4.334 fF at 0 V and 3.690 fF at 1.8 V, and of ``nand3_2`` 4.354 fF
and 3.710 fF, and the step agrees within 0.2%. The two rails differ
by 15%, so a swapped rail fails the window, and so does a factor of 2.

The planted fault ``quiet_cc`` loads every quiet line with its full coupling
capacitance in the net reduction. On ``quiet_shielded``, whose quiet line
mostly floats, the closed form then reads the peaks up to 24.0% (rising) and
30.6% (falling) low on the 20 points of the bench, and the row
``noise_closed_form_quiet_shielded`` fails (sign-off's run of the fault in
``.ci/run`` at commit ec7712b).
