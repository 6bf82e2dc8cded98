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
at commit d1ff8b9, unless a paragraph names another run.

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
     - 0.80%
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
     - +9.3%, -20.0% and -17.4%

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
