# samplecap

samplecap measures how the core-side pins of the sky130 GPIO pad (sky130_fd_io__top_gpiov2) load the cells that drive them, by integrating the charge that ngspice (libngspice in shared mode) draws through each pin over a ramp of known transition. It fits a surrogate of each pin's figures over input transition, VCCD and temperature, and writes the load as per-corner Liberty (capacitance, rise and fall capacitance, their ranges and receiver_capacitance tables) that OpenSTA and Yosys read.

## Commands

On a fresh machine of the `chip` kind, from a clone of this repository:

```
scripts/venv && build/venv/bin/samplecap build --process tt
scripts/venv && build/venv/bin/python -m pytest -q
```

The first is the main job. It extracts the pad from the kit's layout and prepares its netlist views (below), runs the start points, the active sampling and the hold-out points of every pin of the tt process, fits the surrogates, and writes the sweep table `char/tt.csv`, the fitted hyperparameters `char/tt.json`, the build's record `char/tt_build.txt` and the Liberty of each tt corner that meets its hold-out points (`build/lib/<corner>/samplecap_gpiov2.lib`). It prints its plan first and each stage's time, with the runs it measured, as the stage ends.

- Where the committed table was made by the current netlist, decks and measurement code (its header records their hashes), the build takes each of its rows as the run of the same deck, by the cache key each row carries, and measures only what the table lacks. On a fresh clone it then writes the committed Liberty in minutes, most of them the extraction and the fits.
- `--fresh` measures every run again. A run of the extracted pad costs about two minutes of a core (the start stage of the committed table's build measured 400 runs in 5752 s on 8 workers, 115 core-seconds a run), so the 863 runs of the table take about 3.5 hours on 8 workers and about 14 hours on 2.
- Every finished run goes into the cache (`build/cache/`), so a build that is stopped and started again reruns no finished point and picks the same next points. `--jobs N` sets the worker count (default: every core).

The second runs the tests (the unit-test stage in `doc/ci_times.rst`). `scripts/venv` makes `build/venv` with Python 3.11 or newer, numpy, scikit-learn (pinned to the version that fitted `char/tt.json`), matplotlib and pytest.

`.ci/run` is CI. It installs what it uses, runs the CI build (`samplecap build --ci --process tt`, below) and the checks below, prints the pending list and runs `signoff run signoff/gpiov2.toml`, printing each stage's time. The test command above runs beside them from the start, and the alteration check beside signoff; each prints its lines and its stage time when it has ended. A second call of `scripts/venv` installs nothing while `pyproject.toml` is unchanged, so the tests do not change the venv that the other stages use.

## What the project needs

| tool | where it is found |
|---|---|
| ngspice 45 as `libngspice.so` | /usr/local/lib, or `SAMPLECAP_LIBNGSPICE` |
| sky130A with sky130_fd_io and the combined models | `$PDK_ROOT` (default /opt/pdk) |
| OpenSTA (`sta`) and Yosys | PATH, for the Liberty tests |
| Magic, netgen and KLayout (`klayout -b`) | PATH, for the extraction and its comparison with the schematic |
| `signoff` | PATH |
| scikit-learn and matplotlib | PyPI, installed by `scripts/venv` |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part of the design not built yet, and no release is cut while it holds a row.

`signoff/gpiov2.limits.toml` and `signoff/hd.limits.toml` are the locked part of the specification, copied into the project from the lock. `signoff run` compares them with the lock itself. The first names the pad's four corners (tt_025C_1v80, tt_025C_1v40, ss_100C_1v40 and ff_n40C_1v95) without a lib, and `signoff/gpiov2.toml` gives each written corner its lib and a [[rebuilt]] entry. A corner that is not written stands in `signoff/pending` as `gpiov2:liberty:NAME/present` with its reason. The second holds the corners of the driver cells and is included by no configuration until they are built.

## Netlist views

The pad is characterised as laid out. `samplecap/extracted.py` flattens the kit's GDS of sky130_fd_io__top_gpiov2 with KLayout (`extract/flatten.py`, keeping only the top cell's labels) and extracts it with Magic (`extract/extract.tcl`, no resistance, every capacitor) in `build/extract/`, never in the PDK. The extraction is made again only when the kit's GDS or one of the two scripts changes. netgen compares it with the kit's schematic (`samplecap/compare.py`, both flat with the metal pieces shorted), and the preparation fails on a difference that `extract/differences.toml` does not explain. Preparation then writes three views to `build/netlist/<view>/`, each with a log of what was changed and why:

| view | netlist | use |
|---|---|---|
| extracted | the flat extraction: metal and local-interconnect pieces below 1 Ohm shorted (a piece between two ports becomes a 0 V source), nets without a DC path tied to VSSD through 1 TOhm, identical parallel devices merged with the multiplier m, the ESD clamps below the clamp model's smallest bin simulated as sky130_fd_pr__nfet_g5v0d10v5, capacitors sorted by node pair with zeros dropped, every element renumbered | the Liberty and every check |
| devices | the extracted view without its wiring capacitors | the split of each pin's load into devices and wiring |
| schematic | the kit's SPICE netlist with the same clamp substitution | the kit finding, for comparison |

Each view's netlist hash is in the measurement table's header and in every cache key, and the table has a view column. signoff simulates the extracted view (`netlist =` in `signoff/gpiov2.toml`). `samplecap cost` times one OUT and one PAD run of each view in our engine and signoff's logic and arcs checks on each view, and writes `doc/cost_table.rst`.

## Runs

`doc/method.rst` defines the figures and the run. Each run loads the pad at its process and temperature, takes the pin's DC current at each rail from two operating points, and integrates the charge of a transient that holds an unmeasured edge pair, a 20 mV step at each rail and a measured rise and fall, each followed by a settle interval (40 ns for OUT, whose output stage keeps switching for tens of ns after its edge, and for ANALOG_EN, whose current had not settled 10 ns after a long ramp at low VCCD; 10 ns for every other pin). A run fails, with ngspice's or the measurement's message, where an edge has not returned to its rail's DC current at the end of its interval, where the rise and fall whole-edge charges disagree by more than 0.5 percent, and where ngspice passes a limit by count: 200 gmin and source steps in one operating point, or four times the time points that the largest step needs. Limits are counts, never seconds. An operating point that Newton's method misses takes 100 gmin steps of a tenth of a decade and then source stepping, because ngspice's default dynamic gmin stepping crept without end on PAD held at 0 V and source stepping alone failed on ANALOG_EN (the method page, section Engine). The maximum time step is 40 ps (`doc/step_table.rst`).

## Sweep and surrogates

Each process has its own surrogates, over input transition (0.01 to 1.5 ns, log scale), VCCD (1.35 to 1.95 V) and temperature (-40 to 100 C), with VDDIO at 3.3 V. Every pin is measured in its written state on the extracted view. For each pin and each figure that the Liberty or the report needs (C_rise, C_fall, the four receiver halves, both static values and both whole-edge values) a Gaussian process regression from scikit-learn is fitted (`samplecap/surrogate.py`). Its kernel is an anisotropic RBF plus white noise over the unit cube, its targets are normalised, and its optimiser restarts from a fixed `random_state`.

- **Start points.** Every pin starts from the same 24 points (`samplecap/sweep.py`): the 8 corners of the box, 12 points of a Latin hypercube drawn with seed 7, and both ends of the index (0.01 and 1.5 ns) at the VCCD and temperature of each written corner of the process. A Liberty table is read on those planes, and a surrogate fitted to the box's corners and the hypercube alone had no run near the slow end of the tt_025C_1v40 plane, where its Liberty missed (Design review, section "Third review: corners, driver cells and budgets").
- **Active sampling.** Each round gives every pin that has not stopped up to 3 candidates of a fixed grid (10 transitions, 7 VCCD values that hold 1.40 and 1.80 V, and 5 temperatures that hold 25 C). The first is the candidate with the largest predictive deviation relative to the pin class bound (5 percent or 0.1 fF). The others follow in turn, each with the chosen points added to the fit, because a Gaussian process's deviation does not depend on the values. A pin stops when the largest relative deviation on the grid is below 0.2, or after 40 attempts. The choice reads only the table, so it depends neither on the worker count nor on the order in which runs finish.
- **Failed runs.** A failed candidate leaves the grid, counts as an attempt and is listed with its message in the table and on the surrogate page.
- **Temperature.** A point at another temperature loads its circuit afresh. The runner sorts the points of a batch by temperature and gives each worker a contiguous share, so that a worker loads each temperature once (`tests/test_runner.py`). No temperature is reached by alteration, so the alteration check covers pin, transition and VCCD.
- **Hold-out points.** `tests/cases/holdout.toml` is drawn with seed 11 by `samplecap holdout`. It holds 2 surrogate points per pin anywhere in the box and off the grid, and 7 Liberty points per pin and corner, one in every interval of the release index (0.01, 0.03, 0.1, 0.1732, 0.3, 0.6, 1.0 and 1.5 ns). A Liberty point lies more than 0.1 of its interval's log width away from the interval's ends and from its log middle, where refinement may add an entry. The hold-out rows carry the role holdout, and no fit, refinement or sampling step reads them.
- **Fit.** The full build optimises each Gaussian process's hyperparameters and writes them to `char/tt.json`. The CI build and every check recompute each posterior from the table and those hyperparameters without the optimiser, whose result depends on the machine's floating point, so that every machine writes the committed Liberty. The surrogate page lists every other optimum of a Liberty curve's likelihood near the committed one, with how far its predictions lie from the committed model's at the hold-out points.
- **Liberty.** The tt corners (tt_025C_1v80 and tt_025C_1v40) are written from the tt surrogates on one transition index for every corner of the release: the base 0.01, 0.03, 0.1, 0.3, 0.6, 1.0 and 1.5 ns, with the middle of an interval added wherever linear interpolation between its ends misses a surrogate by more than half the bound at either corner. Each corner's Liberty is written to `build/staging/lib/` and moved into `build/lib/` only once its gates have passed.

The sweep table `char/tt.csv` keeps one row per run with its role (start, sampled or holdout), the measured figures and the first 16 hex digits of the run's cache key. The split figures are formed again from them when the table is read. Its header records the hashes of the extracted netlist, the deck templates and the measurement code, the sampler's limits, batch, seeds and the transitions of the corners' start points, the index, and each pin's attempts, failures and reason for stopping.

The views table `char/tt_025C_1v80.csv` keeps direct runs of the three netlist views at tt_025C_1v80 (`samplecap build --views --corner tt_025C_1v80`): the extracted view on its own index with interval middles, the side states and the Liberty hold-out points of that corner, and the devices and schematic views on the extracted view's final index. It serves the report's split of each pin's load into devices and wiring and the order check, and no Liberty is written from it.

## Gates

Two gates judge the models, with the bound of 5 percent or 0.1 fF, whichever is larger. Both run in the full build and in the CI build, fail the build when they miss, and never stand on the pending list.

- **Surrogate unseen points.** Every surrogate against its stored surrogate hold-out runs. A missing or failed hold-out run cannot be judged and fails the gate.
- **Liberty unseen points.** Every corner's Liberty, read back and interpolated, against its stored Liberty hold-out runs and, in CI, the fresh runs. A missing hold-out row fails at every corner. A corner whose measured points miss, or that holds a run that cannot be judged, is left out of the written library only where the pending list names it (`gpiov2:liberty:NAME/present`) and at least one of its measured points misses, and the row must state the worst measured error as the build prints it (for example "6.54 percent, 1.31 of the bound"). A listed corner that no longer misses fails.

## CI build

`samplecap build --ci --process tt` does not sample again. It checks that the tables were made by the current netlist views, decks and measurement code, that the table's attempt limit, deviation limit, batch size, seeds and corner start transitions are the sampler's, recomputes every posterior from the committed hyperparameters, checks that the table's index is the refinement of those models, and writes each corner's Liberty on the table's index to the staging folder. It then runs the fixed CI sample of 8 runs in one pool: 4 table rows at start points (OUT, DM[0], ENABLE_H and PAD), which must reproduce within 0.5 percent, and 4 Liberty hold-out points afresh (OUT at 0.01 to 0.03 ns and PAD at 1 to 1.5 ns at tt_025C_1v80, DM[0] at 1 to 1.5 ns and HLD_H_N at 0.01 to 0.03 ns at tt_025C_1v40), and judges both gates. Only the corners that pass reach `build/lib/`.

## Checks

Each check is `samplecap check NAME`, runs on the extracted view, and exits non-zero when it misses. Every error of the project's inputs or results is printed as one line, `samplecap: <message>`, with exit code 1. The checks that read the Liberty write it afresh from the committed table and hyperparameters to the staging folder and read it back.

| check | what it compares |
|---|---|
| `unseen` | both gates from the stored hold-out runs; `--fresh` also reruns the fixed subset of Liberty hold-out points |
| `order` | where direct runs at a corner's VCCD and temperature show C_rise and C_fall differing by more than 1.5 percent, that corner's Liberty has the same order |
| `values` | capacitance, rise and fall capacitance, both range ends and every receiver table entry of every pin at each corner against the surrogate, at the writer's print precision of 6 significant digits |
| `reproduce` | the 4 table rows of the CI sample rerun within 0.5 percent of their stored figures |
| `pad-deck` | renders the PAD deck at the corner's VCCD and asserts that the driver is off (DC current into PAD at VDDIO/2 below 1 uA); CI runs it at both written corners, where it stands in for signoff's float test of PAD |
| `alter` | points reached by `alter` on a loaded circuit against the same points from a freshly loaded deck |
| `kit` | a finding, never a gate: our capacitance at tt_025C_1v80 against the kit's pad Liberty, written to `doc/kit_finding.rst` |

`samplecap report --plane PIN` runs a pin on a plane of VCCD and transition at 25 C and writes `doc/plane_tt_PIN.rst` against its surrogate. These runs enter no table.

## Results

The sweep table `char/tt.csv` (150 kB, measurement version measure-7), its hyperparameters `char/tt.json` and the Liberty `liberty/tt_025C_1v80/samplecap_gpiov2.lib` and `liberty/tt_025C_1v40/samplecap_gpiov2.lib` come from `samplecap build --process tt` on the 8-core machine with 8 workers, on 2026-12-21, after the start points gained the ends of each written corner's index. The table holds 911 runs (480 start, 111 sampled and 320 hold-out runs), one of which failed: a PAD start point at 0.34 ns, 1.701 V and -39.3 C, whose operating point stopped source stepping at 36.7 percent of the supplies. The build ran in two parts. The first measured 95 runs (69 of the new start points and 26 sampled ones) and took the other runs from the earlier table (400 start, 85 sampled and 320 hold-out runs) and 11 start points from the cache of a run-cost probe; it printed 1166 s for the start points and 1027 s for the 6 rounds of sampling, passed both gates and failed only because tt_025C_1v40 still stood on the pending list. The second part, after that row was removed, took every run from the table, and its record `char/tt_build.txt` is the one committed. Twelve pins stopped at their 24 start points, OE_N after 30 attempts, DM[1] after 36 and IB_MODE_SEL after 37, each with a relative deviation below 0.2, and INP_DIS, DM[2], DM[0], VTRIP_SEL and HLD_OVR at the limit of 40. All of OUT's runs passed, the three below 0 C above 0.1 ns among them. The index of the release is 0.01, 0.03, 0.1, 0.1732, 0.3, 0.6, 1.0 and 1.5 ns.

| gate | points | worst core | worst hv | worst pad |
|---|---|---|---|---|
| surrogate, hold-out points in the box | 40 | 0.72 of the bound (DM[2] C2 rise at 0.5988 ns, 1.679 V, 97.3 C: 3.58 percent) | 0.15 | 0.02 |
| Liberty tt_025C_1v80 | 140 | 0.52 (INP_DIS C2 rise at 0.5186 ns: 2.60 percent) | 0.33 | 0.36 |
| Liberty tt_025C_1v40 | 140 | 0.64 (DM[0] C2 rise at 1.2843 ns: 3.22 percent) | 0.61 | 0.29 |

Before the start points gained the corners' index ends, the Liberty of tt_025C_1v40 missed at INP_DIS (C2 rise at 1.0753 ns, 6.54 percent, 1.31 of the bound) and HLD_OVR, and was left out. Direct runs of INP_DIS on the 25 C plane (`doc/plane_tt_INP_DIS.rst`, `samplecap report --plane INP_DIS`, 30 runs that enter no table) show C2 rise stepping up by 0.3 to 0.65 fF at a transition that moves from 0.55 to 0.8 ns at 1.8 V to 1.1 to 1.5 ns at 1.4 V. The earlier surrogate smoothed that step into a bump up to 1.52 of the bound above the runs; the surrogate of this table lies within 0.80 of the bound of all 30 runs in C2 rise. These runs and the corner's hold-out points had shown the miss before the start points were changed, so they judge the change as well as having found the fault. The surrogate page (`doc/surrogate_tt.rst`, `samplecap report --surrogate`) gives every pin's runs, stop and errors, the failed run, and the other optima of each Liberty curve's likelihood: 16 curves of 10 pins have an optimum of higher likelihood than the full build's 5 starts found, and the furthest, INP_DIS's C2 rise (log likelihood 25.95 against the committed 15.80), predicts up to 3.11 percent (0.62 of the bound) away from the committed model at the hold-out point at 0.821 ns at tt_025C_1v40.

The views table `char/tt_025C_1v80.csv` comes from `samplecap build --views --corner tt_025C_1v80 --jobs 8` of measure-7 (7253 s on 8 workers; the 80 runs of the base index and 5 interval middles were taken from the cache of an earlier part, and the 140 hold-out rows from the sweep build's Liberty hold-out runs at tt_025C_1v80, which have the same decks). The extracted view's 368 runs and the devices view's 120 passed. Of the schematic view's 120 runs, 99 failed with "source stepping failed" at 2.9491 percent of the supplies under measure-7's operating-point order, so only DM[1], ENABLE_H, PAD and ENABLE_INP_H keep a schematic column; the pending list holds `samplecap:schematic-view`. Per-pin figures of the views are in `doc/results_tt_025C_1v80.rst` (from `samplecap report`): each pin's load split into its static values, the Miller part over the whole edge and within the ramp, and the charge after the ramp, as `doc/method.rst` defines them, and each pin's views with the wiring share. Wiring is 30 to 91 percent of a pin's C_rise at 0.1 ns, and PAD's junctions make its devices view 70 percent larger than its schematic.

The kit finding (`doc/kit_finding.rst`, `samplecap check kit` on this table) is a median absolute error of 13.3 percent against the kit's pad Liberty. The maximum time step of 40 ps stays within 0.138 percent of the 2.5 ps result on every entry of the time-step table (`doc/step_table.rst`, 30 runs of measure-5, whose decks differ from measure-7's in the options line only). CI's stage times are in `doc/ci_times.rst`: 1953 s under `taskset -c 2-7` and 3535 s under `taskset -c 0,1`, both of commit 201b766, in clean clones with an empty HOME, run side by side. Both exited with 0 and ended with SIGNOFF OPEN (liberty open on the two corners without a lib, ss_100C_1v40 and ff_n40C_1v95; logic open on PAD at both written corners under their 'tool:' rows). The unit tests run beside the build and signoff, and the alteration check beside signoff, so their stage times overlap the others'.

## Layout

```
samplecap/      cli, errors, corners, pins, kit, netlist, extracted, compare, deck, ngspice, measure,
                runner, cache, table, sweep, surrogate, holdout, bound, build, liberty (writer),
                liberty_reader, checks, steps, cost, report
decks/          the SPICE deck template and the side states of each pin class
extract/        KLayout and Magic scripts of the extraction, and the explained netgen differences
scripts/        venv, ci-times, check-pending
signoff/        signoff configuration, the locked limits and the pending list
char/           the sweep table, hyperparameters and build record of each process, and the views table
liberty/        committed Liberty of the full build
doc/            method notes, the design review table, results with the run that made them
tests/          pytest, with cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for patches
```
