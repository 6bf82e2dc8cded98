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
12 DC sweeps of 1.6 V to 1.95 V in 1 mV steps, and one transient with 36 cells,
against about 690 short transients in the plan.

RESULTSTABLE
