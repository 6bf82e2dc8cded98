# deltanoise

deltanoise is a regression bench for crosstalk on sky130 coupled nets. It extracts the kit's standard cells with Magic, runs ngspice with those cells as drivers and receivers, and fits linear driver models that the 4-pi closed form needs. Every number comes from the bench's own ngspice runs on the extracted netlists.

## Commands

You need two commands. Both install the Python packages first.

| command | what it does |
|---|---|
| `make demo` | extracts the six cells, fits their driver models at tt and prints them |
| `make test` | runs the unit tests, extracts the cells, runs `signoff run signoff/deltanoise.toml` and prints the pending list |

`make test` fails when a unit test fails, when sign-off fails, or when a row of `signoff/pending` names an accuracy check. CI runs `.ci/run`, which checks the tools and calls `make test`.

## Tools

The bench runs on the tools of this machine and installs only Python packages (numpy, scipy, sympy, scikit-learn, matplotlib, PyYAML, joblib and pytest).

| tool | use |
|---|---|
| Magic | extraction of the kit's layouts, capacitance only |
| netgen | comparison of each extracted netlist with the kit's schematic |
| ngspice | every simulation, one thread a run |
| `signoff` | the project's sign-off command |

`signoff` is a tool that the project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`, the one list of what is not met yet.

## Extraction

`deltanoise extract CELL...` runs Magic on the kit's layout of each cell and writes `build/extracted/CELL.spice`, with the ports in the order of the kit's subcircuit. netgen then compares the netlist with the kit's schematic (devices, w, l and connectivity), and a mismatch fails the command with the cell's name. With no cell named, the six cells of the bench are extracted: `inv_2`, `nand3_2`, `a21oi_1`, `mux2_1`, `ebufn_2` and `buf_8` of `sky130_fd_sc_hd`.

## Driver models

`deltanoise thevenin --corner C` fits the driver models of the six cells for one set of process, supply and temperature, writes `build/thevenin/SET.json` and prints them. `--models P` takes the process section `P` with the supply and temperature of `--corner` (set `ss_1v80_25C` for `--models ss`). The command fits only when the set's file is missing, unless you give `--refit`, and each file holds the hash of its own content.

| corner | process | supply | temperature | kit Liberty |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | `sky130_fd_sc_hd__tt_025C_1v80` |
| ss | ss | 1.60 V | -40 C | `sky130_fd_sc_hd__ss_n40C_1v60` |
| ff | ff | 1.95 V | -40 C | `sky130_fd_sc_hd__ff_n40C_1v95` |

| cell | arc | side inputs |
|---|---|---|
| inv_2 | A to Y | none |
| nand3_2 | A to Y | B = C = 1 |
| a21oi_1 | B1 to Y | slowest of A1, A2 per edge |
| mux2_1 | A0 to X | S = 0, slowest A1 per edge |
| ebufn_2 | A to Z | TE_B = 0 |
| buf_8 | A to X | none |

The side inputs take the slowest state that lets the arc switch, found by simulation at 100 ps input slew. The input is a linear ramp, and its slew is the 20% to 80% time.

Each aggressor edge is a table of sources over input slew (20 ps to 400 ps), load (1 fF to 0.9 of the least `max_capacitance` of the kit corners) and victim time constant (5 ps to 1 ns). At each point the source is chosen so that the closed form, run with it on a coupled check victim, meets the cell's own glitch peak. `deltanoise.thevenin.source` interpolates the table and refuses a point outside it. Each held rail is stored as its DC curve from rail to rail in 1 mV steps, with the output capacitance from an AC run. The victim is held by the resistance that draws the same charge as that curve along the glitch's rise, found by Brent's method from `Rd`. `doc/method.rst` gives the reasons and the targets that were tried.

| printed figure | definition |
|---|---|
| `Rth`, `tr`, offset | the source at the geometric centre of the slew and load grid and a 75 ps victim |
| worst peak | worst closed-form peak error against the cell over the check points and victims |
| slope ratio | delay-against-load slope of the fitted sources over the kit table's chord |
| `Rd` | slope of the held rail's curve at the rail |
| chord 10%, 20%, 30% | level over current at that share of the supply away from the rail |
| worst holding peak | worst peak error of the holding model against the cell, 100 ps ramp through 20 fF and 50 fF |
| at `Rd` | the same model held by `Rd`, the measured nonlinearity of the holder |

The thevenin bench holds every cell and edge to its aggressor peak within 5% on victims of 5 ps to 1 ns at the four corners and the centre of the slew and load grid, and every cell and held rail to its holding peak within 5%. `doc/method.rst` gives the second calculations and their windows.

## Closed form

`deltanoise predict` evaluates the 4-pi closed form of "Accurate Crosstalk Analysis for RLC On-Chip VLSI Interconnect" for a parameter file or for the document's example network, and prints `tx`, the glitch peak, its time and its width at the victim receiver, with the equivalent capacitances of the reduction.

```
deltanoise predict --example
deltanoise predict point.yaml victim.driver=3k tr=40p --swing 1.8
```

A parameter file holds `aggressor` and `victim` (each with `driver`, `r1`, `l1`, `c_up`, `r2`, `l2`, `c_down` and `load`), `cc`, `tr` and optionally `m1`, `m2`, `quiet` and `branch`. Values take SPICE suffixes (`150f`, `100n`). The expressions are derived again with sympy by `python3 -m deltanoise.fourpi.derive`, which writes `deltanoise/fourpi/expressions.py`. `doc/method.rst` explains each reduction, lists where the derivation differs from the typeset equations, and gives the measured errors of each step.

## Cache and runs

Decks are SPICE templates in `deltanoise/decks/`, filled with Python's `string.Template`. Each deck loads the models once and runs many points in a `.control` loop. Results are cached in `build/cache/` under a SHA-256 of the deck with every included file replaced by the hash of its content (read again whenever a file in the include tree changes), ngspice's version text and installed start-up script, and the source of every module of the package, so any change to the measuring code or its helpers misses the cache. ngspice runs without the `SPICE_` variables of the caller's environment, so no other start-up file can change a cached result. An entry holds measured figures only, never waveforms, and a failed run is stored as failed with its reason. A run that ngspice ends with a non-zero status and no error line (a killed process, for example) is reported as failed and is not stored. Decks run on a process pool (`--jobs`, default the number of cores) with one run folder a worker under `build/work/`.

## Sign-off

`signoff/deltanoise.toml` is of kind `models` with kit `sky130hd`, the three corners and the six cells, and it names the extracted netlists so that sign-off simulates exactly what the bench characterised. The bench `thevenin` runs `python3 -m deltanoise.bench.thevenin` at each corner on sign-off's models and netlists and prints the aggressor and holding peak errors, every agreement ratio and the fitted figures beside them. `[[spec]]` rows hold each peak error to 5% and each ratio to its window. The bench refuses a sign-off corner whose process, supply or temperature differs from the kit corner of the same name.

The benches `example` and `steps` simulate no corner, because their circuits are linear and hold no device model. `example` runs the document's example network in ngspice through the bench's deck writer and compares peak, peak time and width with an independent state-space solve (`deltanoise/linear.py`) within 1%. Its closed-form rows are stretch rows, because the example's 100 nH inductances with `M` equal to `L` make it ring, which the closed form cannot follow. `steps` holds each reduction step of the closed form to ngspice on its own circuit, at 5% or 2 ps, whichever is larger, and prints the whole closed form on six linear templates without a bound, because its area-matched coupling-node exponential changes the edge's shape.

The planted fault `mutual_sign` flips the sign of every mutual inductance in the deck writer (`tests/faults/mutual_sign.patch`), and the row `example_peak` must fail. The planted fault `long_holder` doubles the length of the nfet on B1 that holds the output of `a21oi_1` low, in the extracted netlist. Its catch is the comparison with the kit's schematic (`python3 -m deltanoise.extract --compare sky130_fd_sc_hd__a21oi_1`).

## Layout

| path | contents |
|---|---|
| `deltanoise/` | the package |
| `deltanoise/fourpi/` | the closed form: derivation, generated expressions, reduction and evaluation |
| `deltanoise/decks/` | SPICE deck templates |
| `deltanoise/tcl/` | Magic and netgen scripts |
| `deltanoise/bench/` | the commands that sign-off runs |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | unit tests, with `cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere and `faults/` for planted faults |
| `doc/` | method of the closed form and the driver models, measured cost, design review |
