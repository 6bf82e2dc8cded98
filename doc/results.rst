Measured cost
=============

The figures below are measured on this bench's own runs. Each table names the
run that made it.

Driver models
-------------

The thevenin bench fits and checks one set at each of the corners tt, ss and
ff. Each deck holds one cell. The holding part of a cell takes one deck of
side-state probes, one DC deck with both rails forced and one deck of the free
copies of its held rails. The edge part takes one coupled deck for each side
state (30 grid points and 13 check points, each a transient with eight copies of
the cell) and two to four decks of the fitted sources as circuits. A set of six
cells is 258 to 301 transients with eight cells each, 12 DC sweeps of 1.6 V to
1.95 V in 1 mV steps, and six transients of free copies. The budget of the
architecture (Sign-off and CI) allows 9 minutes on two cores for about 2,100
short transients at three corners. The tables below were measured when the set
was one piece, with one probe deck and one deck of free copies for every cell.

Sign-off runs the three corners of the bench at the same time, each on a pool of
as many workers as the cores it may use. The table gives ``.ci/run`` on a fresh
clone at commit 5d55543, once on six cores of this machine and once limited to
two (``taskset -c 0,1``). The fit time of each corner is the bench's own figure
``characterise_seconds``, measured while the other corners ran beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Six cores
     - Two cores
   * - Unit tests
     - 54 s
     - 49 s
   * - Sign-off group ``spec`` (benches thevenin, example and steps at tt, ss
       and ff)
     - 356 s
     - 528 s
   * - Driver models at tt, ss and ff, each
     - 316 s to 354 s
     - 249 s to 320 s
   * - ``make test``
     - 431 s
     - 594 s

On two cores the three sets of driver models ran within the 528 s of the
``spec`` group, so they stay within the 9 minutes budgeted. Run one at a time,
with an empty cache, by
``taskset -c 0,1 python3 -c 'from deltanoise import thevenin; thevenin.characterise("tt", jobs=2)'``
on the code of commit 5d55543, a set took 266 s at tt and 415 s at ss, because a
set leaves a core idle while its last and longest deck runs. The longest decks are the coupled
deck of ``buf_8``, whose load grid reaches 4.5 pF, and the deck of the free
copies of the held cells, which needs a largest step of 0.5 ps.

Repeatability
-------------

Two cold runs of ``make demo JOBS=3`` in two fresh clones of commit 909eebf, each
with an empty ``HOME`` and its own three cores (``taskset -c 2,3,4`` and
``taskset -c 5,6,7``), extracted the six cells, fitted the tt set with
``deltanoise thevenin --corner tt`` and sampled 120 points of ``victim_2agg``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Result
     - First clone
     - Second clone
   * - Extracted netlists of the six cells
     - byte-equal
     - byte-equal
   * - Hash of the tt set (``build/thevenin/tt.json``)
     - 285ca5d585d2
     - 285ca5d585d2
   * - SHA-256 of ``build/runs/victim_2agg/tt/rcnom_n120_seed7/points.csv``
     - 3c5f6b38ad24
     - 3c5f6b38ad24
   * - Holding parts, six cells
     - 95 s
     - 98 s
   * - Edge parts, six cells
     - 162 s
     - 169 s
   * - ``make demo``, wall time
     - 12.0 min
     - 12.5 min

The two set files are byte-equal, and so are the two ``points.csv`` files. The
same pair of runs at commit 1f68e6b, before the output capacitance was taken
from a step, gave the set hash 1dbfc2192bb9 and the ``points.csv`` SHA-256
7ca80070fe0c in both clones, and ``.ci/run`` at that commit wrote a
``points.csv`` equal to theirs on two workers, although it fitted the holding
parts of only the sample's three drivers.

``.ci/run`` on a fresh clone of commit 909eebf, with an empty ``HOME``, on two
cores (``taskset -c 0,1``) while the two runs above used the other six cores:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - Time
   * - Python packages
     - 64 s
   * - Unit tests
     - 291 s
   * - Holding parts of the sample's three drivers at tt
     - 58 s
   * - Sample of 120 points of ``victim_2agg`` at tt, less the holding parts
     - 616 s
   * - Sign-off group ``spec`` (benches thevenin, example, steps and wires at
       tt, ss and ff)
     - 802 s
   * - Sign-off group ``faults``
     - 17 s
   * - ``make test``
     - 1797 s

In the ``spec`` group, the thevenin bench at tt read the three holding parts
that the sample had stored and fitted the other three (63 s) and the six edge
parts (340 s). At ss and ff it fitted every part (126 s and 378 s, 92 s and
276 s). Each bench's ``characterise_seconds`` was 416 s at tt, 519 s at ss and
381 s at ff, all three side by side on the two cores. Each set is fitted once.
Before, ``make test`` fitted the whole tt set for the sample (about 215 s on two
cores at commit d4e5992) and sign-off fitted it again, so the sample step now
pays 58 s for its holding parts in place of about 215 s, and the second fit of
the tt holding parts is gone from sign-off. The holding parts cost more than
the architecture's estimate of a minute for six cells on two cores, because
every deck now holds one cell and loads the models once (12 decks a set): 126 s
at ss in sign-off, and 144 s at ss alone on two cores
(``thevenin.characterise(..., parts=("hold",), jobs=2)`` under
``taskset -c 0,1`` at commit 859fb3a).

The unit tests took 291 s on two cores against the architecture's 2 minutes,
more than half over its budget. This is a finding of the issue that made the
step (Sign-off and CI), and it is written in ``doc/design_review.rst``.

Model loading
-------------

Every deck loads a pruned copy of its library section (README, Cache and
runs). The table gives one ngspice run of the kit's ``inv_2`` driven by a 100 ps
ramp into 10 fF, a 1 ns transient at a largest step of 0.1 ps, with the full
section and with the pruned one, from ``python3 benchmarks/model_load.py`` at
commit b496914 on one core. The pruned run's time includes its transient.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Full section
     - Pruned
     - Delay, both libraries
   * - tt
     - 6.30 s
     - 0.47 s
     - 5.655281e-11 s
   * - ss
     - 7.62 s
     - 0.69 s
     - 7.458837e-11 s
   * - ff
     - 6.87 s
     - 0.43 s
     - 3.901123e-11 s

One deck of each kind at tt, ss and ff gives the same measured figures with both
libraries, to the last digit that ngspice writes, and every waveform file of
those runs is byte-equal (``tests/test_pruned_decks.py``).

Time steps
----------

Each deck kind takes the largest step at which a run at a quarter of it moves no
figure by more than 0.2%, on one point of each kind at tt, ss and ff
(``python3 benchmarks/step_study.py``, at commit 064ebba for the probe, rail,
receiver, fitted-source and sample decks, and at commit 3df4a61, after the
glitch peak was taken at its sample where ngspice cuts its step, for the held
copies and the aggressor decks). The points are those of ``buf_8``, whose
figures move most, the fastest fitted sources of ``buf_8``, ``inv_2``'s input
at both levels, and the fastest point of ``victim_2agg``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 26 14 24

   * - Deck kind
     - Old step
     - Largest move at the old step, tt / ss / ff
     - New step
     - Largest move at the new step
   * - Side-state probe
     - 20 ps
     - 0.255 / 0.484 / 0.127%
     - 5 ps
     - 0.072 / 0.037 / 0.112%
   * - Fitted source as a circuit
     - 0.52 ps to 0.68 ps
     - 0.209 / 0.035 / 0.377%
     - 0.26 ps to 0.34 ps
     - 0.112 / 0.028 / 0.047%
   * - Held rail, step and swing
     - 0.1 ps
     - 0.091 / 0.009 / 0.099%
     - 0.1 ps
     - the same
   * - Receiver
     - 0.1 ps
     - 0.125 / 0.124 / 0.126%
     - 0.1 ps
     - the same
   * - Sample, both passes
     - a twentieth of the faster edge
     - 0.022 / 0.013 / 0.017%
     - the same
     - the same
   * - Held copies
     - 0.5 ps
     - 0.016 / 0.060 / 0.004%
     - 2 ps
     - 0.032 / 0.033 / 0.035%
   * - Coupled aggressor decks
     - 20 ps
     - 0.554 / 0.290 / 0.302%
     - 20 ps, not met
     - 2.5 ps would give 0.165 / 0.143 / 0.200%

The held copies first seemed not to converge: their peaks moved 1.1% to 2.8%
between 0.5 ps and 0.125 ps. The glitch of a held output under a 30 ps ramp
peaks at the ramp's end, where ngspice places a point and cuts its next step to
a small fraction, and the parabola through the three samples there read 1.4%
above every sample. The peak is now taken at its sample wherever the two steps
around it differ by more than a factor of two, and the held copies meet the
limit up to 4 ps (0.076%). The aggressor decks miss at 20 ps, 10 ps and 5 ps
(0.37% at 5 ps, tt), and the edge parts of the six cells at 2.5 ps took 568 s
at tt on two cores against 160 s at 20 ps (``taskset -c 4,5`` and ``taskset -c
2,3`` at commit 4c557a0), so they keep 20 ps and stand on the pending list.

CI steps with the pruned libraries
----------------------------------

The table gives ``.ci/run`` on fresh clones with an empty ``HOME`` on two cores
(``taskset -c 0,1``) of this eight-core machine, before the pruned libraries at
commit e6bfa9a and after them at commit 2aeeaaa, beside the architecture's
budget (Sign-off and CI). Other work ran on the other cores during both runs.
The run at 2aeeaaa also holds the converged steps, the interior points of the
aggressor check and the noise bench on every net file, and it ended with exit 0
in 27 minutes against 40.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Step
     - e6bfa9a
     - 2aeeaaa
     - Budget
   * - Python packages
     - 46 s
     - 44 s
     - 1 min
   * - Unit tests
     - 58 s (1007 cases)
     - 71 s (1130 cases)
     - 1.5 min
   * - Cell tests
     - 132 s (43 cases)
     - 250 s (68 cases)
     - 3.5 min
   * - Extraction of six cells
     - 6 s
     - 4 s
     - 0.5 min
   * - Driver models, three sets one after another
     - 1046 s
     - 551 s
     - 8 min
   * - Sample of 120 points of ``victim_2agg`` at tt
     - 597 s
     - 291 s
     - 5 min
   * - Sign-off group ``spec``
     - 412 s (79 rows)
     - 333 s (88 rows)
     - 7 min
   * - Sign-off group ``faults``
     - 82 s
     - 72 s
     - 5 min
   * - ``make test``
     - 2336 s
     - 1572 s
     -

The driver models stay over the issue's expectation of 6 minutes for three
sets. Their edge parts take 146 s to 158 s a set, of which the interior check
points add about a third (the tt set's edges took 186 s with them and 136 s
without in the run of the section on the driver checks off the grid), and the
holding parts 26 s to 32 s. The cell tests are 19% over their budget, because the comparison of
pruned and full libraries runs 21 decks with the full library.

CI steps against the budget
---------------------------

``.ci/run`` prints the time of each step of ``make test`` and, from sign-off's
own report and log folders, the time of each sign-off group and of each fault
entry. The table gives ``.ci/run`` on a fresh clone of commit ec7712b with an
empty ``HOME``, on two cores (``taskset -c 4,5``), beside the architecture's
budget (Sign-off and CI). Another CI run used two other cores for its first 17
minutes. It ended with exit 0 in 37 minutes.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Step
     - Measured
     - Budget
     - Over
   * - Python packages
     - 68 s
     - 1 min
     - 13%
   * - Unit tests (``pytest -m "not cells"``, 1007 cases)
     - 70 s
     - 2 min
     -
   * - Cell tests (``pytest -m cells``, 43 cases)
     - 179 s
     - none
     -
   * - Extraction of the six cells
     - 6 s
     - 1 min
     -
   * - Driver models at tt, ss and ff, the three side by side
     - 1187 s
     - 9 min
     - 120%
   * - Sample of 120 points of ``victim_2agg`` at tt
     - 408 s
     - 9 min
     -
   * - Sign-off group ``spec`` (benches thevenin, which reads the stored sets,
       example, steps, wires, and noise at tt, ss and ff)
     - 238 s
     - 5 min (noise rows)
     -
   * - Sign-off group ``faults``
     - 39 s
     - 5 min
     -
   * - ``make test``
     - 2130 s
     -
     -

The driver models are the one step more than half over its budget. Before this
change sign-off fitted them inside its ``spec`` group, two corners at a time,
and the group took 607 s to 755 s with the example, steps and wires benches
(``.ci/run`` at 66ca9e8 and e310970). Fitted in ``make test`` one after another
they took 1234 s (``.ci/run`` at 69121a7, with another CI run on two other
cores), and side by side 1100 s and 1187 s (at f95d1fd and ec7712b). One set
alone took 337 s on two idle cores and kept them 79% busy (``deltanoise thevenin
--corner ss --jobs 2`` at f95d1fd, 530 s of user time), so the three need about
17 minutes on two cores, and the budget's 9 minutes do not hold them. Three sets
at a time ran their holding decks about four times slower than one, so ``make
test`` now fits them one after another. The whole run stays at 37 to 46
minutes of the 60.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Fault entry, or sign-off's run without a fault, from its first command
       to its last file
     - Time
   * - ``mutual_sign`` (patch applied, row ``example_peak`` run)
     - 6.2 s
   * - ``long_holder`` (netlist copied, comparison run)
     - 0.9 s
   * - ``quiet_cc`` (patch applied, row ``noise_closed_form_quiet_shielded`` run
       at tt, every transistor-level deck read from the cache)
     - 33.3 s
   * - Run without a fault (``clean-c940398e``)
     - 0.8 s

The spans overlap, so they do not add up to the group's 39 s. Before sign-off's
netlist wrapper was digested without its own include paths, ``quiet_cc`` took
206 s, because its copy of the project ran every deck again (``.ci/run`` at
69121a7).

Warm runs
---------

A warm command reads its cache entries and its driver set and simulates
nothing, so its time is what the bench spends outside ngspice. ``make
benchmark`` measures it on a scratch project under ``build/benchmark/``. It
times each kit Liberty parsed from its text against the stored parse, then runs
the CI's sample of ``victim_2agg`` (``deltanoise sample --net
tests/cases/victim_2agg.yaml --corner tt --n 120 --seed 7 --jobs 2``) twice, first
with every cache empty and then again on what the first run stored, and checks
that both write the same ``points.csv``. The table gives ``make benchmark
JOBS=2`` in a fresh clone of commit fc980cc under ``taskset -c 6,7``, while
``.ci/run`` used cores 0 and 1 throughout and two runs of the tests used cores 2
to 5 for the first three minutes.

.. list-table::
   :header-rows: 1
   :widths: 55 25

   * - Figure
     - Value
   * - Cold sample (extracted cells only; holding parts, Liberty store and
       every deck to run)
     - 683 s
   * - Warm sample, the same command on the stored results
     - 4.97 s
   * - Cold over warm
     - 137
   * - SHA-256 of ``points.csv``, cold and warm
     - 06188ba10b15, equal

The same benchmark at commit afe6129, before each command hashed the kit files
that it reads, gave 696 s cold and 4.09 s warm (170 times), with the same
``points.csv``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Kit Liberty
     - Size
     - Parse of the text
     - Parse and store
     - Six cells read back
   * - tt
     - 12.8 MB
     - 2.49 s
     - 2.97 s
     - 0.011 s
   * - ss
     - 12.9 MB
     - 2.53 s
     - 2.94 s
     - 0.011 s
   * - ff
     - 12.9 MB
     - 2.56 s
     - 3.00 s
     - 0.011 s

Each command still hashes each kit Liberty that it reads, about 0.08 s a file.
The Liberty reader of PyPI's ``liberty-parser`` was not measured beside the
stored parse, because installing a package only to time it is outside the
project's rule for registries. The stored parse was kept because it leaves
under 0.1 s a file.

Where the warm time goes was measured by timing the steps of the warm sample in
one process, five times, on the stored results of the benchmark above. The
imports take 1.9 s to 2.6 s, of which ``scipy.stats`` (for its Latin hypercube)
takes 1.6 s to 1.9 s. The rest of the command takes 1.1 s to 1.9 s: the 120
points' layouts and settle times 0.41 s to 0.60 s, the net file with its
Liberty lookups and hashes 0.21 s to 0.39 s, the holding parts' keys with the
resolved header 0.19 s to 0.36 s, the cache keys of the 24 decks 0.10 s to
0.21 s, the deck texts 0.08 s to 0.18 s and the rows of ``points.csv`` 0.09 s to
0.15 s. A first run after the model files have left the page cache pays up to
0.7 s more to hash them.

Sampling
--------

A point of ``victim_2agg`` runs six transients of three wires of eight
sections, a branch, and seven extracted cells. The figures below come from
``deltanoise sample`` on the code of commit 7651c72, with an empty cache, at
tt and RC corner ``nom``. The largest step that the step rule gave ran from
1.1 ps to 19.9 ps (median 6.8 ps), and the windows from six times 152 ps to six
times 291 ps past the last input ramp.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Batched decks (ten points)
     - One deck a point
   * - Time of 20 points on one core
     - 162 s
     - 515 s
   * - Points per second on one core
     - 0.123
     - 0.039
   * - Model loads a deck
     - 1
     - 1
   * - Time per point on one core
     - 8.1 s
     - 25.8 s

The two runs of 20 points (``deltanoise sample --net
tests/cases/victim_2agg.yaml --corner tt --n 20 --seed 7 --jobs 1 --per-deck
10``, and the same with ``--per-deck 1``) ran side by side on cores 4 and 5
(``taskset``). Each pass of a point runs in its own deck when a deck holds one
point, so the difference is 36 model loads. From the two totals, a model load
takes 9.8 s and a transient at the step of the step rule 1.0 s, with the
``reset`` that precedes it.

The whole CI sample (``--n 120 --seed 7 --jobs 2``, 720 transients in 24 decks)
took 530 s on two cores (``taskset -c 2,3``) while four other ngspice runs used
four other cores of the machine. The architecture's budget for this step is 9
minutes on two cores.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step of ``.ci/run`` at commit d4e5992, two cores (``taskset -c 0,1``)
     - Time
   * - Python packages
     - 50 s
   * - Unit tests
     - 113 s
   * - Extraction of the six cells
     - 4 s
   * - Driver models at tt for the sample (the rest of ``make test`` less
       its timed steps)
     - about 215 s
   * - Sample of 120 points of ``victim_2agg`` at tt
     - 331 s
   * - Sign-off group ``spec`` (benches thevenin, example, steps and wires at
       tt, ss and ff)
     - 518 s
   * - Sign-off group ``faults``
     - 12 s
   * - ``make test``
     - 1196 s

The sample needs the driver models of the tt set for its windows, so ``make
test`` fits them with ``deltanoise thevenin --corner tt`` before it samples. A set
took 266 s at tt on two cores (driver models above). Sign-off fits the same set
again from its own model header, which differs from the bench's in text, so the
cache cannot serve it. These 3.5 to 4.5 minutes are a CI step that the architecture's
budget did not price. The steps built so far come to 21 minutes of the 60 on
two cores.

Four points of ``quiet_shielded`` at tt (``deltanoise sample --net
tests/cases/quiet_shielded.yaml --corner tt --n 4 --seed 11 --jobs 1``, on the
code of commit 61bada8 with its 20 sections) took 190 s on one core, because
the quiet line's slow mode (1.8 ns to 2.0 ns) sets windows of 11 ns to 12.5 ns
at a largest step of 1.1 ps to 1.9 ps. The same run gives the quiet line's
``Ceq / Cc`` as 0.428 to 0.439 at the rising aggressor edge (its time constant
44 ps to 47 ps at the coupling node) and 0.406 to 0.413 at the falling one (27 ps
to 28 ps). The quiet line of ``victim_2agg``, held by ``inv_2``, has 0.934 to
0.996 over the CI sample at commit 7651c72.

Aggressor check off the grid
----------------------------

The aggressor check holds the closed form with the interpolated source to the
cell's glitch peak at eight interior points of each cell and edge, beside the
four grid corners and the centre (``doc/method.rst``, Aggressor tables). The
table gives the worst error over the interior points and the five check victims,
with its input slew in ps, load in fF and victim time constant in ps. Each set
was fitted with an empty part store by ``taskset -c 6,7 deltanoise thevenin
--corner C --jobs 2`` on the code of commit 9733976, which reads the same parts
back.

.. list-table::
   :header-rows: 1
   :widths: 16 10 25 25 24

   * - Cell
     - Edge
     - tt
     - ss
     - ff
   * - ``inv_2``
     - rise
     - -1.68% (283, 12.0, 5)
     - +1.77% (89, 87.7, 320)
     - -1.96% (283, 12.0, 5)

   * - ``inv_2``
     - fall
     - -3.15% (141, 12.0, 5)
     - -3.35% (283, 12.0, 5)
     - -1.99% (89, 4.44, 5)

   * - ``nand3_2``
     - rise
     - -1.47% (283, 11.1, 5)
     - +1.39% (89, 76.4, 320)
     - -1.91% (283, 11.1, 5)

   * - ``nand3_2``
     - fall
     - -3.18% (283, 11.1, 5)
     - -1.50% (283, 11.1, 320)
     - -2.09% (141, 11.1, 5)

   * - ``a21oi_1``
     - rise
     - -1.26% (89, 1.40, 320)
     - +1.80% (32, 5.45, 20)
     - -1.43% (89, 1.40, 320)

   * - ``a21oi_1``
     - fall
     - -2.10% (283, 5.45, 80)
     - -2.52% (283, 5.45, 5)
     - +3.68% (141, 5.45, 5)

   * - ``mux2_1``
     - rise
     - -1.09% (89, 3.64, 320)
     - +1.17% (89, 48.2, 320)
     - -1.04% (89, 3.64, 320)

   * - ``mux2_1``
     - fall
     - -1.19% (89, 48.2, 320)
     - -1.49% (89, 20.4, 320)
     - -1.16% (89, 48.2, 320)

   * - ``ebufn_2``
     - rise
     - -1.12% (89, 3.21, 320)
     - +1.05% (89, 33.0, 320)
     - -0.98% (71, 6.97, 320)

   * - ``ebufn_2``
     - fall
     - +0.80% (89, 3.21, 20)
     - -1.02% (89, 33.0, 320)
     - -0.69% (283, 6.97, 80)

   * - ``buf_8``
     - rise
     - +3.85% (89, 1940, 1000)
     - +3.99% (89, 1940, 1000)
     - +4.10% (89, 1940, 1000)

   * - ``buf_8``
     - fall
     - +4.77% (89, 1940, 320)
     - +5.28% (89, 1940, 320)
     - -4.59% (283, 67.1, 80)

Every interior point meets the 5% bound except ``buf_8`` falling at ss, which
reads +5.28% at the midpoint of its last load interval (837 fF to 4.5 pF) and
stands on ``signoff/pending``. In 30 of the 36 cases the worst interior point
is also the worst of the whole check. In the other six the worst lies on a grid
corner, less than 0.2 points beyond the interior's worst. Two other interpolations were put beside the stored peaks of the
interior points without a new fit. Interpolating the fitted coupling-node time
constant and taking ``tr`` from the closed form's fixed point at the looked-up
load read ``buf_8`` falling at -6.62% at ss and -5.83% at tt. Interpolating in
the logarithm of the load read -7.86% and -7.90%. Both are worse than the
present interpolation of ``Rth``, ``tr`` and the offset apart, so the fit is
kept.

The interior points add 48 coupled transients to a set of six decks (258 in
place of 210). At tt on cores 6 and 7, the edge parts took 136 s before and
186 s after, and the whole set 211 s and 243 s. The heaviest interior point of
``buf_8`` (1940 fF) lies in its longest deck, so the time grows by more than
the count of transients. At ss and ff the sets took 320 s and 241 s (edge parts
249 s and 190 s).

The closed form on every net file
---------------------------------

The bench ``noise`` holds the closed form on every net file of ``tests/cases``
with an active aggressor. The table gives the peak error in percent of the
ngspice figure, median and worst per edge, from the bench's own run in
``.ci/run`` at commit 2aeeaaa (seeds 1031 for the unseen points of
``victim_2agg``, 7 for ``quiet_shielded``, 1035 for the other nets at tt and 1033
at ss and ff, glitch runs only but for the unseen points). No point was refused
and none failed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 20 20

   * - Net
     - Corner
     - Points
     - Rise, median / worst
     - Fall, median / worst
   * - ``victim_2agg``
     - tt
     - 30 unseen
     - +3.62 / +3.85
     - +2.45 / +5.27
   * - ``victim_2agg``
     - ss
     - 5
     - -0.77 / -3.19
     - +1.73 / +5.41
   * - ``victim_2agg``
     - ff
     - 5
     - +4.00 / +4.60
     - +2.05 / +5.55
   * - ``quiet_shielded``
     - tt
     - 20
     - +8.47 / +8.98
     - +8.41 / +8.59
   * - ``quiet_shielded``
     - ss
     - 5
     - +6.82 / +7.22
     - +8.09 / +8.33
   * - ``quiet_shielded``
     - ff
     - 5
     - +8.41 / +8.97
     - +8.90 / +8.97
   * - ``quiet_receiver_end``
     - tt
     - 10
     - +5.55 / +5.55
     - +6.26 / +6.27
   * - ``quiet_receiver_end``
     - ss
     - 5
     - +5.04 / +5.04
     - +5.73 / +5.73
   * - ``quiet_receiver_end``
     - ff
     - 5
     - +5.78 / +5.80
     - +7.42 / +7.42
   * - ``quiet_driver_end``
     - tt
     - 10
     - +7.02 / +7.02
     - +6.00 / +6.00
   * - ``quiet_driver_end``
     - ss
     - 5
     - +5.62 / +5.62
     - +5.10 / +5.10
   * - ``quiet_driver_end``
     - ff
     - 5
     - +7.63 / +7.65
     - +7.07 / +7.07
   * - ``aggressor_receiver_end``
     - tt
     - 10
     - +7.11 / +8.05
     - +3.82 / +5.22
   * - ``aggressor_receiver_end``
     - ss
     - 5
     - +4.04 / +5.12
     - +2.56 / +3.03
   * - ``aggressor_receiver_end``
     - ff
     - 5
     - +7.78 / +8.52
     - +2.89 / +4.40
   * - ``one_aggressor``
     - tt
     - 10
     - +2.23 / +2.77
     - +6.12 / +7.54
   * - ``one_aggressor``
     - ss
     - 5
     - -3.54 / -4.39
     - +5.67 / +8.10
   * - ``one_aggressor``
     - ff
     - 5
     - +1.92 / +2.82
     - +5.84 / +8.24


The closed form on the nets
---------------------------

The bench ``noise`` puts the closed form beside transistor-level runs of the
nets at each corner. The table gives its median and worst errors in percent of
the ngspice figure, per edge. The samples were run by ``signoff sim
signoff/deltanoise.toml noise --corner C`` at commit 10b153b for tt, ss and ff,
and the closed form was put beside them again by ``deltanoise predict --net NET
--corner C`` with the sample's ``--n``, ``--seed`` and ``--runs`` at commit
f95d1fd, whose sampler is the same. The bound of 10% holds the peak only, and
width and peak time are stretch rows.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - Net, corner, points
     - Edge
     - Peak, median / worst
     - Width, median / worst
     - Peak time, median / worst
   * - ``victim_2agg``, tt, 30 unseen
     - rise
     - +1.49 / +2.13
     - -6.08 / -9.59
     - -5.31 / -9.76
   * -
     - fall
     - +0.89 / +4.20
     - +6.67 / +12.26
     - +4.24 / +7.69
   * - ``quiet_shielded``, tt, 20
     - rise
     - +4.23 / +4.90
     - +1.12 / +2.24
     - +3.31 / +4.13
   * -
     - fall
     - +4.38 / +4.87
     - +5.32 / +6.43
     - +8.11 / +8.86
   * - ``quiet_receiver_end``, tt, 1
     - rise
     - +1.27
     - +2.84
     - +0.26
   * -
     - fall
     - +2.14
     - +6.79
     - +4.60
   * - ``victim_2agg``, ss, 5
     - rise
     - -2.10 / -3.88
     - -12.56 / -14.60
     - -14.82 / -17.25
   * -
     - fall
     - +0.43 / +4.51
     - +9.96 / +14.88
     - +4.09 / +4.96
   * - ``victim_2agg``, ff, 5
     - rise
     - +1.28 / +1.51
     - -9.81 / -12.08
     - -7.46 / -17.06
   * -
     - fall
     - +0.29 / +4.29
     - +8.51 / +12.54
     - +4.53 / +7.43

No point was refused and none uses a driver model of the pending list. The
widths and peak times of ``victim_2agg`` miss 10% at some points of every
corner, with the rising glitches short and early and the falling
ones wide and late. The sources are fitted to the peak on a one-pole check
victim, so the shape of the coupling-node edge after its area match is not
theirs to hold.

The split of the error on two points of each net at tt comes from
``benchmarks/closed_form_split.py``, which solves each point's whole linear
network in state space with the closed form's own driver models (the fitted
source behind ``Rth``, the victim's holding resistance, each quiet line's
``Rd``, every receiver and held driver as its capacitance). The part between
ngspice with the cells and that network is the driver models', and the rest is
the reduction's (the pi sections of the aggressor, the coupling lumped at one
node, the two kept poles and the area-matched edge).

.. list-table::
   :header-rows: 1
   :widths: 28 10 20 20 20

   * - Net, point
     - Edge
     - Peak error
     - Driver models
     - Reduction
   * - ``victim_2agg``, unseen point 0
     - rise
     - +1.23%
     - +4.85%
     - -3.62%
   * -
     - fall
     - +0.55%
     - +2.15%
     - -1.60%
   * - ``victim_2agg``, unseen point 1
     - rise
     - +2.13%
     - +5.71%
     - -3.58%
   * -
     - fall
     - +2.58%
     - +3.05%
     - -0.47%
   * - ``quiet_shielded``, point 0
     - rise
     - +4.10%
     - +2.66%
     - +1.44%
   * -
     - fall
     - +4.30%
     - +0.05%
     - +4.24%
   * - ``quiet_shielded``, point 1
     - rise
     - +4.57%
     - +2.94%
     - +1.63%
   * -
     - fall
     - +4.45%
     - -0.08%
     - +4.52%

The rows come from ``python3 benchmarks/closed_form_split.py --net victim_2agg
--n 30 --seed 1031`` and ``--net quiet_shielded --n 20 --runs glitch``, with
``--points 0,1``, at commit f95d1fd on the samples of the runs above. On
``victim_2agg`` the driver models read the rising peak 4.9% to 5.7% high, which
is the ``buf_8`` rise source, and the reduction takes 3.6 points of it back. On
``quiet_shielded`` the driver models are within 3% and the reduction adds 1.4 to
4.5 points.

Every net file with an active aggressor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``aggressor_receiver_end`` couples its ``buf_8`` aggressor over the far 40% of a
300 um to 1300 um victim, with a branch at 0.9 of the aggressor. With the
area-matched exponential at the coupling node (commit aadd0bf) its ten points of
seed 2501 at tt read the rising peaks -13.53% in the median and -15.30% at
worst, and the falling peaks -14.45% and -15.04%. A probe at commit e6bfa9a read
-15.5% at ff, with one point of ten refused at tt and at ff and one failed at ss.

The split below replaces one part of the closed form at a time with its exact
counterpart, in the order of the columns, and gives each part in points of the
sampled peak, so that the parts add up to the peak error. The branch takes the
whole capacitance beyond the aggressor's coupling node, which is its exact first
moment. The victim function is the victim's own sections in state space, driven
through ``Cc`` by the closed form's edge. The source drives the same sections
with the cells' own coupling-node waveform from a run of the point's deck with
every driver output probed. The split position drives the point's whole linear
network from the cells' own aggressor output, so that the coupling lies along
its window with the mutuals. The holding forces every holder's output to its
cell's own waveform, and the receivers are what is left against the sample. The
last two columns give the older split into driver models and reduction, from the
whole linear network with the closed form's own driver models.

Before the change, from ``python3 benchmarks/closed_form_split.py --net
aggressor_receiver_end --n 10 --seed 2501 --runs glitch --points 0,3,5,7`` at
commit fec2a4d, at tt:

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 9 9 9 9 9 9 9 9

   * - Point
     - Edge
     - Peak error
     - Branch
     - Victim function
     - Source
     - Split position
     - Holding
     - Receivers
     - Driver models
     - Reduction
   * - 0
     - rise
     - -14.82%
     - +0.00
     - -0.07
     - -13.96
     - -1.67
     - -0.01
     - +0.89
     - -6.72
     - -8.10
   * - 
     - fall
     - -14.77%
     - +0.01
     - -0.12
     - -13.53
     - -1.62
     - +0.14
     - +0.36
     - -6.58
     - -8.19
   * - 3
     - rise
     - -11.82%
     - +0.01
     - -0.06
     - -11.43
     - -0.73
     - -0.02
     - +0.42
     - -5.24
     - -6.58
   * - 
     - fall
     - -14.14%
     - +0.01
     - -0.11
     - -13.65
     - -1.35
     - +0.43
     - +0.53
     - -8.35
     - -5.80
   * - 5
     - rise
     - -9.62%
     - +0.01
     - -0.06
     - -9.40
     - -0.48
     - +0.01
     - +0.30
     - -6.21
     - -3.41
   * - 
     - fall
     - -11.77%
     - +0.02
     - -0.08
     - -11.86
     - -1.21
     - +0.76
     - +0.59
     - -6.88
     - -4.90
   * - 7
     - rise
     - -15.30%
     - +0.00
     - -0.07
     - -14.27
     - -1.99
     - -0.01
     - +1.03
     - -6.61
     - -8.70
   * - 
     - fall
     - -14.16%
     - +0.00
     - -0.13
     - -12.76
     - -1.71
     - +0.10
     - +0.34
     - -5.27
     - -8.89

Nearly all of the error lies on the edge at the coupling node, and the driver
models read with the linear network hide that, because the fitted source is an
equivalent of the cell for the closed form's own edge and not for a linear
network. After the change (``doc/method.rst``), from the same command at commit
c1b4e86 on the same points, sampled again with the windows of that commit:

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 9 9 9 9 9 9 9 9

   * - Point
     - Edge
     - Peak error
     - Branch
     - Victim function
     - Source
     - Split position
     - Holding
     - Receivers
     - Driver models
     - Reduction
   * - 0
     - rise
     - +7.76%
     - +0.00
     - -0.13
     - +8.65
     - -1.68
     - +0.02
     - +0.89
     - -6.69
     - +14.45
   * - 
     - fall
     - +3.18%
     - +0.00
     - -0.23
     - +4.44
     - -1.63
     - +0.23
     - +0.36
     - -6.48
     - +9.66
   * - 3
     - rise
     - +4.64%
     - +0.01
     - -0.09
     - +5.02
     - -0.74
     - +0.02
     - +0.42
     - -5.19
     - +9.84
   * - 
     - fall
     - +4.33%
     - +0.01
     - -0.20
     - +4.72
     - -1.36
     - +0.64
     - +0.53
     - -8.12
     - +12.46
   * - 5
     - rise
     - +2.98%
     - +0.01
     - -0.07
     - +3.18
     - -0.48
     - +0.05
     - +0.30
     - -6.16
     - +9.13
   * - 
     - fall
     - +4.67%
     - +0.01
     - -0.12
     - +4.38
     - -1.21
     - +1.02
     - +0.59
     - -6.63
     - +11.30
   * - 7
     - rise
     - +8.12%
     - +0.00
     - -0.14
     - +9.21
     - -1.99
     - +0.02
     - +1.03
     - -6.58
     - +14.70
   * - 
     - fall
     - +2.76%
     - +0.00
     - -0.23
     - +4.20
     - -1.72
     - +0.17
     - +0.34
     - -5.19
     - +7.95

The edge now reads the peak 3.2 to 9.2 points high, most on the rising glitches,
whose source holds the larger ``Rth``, and the other parts stand where they
stood. On ``quiet_shielded`` the same split at seed 2502 puts +1.9 to +4.2
points on the edge and about +2 points each on the victim function and the split
position.

The nets below were sampled by ``deltanoise sample --net NET --corner C --runs
glitch`` and reduced by ``deltanoise predict --net NET --corner C --runs glitch``
at commit c1b4e86, with ``--n 10 --seed 2511`` at tt and ``--n 5 --seed 2512``
at ss and ff, RC corner nom. Ten points of ``aggressor_receiver_end`` at seed
2501 read +7.20% / +8.12% (rise) and +3.78% / +4.67% (fall) at tt, +4.43% /
+5.11% and +2.52% / +3.03% at ss, where two of them had failed on their window
before, and +8.19% / +8.54% and +2.41% / +4.82% at ff.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 27 27

   * - Net, corner
     - Points
     - Edge
     - Peak, median / worst
     - Refused or failed
   * - ``aggressor_receiver_end``, tt
     - 10
     - rise
     - +6.93 / +8.17
     - none
   * -
     -
     - fall
     - +3.92 / +5.30
     -
   * - ``victim_2agg``, tt
     - 10
     - rise
     - +3.67 / +3.76
     - none
   * -
     -
     - fall
     - +2.18 / +5.30
     -
   * - ``quiet_shielded``, tt
     - 10
     - rise
     - +8.58 / +9.09
     - none
   * -
     -
     - fall
     - +8.39 / +8.59
     -
   * - ``quiet_receiver_end``, tt
     - 10
     - rise
     - +5.58 / +5.59
     - none
   * -
     -
     - fall
     - +6.26 / +6.27
     -
   * - ``quiet_driver_end``, tt
     - 10
     - rise
     - +7.06 / +7.06
     - none
   * -
     -
     - fall
     - +5.99 / +6.00
     -
   * - ``one_aggressor``, tt
     - 10
     - rise
     - +2.32 / +2.94
     - none
   * -
     -
     - fall
     - +6.01 / +7.88
     -
   * - ``aggressor_receiver_end``, ss
     - 5
     - rise
     - +4.46 / +5.08
     - none
   * -
     -
     - fall
     - +2.52 / +2.81
     -
   * - ``victim_2agg``, ss
     - 5
     - rise
     - -1.35 / -3.34
     - none
   * -
     -
     - fall
     - +2.30 / +5.39
     -
   * - ``quiet_shielded``, ss
     - 5
     - rise
     - +6.78 / +7.10
     - none
   * -
     -
     - fall
     - +8.22 / +8.29
     -
   * - ``quiet_receiver_end``, ss
     - 5
     - rise
     - +5.04 / +5.04
     - none
   * -
     -
     - fall
     - +5.73 / +5.73
     -
   * - ``quiet_driver_end``, ss
     - 5
     - rise
     - +5.62 / +5.62
     - none
   * -
     -
     - fall
     - +5.10 / +5.10
     -
   * - ``one_aggressor``, ss
     - 5
     - rise
     - -3.76 / -4.69
     - none
   * -
     -
     - fall
     - +5.81 / +8.12
     -
   * - ``aggressor_receiver_end``, ff
     - 5
     - rise
     - +8.21 / +8.38
     - none
   * -
     -
     - fall
     - +2.40 / +4.17
     -
   * - ``victim_2agg``, ff
     - 5
     - rise
     - +3.85 / +4.52
     - none
   * -
     -
     - fall
     - +2.33 / +5.60
     -
   * - ``quiet_shielded``, ff
     - 5
     - rise
     - +8.34 / +9.04
     - none
   * -
     -
     - fall
     - +8.86 / +8.95
     -
   * - ``quiet_receiver_end``, ff
     - 5
     - rise
     - +5.78 / +5.80
     - none
   * -
     -
     - fall
     - +7.41 / +7.42
     -
   * - ``quiet_driver_end``, ff
     - 5
     - rise
     - +7.63 / +7.65
     - none
   * -
     -
     - fall
     - +7.06 / +7.07
     -
   * - ``one_aggressor``, ff
     - 5
     - rise
     - +1.59 / +2.69
     - none
   * -
     -
     - fall
     - +5.89 / +8.31
     -

Every sampled point met the bound of 10% on both edges at each corner, and no
point was refused or failed. The change moves the nets whose coupling node lies near the
aggressor's driver up by 2 to 4 points. On the ten points of seed 2502 at tt of
each, the area-matched exponential put back in place of the edge reads the
rising peaks of ``quiet_shielded`` +4.28% in the median against +8.44%, of
``quiet_driver_end`` +2.59% against +7.06%, of ``quiet_receiver_end`` +1.40%
against +5.58%, of ``victim_2agg`` +1.55% against +3.66% and of
``one_aggressor`` -0.01% against +2.41%, so ``quiet_shielded`` is the net
nearest the bound, at +9.09%. The
holding search refused no glitch of 200 points of ``aggressor_receiver_end``
(seeds 1 to 20 of ten points) at tt, ss or ff, where it had refused 22 glitches
of 19 points at tt before (``closed_form.glitch`` on the drawn points, without a
sample).

The source tables are looked up at the aggressor's own capacitance, the
convention on which they were fitted. The same 30 unseen points with the
coupling to the victim added to the lookup load (``closed_form.predictions``
with ``convention="with_coupling"``, at commit f95d1fd) read the rising peaks
+0.89% in the median and +1.61% at worst, against +1.49% and +2.13% on the
fitted convention, and the falling peaks +0.92% and +4.25% against +0.89% and
+4.20%. Both conventions stay well inside the bound, and the fitted one is kept.

The bench prints the closed form's time a point and the sample's wall time a
point beside each other. In the run of the table above (``.ci/run`` at ec7712b,
two workers on two cores), the 30 unseen points of ``victim_2agg`` took 3.34 s
of wall time a point for their six transistor-level runs, 6.7 core seconds,
and the closed form 0.40 s a point on one core for both glitches, 17 times less.
Against the two glitch runs alone the closed form saves less: 0.64 s against
1.96 core seconds a point on ``quiet_shielded`` (3 times) and 0.70 s against
3.81 core seconds on the one point of ``quiet_receiver_end``. Most of the closed
form's time goes into the holding search, which solves the point again at each
resistance that it tries.

The surrogate on the unseen points
----------------------------------

``deltanoise fit --net victim_2agg --corner tt --n 120 --seed 7 --jobs 4`` at
commit 752a9e0 (``taskset -c 4,5,6,7``) trained the surrogate on the 120 points
of seed 7 and held it to the 30 unseen points of seed 1031. Cross-validation
left the push-out of the falling edge with less than 20% margin (0.920 of its
bound), so one round of 30 points was added, after which its worst was 0.375.
The table gives the kept model's errors on the unseen points, in mV for the peak
and in ps otherwise, with the worst error over its bound beside them. The noise
bench, run with sign-off's tt header and netlist at commit bcace25, read the
same models and printed the same worst errors on its own simulation of the
same 30 points (``surrogate_peak_error_mv_rise`` 0.0958,
``surrogate_peak_error_mv_fall`` 0.136, ``surrogate_width_ratio_rise``
0.00994, ``surrogate_width_ratio_fall`` 0.0556,
``surrogate_pushout_ratio_rise`` 0.0528, ``surrogate_pushout_ratio_fall``
0.169).

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 18 18 24

   * - Figure
     - Edge
     - Kept model
     - Worst error
     - Median error
     - Worst over the bound
   * - Peak
     - rise
     - closed form as input
     - 0.096 mV
     - 0.013 mV
     - 0.006
   * - Peak
     - fall
     - closed form as input
     - 0.136 mV
     - 0.023 mV
     - 0.009
   * - Width
     - rise
     - closed form as mean
     - 0.061 ps
     - 0.017 ps
     - 0.010
   * - Width
     - fall
     - plain
     - 0.473 ps
     - 0.078 ps
     - 0.056
   * - Push-out
     - rise
     - plain
     - 0.341 ps
     - 0.016 ps
     - 0.053
   * - Push-out
     - fall
     - plain
     - 0.338 ps
     - 0.073 ps
     - 0.169

The bench's second calculation simulated unseen point 9, whose rise and fall
differ by 13.3 times the bound at their closest figure, alone in a deck of its
own. The surrogate's worst error there was 0.088 of the bound
(``surrogate_second_run_ratio``).

The cost was measured side by side in one run of the same command at commit
bcace25 with an empty cache (``DELTANOISE_CACHE`` in a fresh folder) and the
stored training sample, so that it simulated the 30 added and the 30 unseen
points, on three workers (``taskset -c 4,5,6 ... --jobs 3``) while the unit
tests ran on a fourth core.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Part
     - Time
   * - Fit of every model and variant, both rounds, one core
     - 191.3 s
   * - Prediction of the six kept models, a point
     - 0.124 ms
   * - Transistor level, six runs a point, three workers (wall time)
     - 2.58 s
   * - Closed form of a point, both glitches
     - 0.51 s
   * - Whole command
     - 6 min 29 s

The same command with every deck in the cache took 2 min 31 s, of which 146.8 s
went to the fit. A prediction is 20,000 times faster than the transistor-level
runs of the same point. The noise bench simulates the 30 unseen points again
from sign-off's header and netlist, because its decks differ from the fit's in
the header's ``.option seed=1`` line and in sign-off's one include of all six
cells, and the cache key holds both.

Sources fitted behind two couplings
-----------------------------------

The worst closed-form peak error against the cell of each cell and edge, behind
20 fF at every check point (bound 5%) and behind 5 fF and 2 fF at the same
points (bound 10%), from ``deltanoise thevenin --corner C`` on the code of
commit 44423af, each set fitted on six cores.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cell and edge
     - tt, 20 fF
     - tt, 5 and 2 fF
     - ss, 20 fF
     - ss, 5 and 2 fF
     - ff, 20 fF
     - ff, 5 and 2 fF
   * - ``inv_2`` rise
     - -1.68%
     - +7.36%
     - +2.22%
     - -6.37%
     - -1.97%
     - +8.87%
   * - ``inv_2`` fall
     - -3.15%
     - +7.13%
     - -3.35%
     - -6.89%
     - -1.99%
     - -8.95%
   * - ``nand3_2`` rise
     - -1.46%
     - -4.67%
     - -1.09%
     - -7.36%
     - -1.91%
     - -5.22%
   * - ``nand3_2`` fall
     - -3.18%
     - -6.42%
     - -1.39%
     - -4.56%
     - -2.09%
     - +5.16%
   * - ``a21oi_1`` rise
     - +1.88%
     - -7.47%
     - +4.14%
     - +8.72%
     - +1.50%
     - -5.56%
   * - ``a21oi_1`` fall
     - +2.19%
     - -7.07%
     - +2.66%
     - -9.21%
     - +3.68%
     - +5.78%
   * - ``mux2_1`` rise
     - +1.42%
     - -4.61%
     - +2.12%
     - -5.63%
     - +1.81%
     - -4.89%
   * - ``mux2_1`` fall
     - -1.40%
     - +3.28%
     - -1.49%
     - +2.71%
     - -1.29%
     - +2.86%
   * - ``ebufn_2`` rise
     - +1.72%
     - -5.29%
     - +2.25%
     - -5.99%
     - +1.40%
     - -5.02%
   * - ``ebufn_2`` fall
     - +1.21%
     - -2.15%
     - +1.18%
     - -2.50%
     - +1.32%
     - -1.92%
   * - ``buf_8`` rise
     - -1.81%
     - -1.98%
     - -1.87%
     - -2.21%
     - -1.87%
     - -2.01%
   * - ``buf_8`` fall
     - -2.84%
     - -2.99%
     - -2.87%
     - -2.95%
     - -2.97%
     - -3.09%

The light-coupling decks keep the largest step of 20 ps and set ``trtol`` to
0.5. The table gives the largest move of any peak of the six cells' check
points behind 2 fF at tt against a run at 1 ps with ``trtol`` 0.5, from
``python3 benchmarks/light_step_study.py --corner tt --configs 20:0.5 20:7 5:7
2:7 --jobs 2`` at commit 44423af (30 decks in 257 s on two cores). ``trtol`` 7
is ngspice's default.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Largest step, ``trtol``
     - ``inv_2``
     - ``nand3_2``
     - ``a21oi_1``
     - ``mux2_1``
     - ``ebufn_2``
     - ``buf_8``
   * - 20 ps, 0.5 (chosen)
     - 0.048%
     - 0.049%
     - 0.040%
     - 0.033%
     - 0.023%
     - 0.046%
   * - 20 ps, 7
     - 1.229%
     - 0.874%
     - 0.237%
     - 0.606%
     - 0.371%
     - 0.834%
   * - 5 ps, 7
     - 0.510%
     - 0.207%
     - 0.241%
     - 0.084%
     - 0.103%
     - 0.439%
   * - 2 ps, 7
     - 0.123%
     - 0.077%
     - 0.132%
     - 0.019%
     - 0.033%
     - 0.091%

A fresh set at ss took 280 s on two cores (``taskset -c 6,7 deltanoise thevenin
--corner ss --jobs 2`` at commit 8aca141, with an empty part store and cache).


The driver's shielding at the coupling node
-------------------------------------------

The edge at the coupling node holds the driver's shielding by ``Rd`` at the rail
that the edge ends on. The noise bench on every net file gives the worst
closed-form peak error over both glitches below, from ``signoff run
signoff/deltanoise.toml`` on the code of commit 88b1926 (bound 10%). The points
are those of the bench: at tt 30 unseen points of ``victim_2agg`` (seed 1031),
20 of ``quiet_shielded`` (seed 7) and 10 of every other net (seed 1035), and
five of every net at ss and at ff (seed 1033). No point was refused or failed.
``Rd`` was chosen for the shielding after ``Rth`` had been tried on these same
points, so they do not hold the choice out.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - tt
     - ss and ff
   * - ``victim_2agg``
     - +3.77%
     - +4.40%
   * - ``quiet_shielded``
     - +8.07%
     - +8.33%
   * - ``quiet_shielded_narrow``
     - +8.22%
     - +8.59%
   * - ``quiet_receiver_end``
     - +6.00%
     - +6.95%
   * - ``quiet_driver_end``
     - +5.88%
     - +6.49%
   * - ``aggressor_receiver_end``
     - -3.51%
     - -3.64%
   * - ``one_aggressor``
     - +5.79%
     - +6.69%
   * - ``ebufn_aggressor``
     - +4.99%
     - +4.48%

Every net meets the bound of 10% on both edges at each corner on these points.
``quiet_shielded_narrow`` holds the aggressor of ``quiet_shielded`` at 0.28 um,
the narrow end of that file's spacing, where its error is greatest. Eight points
of it at seed 78 read +8.18%, +8.36% and +8.59% at tt, ss and ff, and twelve
points of ``quiet_shielded`` at seed 77 read +8.24% at ff (``deltanoise sample``
and ``deltanoise predict`` with ``--runs glitch`` at commit 88b1926).

The split of ``benchmarks/closed_form_split.py`` at commit 88b1926 puts the
following points of the error on the edge at the coupling node. Before the
shielding (commit b79b5e0), the same points read the edge's part at +5.6 and
+5.8 points on the rising glitches of ``quiet_shielded_narrow`` at ff and +3.0
and +3.1 on the falling ones, with totals of +10.0% to +10.3%.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 14 15 15

   * - Net, corner, points
     - Point
     - Edge
     - Error
     - Edge's part
     - Split position
   * - ``quiet_shielded_narrow``, ff, 5 at seed 1033
     - 0
     - rise
     - +7.35%
     - +3.12
     - +2.46
   * -
     - 0
     - fall
     - +8.47%
     - +1.68
     - +1.95
   * -
     - 1
     - rise
     - +7.35%
     - +3.29
     - +2.42
   * -
     - 1
     - fall
     - +8.20%
     - +1.65
     - +1.83
   * - ``aggressor_receiver_end``, tt, 10 at seed 1035
     - 0
     - rise
     - -2.47%
     - -1.77
     - -1.35
   * -
     - 0
     - fall
     - -2.90%
     - -1.88
     - -1.53
   * -
     - 3
     - rise
     - -1.37%
     - -1.02
     - -0.66
   * -
     - 3
     - fall
     - -1.10%
     - -0.79
     - -1.32

On ``quiet_shielded_narrow`` the rest of the error lies on the victim function
(+1.8 to +2.3 points), the split position above and, on the falling glitches,
the holder (+2.2 points, ``buf_8`` holding high).
