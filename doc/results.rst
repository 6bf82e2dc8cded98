Measured cost
=============

The figures below are measured on this bench's own runs. Each table names the
run that made it.

Driver models
-------------

The thevenin bench fits and checks one set at each of the corners tt, ss and
ff. A set takes one deck of side-state probes, one coupled deck for each cell
and side state (30 grid points and 5 check points, each a transient with eight
copies of the cell), one DC deck for each cell with both rails forced, one
deck of the free copies of every held cell, and three to four decks of the
fitted sources as circuits. That is 210 to 245 transients with eight cells each,
12 DC sweeps of 1.6 V to 1.95 V in 1 mV steps, and one transient with 36 cells.
The budget of the architecture (Sign-off and CI) allows 9 minutes on two cores
for about 2,100 short transients at three corners.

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
