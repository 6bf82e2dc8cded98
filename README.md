# deltanoise

deltanoise is a regression bench for crosstalk on sky130 coupled nets. It extracts the kit's standard cells with Magic, fits linear driver models that the 4-pi closed form needs, samples coupled nets in ngspice with those cells as drivers and receivers, and puts the closed form's glitch beside every sampled point. Every number comes from the bench's own ngspice runs on the extracted netlists.

## Commands

You need two commands. Both install the Python packages first.

| command | what it does |
|---|---|
| `make demo` | extracts the six cells, fits their driver models at tt, samples `victim_2agg` at tt (120 points, seed 7), prints the sampled figures, puts the closed form beside every point and draws the histograms of its errors |
| `make test` | runs the unit tests and then the cell tests, extracts the cells, fits the driver models at tt, ss and ff, samples `victim_2agg` at tt as the demo does, fits its surrogate and holds it to 30 unseen points, runs `signoff run signoff/deltanoise.toml` and prints the pending list, with the time of each step |

`make test` fails when a test fails, when a sampled point fails, when sign-off fails, or when a row of `signoff/pending` names an accuracy check. CI runs `.ci/run`, which checks the tools, calls `make test`, and then prints the time of each sign-off group and of each fault entry. `make demo` takes `NET`, `CORNER`, `POINTS` and `SEED` (for example `make demo POINTS=20`).

The tests come in two steps. The unit tests (`pytest -m "not cells"`) check the code on hand calculations, linear circuits and small decks. The cell tests (`pytest -m cells`) fit driver models of `inv_2` and `nand3_2` on a small grid and run points of the nets with extracted cells at tt, and they take most of the time. A test that takes the fixture `models` or `cells` is a cell test.

`make benchmark` times a cold and a warm `deltanoise sample` of the CI's 120 points side by side in a scratch project under `build/benchmark/`, checks that both write the same `points.csv`, and profiles a third, warm run in one process.

## Tools

The bench runs on the tools of this machine and installs only Python packages. `make install` asks the registry for the project's own dependencies (numpy, scipy, sympy, scikit-learn, matplotlib, PyYAML, joblib and pytest, listed in `pyproject.toml`) and nothing else. It does not upgrade pip, and it links the work tree into `build/venv` with a `.pth` file and a small `deltanoise` script instead of an install, because a virtual environment of Python 3.12 or later holds no setuptools and an editable install through pip would fetch its build tools from the registry. `make install` has been run from a fresh clone with an empty HOME with Python 3.11.7 and with Debian's Python 3.13.5 (`/usr/bin/python3`) first on PATH.

| tool | use |
|---|---|
| Magic | extraction of the kit's layouts, capacitance only |
| netgen | comparison of each extracted netlist with the kit's schematic |
| ngspice | every simulation, one thread a run |
| `signoff` | the project's sign-off command |

`signoff` is a tool that the project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`, the one list of what is not met yet.

## Extraction

`deltanoise extract CELL...` runs Magic on the kit's layout of each cell and writes `build/extracted/CELL.spice`, with the ports in the order of the kit's subcircuit. netgen then compares the netlist with the kit's schematic (devices, w, l and connectivity), and a mismatch fails the command with the cell's name. Magic writes the parasitic capacitors in an order that changes from run to run, so the netlist is written in a fixed order: devices first, then capacitors (each with its two nodes sorted), each group sorted by its text and numbered in that order. Two extractions of the same layout give the same bytes. With no cell named, the six cells of the bench are extracted: `inv_2`, `nand3_2`, `a21oi_1`, `mux2_1`, `ebufn_2` and `buf_8` of `sky130_fd_sc_hd`. A cell can be named by its full name or by its name within the library (`inv_2` for `sky130_fd_sc_hd__inv_2`), and a name that matches no cell is refused with the full names that it could mean. `deltanoise thevenin --cells` takes the same names.

## Driver models

`deltanoise thevenin --corner C` fits the driver models of the six cells for one set of process, supply and temperature, writes `build/thevenin/SET.json` and prints them. `--models P` takes the process section `P` with the supply and temperature of `--corner` (set `ss_1v80_25C` for `--models ss`).

A set is made of two parts for each cell, each stored under `build/thevenin/parts/CELL/` and keyed on what it was fitted from.

| part | contents | read by |
|---|---|---|
| `hold` | the slowest side states, each held rail's DC curve with `Rd`, the chords and the output capacitance, and the holding checks | every command that sizes a transient window (the sampler), and the closed form |
| `edges` | the aggressor tables of both edges, the fitted sources simulated as circuits, and the aggressor checks | the closed form only |

A part's key holds the model header as ngspice resolves it (the statements of the selected library section and of every file that it includes, in order, with the temperature and the options), the supply, the ngspice installation, the grid, the cell's own subcircuit, and the source of the modules that fit the part with the package modules that they import. The edge part's key also holds its cell's holding key and the kit Liberty that its table check reads. The random seed option is left out, because no deck holds a random source. A command reads each part whose key matches and fits only the others, so the sign-off bench, whose header lists the same section's files in its own text, reads the parts that `deltanoise thevenin` or `deltanoise sample` stored, and a changed netlist refits only its own cell. `--refit` fits every part again. Each part file and each set file holds the hash of its own content, and a file that does not match it is refused.

A check that misses its bound or window is printed with its figure and its bound, and the command still writes the set and exits with 0. Only a failed run or a model that could not be fitted makes it exit non-zero. The bench's rows judge every check.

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

Each aggressor edge is a table of sources over input slew (20 ps to 400 ps), load (1 fF to 0.9 of the least `max_capacitance` of the kit corners) and victim time constant (5 ps to 1 ns). At each point the source is chosen so that the closed form, run with it on check victims coupled by 20 fF and by 1 fF, meets the cell's own glitch peak behind both couplings. `deltanoise.thevenin.source` interpolates the table and refuses a point outside it. Each held rail is stored as its DC curve from rail to rail in 1 mV steps, with the output capacitance from the charge that the output draws beyond that curve's current while it is forced from the rail to half the supply in 30 ps. A glitch of that size sees much less capacitance than the rail does (`ebufn_2` holding high at tt: 3.9 fF over the swing, 5.3 fF from a 10 mV step at the rail), because the output stage saturates and cuts off its inner nodes. The 10 mV step gives the conductance and capacitance at the rail, which are printed beside it. The victim is held by the resistance that draws the same charge as that curve along the glitch's rise, found by Brent's method from `Rd`. `doc/method.rst` gives the reasons and the targets that were tried.

| printed figure | definition |
|---|---|
| `Rth`, `tr`, offset | the source at the geometric centre of the slew and load grid and a 75 ps victim |
| worst peak | worst closed-form peak error against the cell over the check points and victims, coupled by 20 fF |
| interior | the same over the interior points only |
| light coupling | the same over the check points and victims coupled by 5 fF and by 2 fF |
| slope ratio | delay-against-load slope of the cell's own 50% delays over the kit table's chord |
| `Rd` | slope of the held rail's curve at the rail |
| chord 10%, 20%, 30% | level over current at that share of the supply away from the rail |
| worst holding peak | worst peak error of the holding model against the cell, 100 ps ramp through 20 fF and 50 fF and 30 ps ramp through 10 fF, each into 5 fF |
| at `Rd` | the same model held by `Rd`, the measured nonlinearity of the holder |

The thevenin bench holds every cell and edge to its aggressor peak within 5% on victims of 5 ps to 1 ns at the four corners and the centre of the slew and load grid and at its interior points, and every cell and held rail to its holding peak within 5%. The interior points are the geometric midpoint of every slew interval at the centre load and of every load interval at the centre slew (eight points, because the middle load interval's midpoint is the centre), where the interpolated source was never fitted. `doc/method.rst` gives the second calculations and their windows.

## Net files

A net file (YAML, in `tests/cases/`) describes one victim, its aggressors and at most one branch on an aggressor. Every wire is a distributed RLC line of `sections` equal sections on its own track, and all wires of a net lie on one layer at its table width. A value is either fixed or `{range: [low, high]}`, which the sampler draws from. `deltanoise.netfile.load` refuses a file that breaks a rule, with the file, the key and the reason, before anything is simulated. A file that lacks several keys (one cut short, say) is refused with every missing key named at once.

| key | meaning |
|---|---|
| `sections`, `layer`, `width_um` | sections per wire, kit layer (`li1`, `met1` to `met5`) and its width in the rule tables |
| `victim` | track 0, `driver` (`cell`, `output`, `input`, `tie`), `receiver` (`cell`, `input`, `tie`) and `length_um` |
| `aggressors[]` | `name`, `role` (`active` or `quiet`), `track`, `driver`, `receiver`, `spacing_um` to the next track inward, `coupled` window as fractions of the victim length, optional `length_um` and `branch` (`at`, `length_um`, `receiver`) |
| `stimulus` | `aggressor_slew_ps`, `victim_slew_ps` (20% to 80%), `offset_ps` of the aligned switching runs |

Every driver must be one of the six arcs of the driver models, with every other input tied so that the arc switches. Each coupled window must hold at least four sections of the victim and of its aggressor. One aggressor is active, and a file with `purpose: ring` may have none. The victim's load at its longest length, its least spacings and the RC corner that loads it most must stay within the victim driver's `max_capacitance` at tt, ss and ff.

| file | purpose |
|---|---|
| `victim_2agg.yaml` | a weak `a21oi_1` victim, a `buf_8` aggressor with a branch and an `inv_2` quiet line |
| `quiet_shielded.yaml` | a long victim beside a quiet line held by `a21oi_1` holding high, the weakest holder of the six, so that the quiet line mostly floats during a glitch (`Ceq / Cc` of 0.41 to 0.44 at tt, `doc/results.rst`) |
| `quiet_shielded_narrow.yaml` | `quiet_shielded` with its aggressor at the narrowest spacing of that range, 0.28 um, where the closed form reads highest |
| `quiet_receiver_end.yaml`, `quiet_driver_end.yaml` | a 1200 um victim with a held quiet line beside its last or its first 30%, for the spread of the quiet line over the victim's sections |
| `one_aggressor.yaml` | `victim_2agg` without its quiet line, for the unit tests of the closed form |
| `ring_coupled.yaml` | the coupled segment for the ring oscillator |

## Wires

`deltanoise/wires.py` reads the kit's OpenRCX rule files for the RC corners `min`, `nom` and `max`. Their metals count from li1, so their "Metal 2" is met1, and the bench maps each kit layer to its number explicitly. Each wire lies over the substrate (`OVER 0`). Per side of a wire, the coupling and ground capacitance per micron are interpolated linearly in spacing at the table's one width, and a side with no neighbour takes the table's last row. Resistance per micron is the `RESOVER` row. A width other than the table's, a spacing outside the table or an unknown layer is refused.

Inductance comes from the partial inductance of parallel bars, with the metal thickness from the `height` lines of the kit's Magic technology file. Each section takes an equal share of its whole wire's self inductance. Every pair of parallel sections gets a mutual inductance (a SPICE `K` element), aggressor to aggressor included: its share of the mutual of the two wires over the whole length on which both lie in the bundle. A Cholesky factorisation of the point's inductance matrix refuses a net that is not positive definite before any deck is written.

The bench `wires` extracts a drawn met1 pair (`tests/cases/met1_pair.mag`, 0.14 um wide at 0.14 um spacing, 100 um and 400 um long) with Magic and compares the resistance, ground capacitance and coupling capacitance per micron with the `nom` table.

## Sampling

`deltanoise sample --net FILE --corner C --n N --seed S` draws N points of the net's ranges as a Latin hypercube with seed S, runs six transients a point and writes `build/runs/NET/SET/rcRC_nN_seedS/points.csv`. `--runs glitch` runs the two glitch runs only, in one pass, into a folder whose name ends in `_glitch`, and leaves the delay columns empty. `--rc` selects the RC corner, `--models` the process section, `--option NAME=VALUE` an ngspice option, and `--jobs` the workers. Each option that differs from the default is added to the folder's name (for example `rcnom_n120_seed7_method-gear`), so a sample of other settings never overwrites another. As a second guard, the command refuses to write over a `points.csv` whose settings columns (net file hash, process, supply, temperature, RC corner, seed, options, sections, ngspice version and count of points) differ from its own, after a changed default option or an edited net file of the same name, say, and names each difference. The holding part of the drivers' models is fitted first if it is missing, because each point's window is sized from it.

Every argument is checked before anything is fitted or simulated. `--n`, `--jobs` and `--per-deck` must be at least 1 and `--seed` at least 0, the corners and the process are chosen from their tables, and the net file and every extracted netlist that the net uses must be readable. `predict`, `thevenin` and `extract` check their own arguments the same way. An ngspice option must be one of the table below, after the simulator variables of the ngspice manual, and its value must parse as its type. Numbers take SPICE suffixes (`10u`). A flag is given bare (`--option noopiter`) or as `NAME=1` or `NAME=0`. The deck writes it as `NAME=1`, which ngspice-45 reads as the bare flag, or as `NAME=0`, which clears it. An option outside the table, or of a value of the wrong type, is refused with the option named, so nothing is simulated or cached for it.

| option | value |
|---|---|
| `reltol`, `abstol`, `vntol`, `chgtol`, `trtol`, `pivtol` | number above 0 |
| `pivrel` | number above 0, at most 1 |
| `gmin`, `gshunt` | number, at least 0 |
| `xmu` | number from 0 to 0.5 |
| `method` | `trap` or `gear` |
| `maxord` | whole number from 1 to 6 |
| `itl1` to `itl4` | whole number, at least 1 |
| `itl5`, `itl6`, `srcsteps`, `gminsteps` | whole number, at least 0 (0 skips the test or the stepping) |
| `temp`, `tnom` | number in C above -273.15 |
| `seed` | whole number, at least 1 |
| `noopiter`, `keepopinfo`, `noopac`, `klu`, `sparse` | flag |

| run | victim driver | active aggressor | figures at the victim receiver input |
|---|---|---|---|
| `glitch_rise` | holds low | rises | peak, time of peak, width |
| `glitch_fall` | holds high | falls | peak, time of peak, width |
| `quiet_rise` | rises | holds low | delay, crossings |
| `quiet_fall` | falls | holds high | delay, crossings |
| `switching_rise` | rises | falls, aligned | delay, crossings |
| `switching_fall` | falls | rises, aligned | delay, crossings |

Quiet aggressors hold the output that an input at 0 gives in every run. The first pass runs the glitch and quiet-delay runs. The second pass starts the aggressor so that its 50% point at the coupling node (the node nearest the centre of its window) falls on the victim's quiet 50% point there, plus `offset_ps`. The aggressor's delay to its coupling node is taken from its glitch run, with the victim held, so where the moving victim slows the aggressor its 50% point lands a few picoseconds late (10.5 ps at ss and RC corner max, on a 130 um victim of `victim_2agg` with a 400 ps aggressor edge).

| column | definition |
|---|---|
| `peak_EDGE_v` | largest distance of the victim from its rail, positive toward the middle of the supply |
| `peak_time_EDGE_ps` | time of the peak after the aggressor input's 50% point |
| `width_EDGE_ps` | from the last crossing of half the peak before the peak to the first one after it |
| `aggressor_tau_EDGE_ps` | 10% to 90% time of the aggressor at the coupling node over ln 9 |
| `quiet_delay_EDGE_ps`, `switching_delay_EDGE_ps` | from the victim driver input's 50% point to the last 50% crossing at the receiver input |
| `pushout_EDGE_ps` | switching delay less quiet delay |
| `crossings_quiet_EDGE`, `crossings_switching_EDGE` | 50% crossings at the receiver input |
| `ceq_over_cc_NAME_EDGE` | equivalent over coupling capacitance of quiet aggressor NAME, by the closed form's reduction at the measured `aggressor_tau_EDGE_ps`, with the line held by the `Rd` of its rail |
| `step_ps`, `settle_ps`, `delay_settle_ps` | largest step (a twentieth of the faster input edge), and the slowest time constant of the victim and of the active aggressor of the glitch runs and of the delay runs, each wire alone with its coupling to the other wires put to ground; in the glitch runs the aggressor's driver is at its swing resistance (the held rail's curve taken from the far rail to a tenth of the supply) and the victim's at `Rd`, and in the delay runs both are at `Rd`; each window ends six of these after the last input ramp |
| `process`, `vdd`, `temp`, `options` | read back from the deck text |
| `net_hash`, `ngspice` | the first 16 hex digits of the net file's SHA-256, and the ngspice version |

A deck holds up to ten points: it loads the models once and sets every wire value and ramp of each point with `alterparam` before `reset` and `tran`. Waveforms are measured and deleted. A point fails when a measurement finds no crossing, when a glitch does not return within 10% of its peak, or when a delay run does not end within 10% of the supply from its rail. A failed point is written with its reason, and the command exits non-zero naming it.

## Closed form

`deltanoise predict` evaluates the 4-pi closed form of "Accurate Crosstalk Analysis for RLC On-Chip VLSI Interconnect" for a parameter file or for the document's example network, and prints `tx`, the glitch peak, its time and its width at the victim receiver, with the equivalent capacitances of the reduction.

```
deltanoise predict --example
deltanoise predict point.yaml victim.driver=3k tr=40p --swing 1.8
```

A parameter file holds `aggressor` and `victim` (each with `driver`, `r1`, `l1`, `c_up`, `r2`, `l2`, `c_down` and `load`), `cc`, `tr` and optionally `m1`, `m2`, `quiet` and `branch`. Values take SPICE suffixes (`150f`, `100n`). The expressions are derived again with sympy by `python3 -m deltanoise.fourpi.derive`, which writes `deltanoise/fourpi/expressions.py`. `doc/method.rst` explains each reduction, lists where the derivation differs from the typeset equations, and gives the measured errors of each step.

`deltanoise predict --net NET --corner C` puts the closed form beside every point of a stored sample (`--rc`, `--n`, `--seed`, `--runs` and `--option` find it as the sampler named it) and writes `closed_form.csv` beside its `points.csv`. NET is a net file or the name of one in `tests/cases`. Each point is drawn again from the sample's seed and reduced from the sampler's own layout. The victim is a chain of its sections, with each quiet line's equivalent capacitance spread over the sections beside it, and its function is cut to two poles from the sections' own poles and moments. The aggressor's source is looked up in the set's tables at its input slew, at its own capacitance and at the victim's dominant time constant, and the edge at its coupling node is a delayed exponential with the mean and variance of the source's exponential, shielded by the driver's resistance at the rail that the edge ends on and spread by the aggressor's sections. The victim is held by the resistance that draws the same charge as its driver's held rail along the closed form's own rise. Each receiver loads its wire with its input capacitance at the held rail, from an AC run on the extracted cell. The command fits or reads the holding parts of every driver of the net and the edge parts of the active aggressors' drivers only, because the closed form looks up no other source, and it writes no set file. The command prints the worst and median errors of peak, peak time and width per edge, and exits non-zero when a point is refused (a lookup outside a table, say).

| column of `closed_form.csv` | definition |
|---|---|
| `status`, `reason` | `ok`, `failed` at transistor level, or `refused` by the closed form, with the reason |
| `sampled_FIGURE_EDGE_UNIT`, `FIGURE_EDGE_UNIT` | the ngspice figure and the closed form's, for peak, peak time and width |
| `FIGURE_error_EDGE_pct` | closed form over ngspice less one, in percent |
| `holding_EDGE_ohm`, `time_constant_EDGE_ps`, `rth_EDGE_ohm`, `tr_EDGE_ps`, `offset_EDGE_ps`, `tx_EDGE_ps`, `edge_EDGE_ps`, `edge_delay_EDGE_ps`, `load_EDGE_ff`, `quiet_ratio_EDGE` | what the glitch was reduced with (`tx` is the coupling node's area-matched time constant, `edge` and `edge_delay` the delayed exponential of its edge) |
| `pending` | the rows of `signoff/pending` that name a driver model the point uses |

`deltanoise report` draws a histogram of the peak, width and peak-time errors of every `closed_form.csv` under `build/runs` into `build/reports/`, with the 10% bound on the peak, from the stored files and without simulating. The rise and fall panels of each row share one x range, the counts are whole, and the statistics and legends stand beside the panels. `python3 benchmarks/closed_form_split.py --net NET --n N --seed S --points 0,1` splits the peak error of a few points of a stored sample part by part: it runs each point's cells again with every driver output probed, and replaces the branch, the two kept poles, the edge at the coupling node, the coupling at one node, the holders and the receivers one at a time with their exact counterparts. It also prints the older split into the driver models' part and the reduction's, from the point's whole linear network with the closed form's own driver models. `doc/method.rst` describes the reduction of a point and its checks, and `doc/results.rst` gives the errors.

## Surrogate

`deltanoise fit --net NET --corner C` fits one Gaussian process for each of peak, width and push-out per edge on a stored sample (`--rc`, `--models`, `--n`, `--seed` and `--option` find it as the sampler named it), and holds it to a second sample of unseen points (`--unseen-n 30 --unseen-seed 1031` by default). The inputs are the net's sampled values scaled to the unit cube, with lengths and slews on a log scale. The kernel is an anisotropic Matern (nu 2.5) times a constant plus white noise, and its hyperparameters are fitted with three restarts whose `random_state` is the training seed. Where the closed form gives the figure (peak and width), it is tried as an extra input and as the mean of a process fitted to the residual, and it is kept only where it lowers the worst 5-fold cross-validated error of the plain model. The closed form of the training sample is computed and written beside its `points.csv` when it is missing, and the unseen sample is simulated when it is missing.

| figure | bound on every unseen point |
|---|---|
| peak | 15 mV |
| width, push-out | 5% of the ngspice figure or 2 ps, whichever is larger |

Errors are printed as their ratio to the bound. When the cross-validated worst ratio of a kept model is above 0.8, 30 points are added where the models that miss have the largest spread over their bound, chosen one at a time from 1000 candidates (a Latin hypercube of seed 4001), at most twice. They are simulated into `added1` and `added2` beside the training `points.csv`. A model with the closed form as an input takes its spread from its plain model, because the closed form of every candidate would take longer than the fit.

The command prints every variant's cross-validated and unseen worst, and the unseen median, with the kept variant starred. A kept model that misses a bound on the unseen points is not saved, and the command exits non-zero naming the figure, the edge and the worst point. Otherwise the models are written with joblib to `build/models/NET/SET/rcRC_nN_seedS/` beside `manifest.json`, which holds the hashes of every sample file and model file, the settings read back from the points (process, supply, temperature, RC corner, options, sections, ngspice version and the driver set's hash), the seeds, the added candidates, the measured errors and times, and the package versions. `surrogate.load` refuses a manifest of another set, RC corner or option set, and a model file that changed since it was written.

The kept models' errors on the unseen points are stored beside the manifest in `unseen_errors.csv` (the ngspice and predicted figure of every point, figure and edge), and drawn as `build/reports/surrogate_NET_SET_rcRC_nN_seedS.png` with a panel for each figure and edge. The peak panels give the error in mV with the 15 mV bound, and the width and push-out panels the error over its allowance with the bound at 1. The histogram is drawn on a miss as well, so that you can see where the model fails. `deltanoise report` draws every `unseen_errors.csv` under `build/models` again without simulating. `make test` runs `deltanoise fit --net victim_2agg --corner tt --n 120 --seed 7` as its step `fit`, right after the step `sample`, and a model that misses its unseen points fails the step.

## Cache and runs

Decks are SPICE templates in `deltanoise/decks/`, filled with Python's `string.Template`. Each deck loads the models once and runs many points in a `.control` loop. Results are cached in `build/cache/` under a SHA-256 of the deck with every included file replaced by the hash of its content (read again whenever a file in the include tree changes) and every `.lib FILE SECTION` line by the hash of that section's statements as ngspice reads them, with the files that it includes read in (so a deck at tt does not miss when a file of another section changes), ngspice's version text and installed start-up script, and the source of the measuring function's module with every module of the package that it imports, directly or through the others. A change to the measuring code or a helper that it calls misses the cache, while a change to a module that measures nothing (the 4-pi reduction, say) reruns no deck. ngspice runs without the `SPICE_` variables of the caller's environment, so no other start-up file can change a cached result. An entry holds measured figures only, never waveforms, and a failed run is stored as failed with its reason. A run that ngspice ends with a non-zero status and no error line (a killed process, for example) is reported as failed and is not stored. Decks run on a process pool (`--jobs`, default the number of cores) with one run folder a worker under `build/work/`, named by the process that started the pool and the worker's slot, so that two commands run at once in one project never share a folder. The cache is read before the pool starts, and only the decks that miss are sent to it.

Every deck loads a pruned copy of its model library. Loading the kit's combined `tt` section takes about 7 s of one core, while the extracted cells call two of its devices (`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`). Before a deck is keyed, each of its model-loading statements (a `.lib` line, or an include that writes a section out as `.param` and `.include` lines, as sign-off's header does) is replaced by one include of `build/cache/models/SECTION-HASH.spice`. That file keeps every parameter and option statement of the section in order and only the subcircuits and model cards that the deck calls, following each kept subcircuit into its own calls and binned cards by their base name. Its first line records the section and the section's digest, and `spice.settings_of` reads the process from it and checks the file against the section. An include is matched to a section of the kit's library by its content, and its other statements (sign-off's `.temp`, `.param vdd` and `.option seed`) stay in the deck in their order. A deck that calls a subcircuit that neither its netlists nor the library define is refused with the subcircuit's name before it runs. `doc/results.rst` gives the load times with both libraries.

Each kit Liberty is parsed once and kept in `build/liberty/` under the SHA-256 of the file and a hash of the parser's source. The stored file holds the library's own attributes and an index on its first line, and each cell as JSON after it, so that a command reads back only the cells that it asks for. Each command still hashes the kit files that it reads, because they all carry one modification time and a stamp cannot tell an edit. A stored file that cannot be read, or that gives another cell than the one asked for, fails with its path; remove it to parse the Liberty again. The resolved model header of a driver set and each library section of a deck are kept in `build/cache/resolved/` with the target and content hash of every file that they read, and are resolved again when an include reaches another file or a file's content changes. Within one command, the parses of the package's sources and of the model files are kept and read again when a file's size or modification time changes. `doc/results.rst` gives the times.

## Sign-off

`signoff/deltanoise.toml` includes `signoff/deltanoise.limits.toml`, the locked part of the specification (the kind `models`, the kit `sky130hd` and the three corners), which is copied unchanged from the platform group's lock and which sign-off's `lock` check compares. The configuration itself lists the six cells, and it names the extracted netlists so that sign-off simulates exactly what the bench characterised. The bench `thevenin` runs `python3 -m deltanoise.bench.thevenin` at each corner on sign-off's models and netlists, reads the parts whose keys match those that the bench's own commands stored, fits the others, and prints the aggressor and holding peak errors, every agreement ratio and the fitted figures beside them. `[[spec]]` rows hold each peak error to 5% and each ratio to its window. The bench refuses a sign-off corner whose process, supply or temperature differs from the kit corner of the same name.

The bench `wires` simulates no corner either, because it compares a Magic extraction with the kit's rule tables and holds no device model. It prints the ratio of the table's resistance, ground capacitance and coupling capacitance per micron to Magic's, and `[[spec]]` rows hold each to 0.71 to 1.41, a window just inside a factor of two wide, so that half or double of any value that it accepts fails.

The benches `example` and `steps` simulate no corner, because their circuits are linear and hold no device model. `example` runs the document's example network in ngspice through the bench's deck writer and compares peak, peak time and width with an independent state-space solve (`deltanoise/linear.py`) within 1%. Its closed-form rows are stretch rows, because the example's 100 nH inductances with `M` equal to `L` make it ring, which the closed form cannot follow. `steps` holds each reduction step of the closed form to ngspice on its own circuit, at 5% or 2 ps, whichever is larger, and prints the whole closed form on six linear templates without a bound, because its area-matched coupling-node exponential changes the edge's shape.

The bench `noise` samples every net file of `tests/cases` that has an active aggressor at each corner with sign-off's models and netlists, puts the closed form beside every point and prints the worst peak, width and peak-time errors in percent of the ngspice figure for each net. At tt it runs 30 unseen points of `victim_2agg` (seed 1031, all six runs), 20 points of `quiet_shielded` (seed 7) and 10 points of every other such net (seed 1035), and at ss and ff five points of every such net (seed 1033), all but the unseen points with the glitch runs only. Ring segments have no active aggressor and are left out. `[[spec]]` rows hold each worst peak error to 10%, and the width and peak time stand beside them as stretch rows at 10%. The samples and their histograms are written to `build/runs` and `build/reports` as `deltanoise sample` and `deltanoise report` write them, in folders whose names carry the options of sign-off's header (`_seed-1`), so that the bench never writes over a sample of `deltanoise fit`.

At tt the bench also holds the stored surrogate of `victim_2agg` (`build/models/victim_2agg/tt/rcnom_n120_seed7/`, as the step `fit` of `make test` writes it) to its own 30 unseen points. A missing manifest, a changed model file, settings other than those of the bench's points apart from the seed option, and unseen points other than those of the fit (each sampled value is compared with the fit's `points.csv`) fail the bench with the model's path. It prints the worst absolute peak error per edge in mV (`surrogate_peak_error_mv_EDGE`, at most 15) and the worst width and push-out error over max(5% of the ngspice value, 2 ps) per edge (`surrogate_width_ratio_EDGE` and `surrogate_pushout_ratio_EDGE`, at most 1). As a second calculation, the unseen point whose rise and fall differ most is simulated again alone in a deck of its own, and the surrogate's worst error there over the same bounds is printed as `surrogate_second_run_ratio` (at most 1). The point's rise and fall must differ by at least twice the bound in every figure (`surrogate_second_run_swap_margin`), so that a swapped edge or a factor of two fails the row. `make test` fits the three driver sets one after another before sign-off, so the benches read every part and none is fitted twice.

The planted fault `mutual_sign` flips the sign of every mutual inductance in the deck writer (`tests/faults/mutual_sign.patch`), and the row `example_peak` must fail. The planted fault `long_holder` doubles the length of the nfet on B1 that holds the output of `a21oi_1` low, in the extracted netlist. Its catch is the comparison with the kit's schematic (`python3 -m deltanoise.extract --compare sky130_fd_sc_hd__a21oi_1`). The planted fault `quiet_cc` loads every quiet line with its full coupling capacitance in the net reduction (`tests/faults/quiet_cc.patch`), and the row `noise_closed_form_quiet_shielded` must fail.

## Layout

| path | contents |
|---|---|
| `deltanoise/` | the package |
| `deltanoise/thevenin/` | the driver models: grid, side-state probes, holding curves, aggressor decks, source fitting, checks, and the sets with their parts and keys |
| `deltanoise/sample/` | the sampler: the point's geometry, its decks, its measurement and the command |
| `deltanoise/fourpi/` | the closed form: derivation, generated expressions, reduction and evaluation, and the reduction of a sampled point's wires |
| `deltanoise/closed_form.py`, `deltanoise/receivers.py`, `deltanoise/report.py` | the closed form beside a sample, the receivers' input capacitance, and the histograms |
| `deltanoise/surrogate.py` | the surrogate fit and its manifest |
| `deltanoise/decks/` | SPICE deck templates |
| `deltanoise/tcl/` | Magic and netgen scripts |
| `deltanoise/bench/` | the commands that sign-off runs |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | unit and cell tests, with `cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere and `faults/` for planted faults |
| `benchmarks/` | the cold and warm sample benchmark |
| `doc/` | method of the closed form, the driver models and the sampler, measured cost, design review |
