# samplecap

samplecap measures how the core-side pins of the sky130 GPIO pad (sky130_fd_io__top_gpiov2) load the cells that drive them, by integrating the charge that ngspice (libngspice in shared mode) draws through each pin over a ramp of known transition. It fits a surrogate of each pin's figures over input transition, VCCD and temperature, and writes the load as Liberty of four corners (tt_025C_1v80, tt_025C_1v40, ss_100C_1v40 and ff_n40C_1v95) (capacitance, rise and fall capacitance, their ranges and receiver_capacitance tables) that OpenSTA and Yosys read.

## Design

The pad is characterised as laid out. We flatten the kit's GDS with KLayout, extract it with Magic, compare the extraction with the kit's schematic in netgen, and measure the flat extracted view. The devices view (the extraction without its wiring capacitors) splits each pin's load into devices and wiring, and the kit's schematic serves the comparison with the kit.

Each run measures one pin in its written state. It takes the pin's DC current at each rail from two operating points and integrates the charge of a transient that holds an unmeasured edge pair, a 20 mV step at each rail and a measured rise and fall, each followed by a settle interval. A run that has not settled, whose rise and fall whole-edge charges disagree, or that passes one of ngspice's step limits fails with its message and gives no figure.

Each process has its own Gaussian process surrogates, one per pin and figure. They are fitted to fixed start points and to points chosen by active sampling where the predictive deviation is largest. The surrogates of ss and ff are tt's prediction plus a model of their difference from it. Every corner is written from its process's surrogates on one transition index for the release.

Two gates judge the models against hold-out runs that no fit reads, with the bound of 5 percent or 0.1 fF, whichever is larger. One judges every surrogate, the other every corner's Liberty read back and interpolated. Both run in the full build and in the CI build and fail the build when they miss (doc/build.rst, section Gates). The CI build samples nothing and recomputes every posterior from the committed table and hyperparameters, so that every machine writes the committed Liberty.

## Commands

On a fresh machine of the `chip` kind, from a clone of this repository:

```
scripts/venv && build/venv/bin/samplecap build
scripts/venv && build/venv/bin/python -m pytest -q
```

The first is the main job. It extracts the pad from the kit's layout and prepares its netlist views, runs the start points, the active sampling and the hold-out points of every pin of tt and then of ss and ff, fits the surrogates, and writes for each process `char/PROCESS.csv` (sweep table), `char/PROCESS.json` (hyperparameters), `char/PROCESS_build.txt` (build record) and the Liberty of each of its corners that meets its hold-out points (`build/lib/<corner>/samplecap_gpiov2.lib`). `--process tt` (or ss, ff) builds one process. It prints its plan first and each stage's time, with the runs it measured, as the stage ends.

- Where the committed table was made by the current netlist, decks and measurement code (its header records their hashes), the build takes each of its rows as the run of the same deck, by the cache key each row carries, and measures only what the table lacks. On a fresh clone it then writes the committed Liberty in minutes, most of them the extraction and the fits.
- `--fresh` measures every run again. A run of the extracted pad costs about a core-minute (the tt build of measure-8 measured 911 runs in 6933 s on 8 workers, 61 core-seconds a run), so the 2200 runs of the three tables take about 4.7 hours on 8 workers and 19 on 2.
- Every finished run goes into the cache (`build/cache/`), so a build that is stopped and started again reruns no finished point and picks the same next points. `--jobs N` sets the worker count (default: every core).

The second runs the tests (the unit-test stage in `doc/ci_times.rst`). `scripts/venv` makes `build/venv` with Python 3.11 or newer, numpy, scikit-learn (pinned to the version that fitted `char/*.json`), matplotlib and pytest. CI (`.ci/run`) runs this command beside the CI builds, the checks and signoff (doc/build.rst, section CI build).

## Driver cells

The cells that drive the pad pins (sky130_fd_sc_hd inv_1, inv_4, buf_1, buf_4, nand2_1 and nor2_1) are characterised on signoff's own C-only extraction of the kit's layout (`signoff extract signoff/hd.toml`), which is the netlist that signoff simulates. `samplecap build-cells` (part of the main job) loads each cell, pin and corner once and alters its load and input ramp for each run, finds max_capacitance at ss_100C_1v40, measures 7 by 7 tables over the kit's input transitions and loads up to max_capacitance, splits each interval where linear interpolation misses a midpoint run by half the bound (5 percent or 2 ps), and adds pin capacitance, leakage per input state and internal power. Each corner's hold-out points (`tests/cases/hd_holdout.toml`) are then run and compared with the Liberty read back, and a cell that misses is left out (`doc/hd_results.rst` gives the figures). `--ci` also compares each corner's Liberty with the committed `liberty/CORNER/samplecap_hd.lib` entry by entry. signoff judges tt_025C_1v80 and tt_025C_1v40 (`signoff/hd.toml`). At tt_025C_1v40 its reference check compares nothing and notes that the kit ships none of the cells at tt, 1.4 V, 25 C, so its arcs check and our hold-out points are the judges there. ss_100C_1v40 and ff_n40C_1v95 pass signoff's arcs check but miss its kit median and stand in `signoff/pending`.

## Sign-off

`signoff` is a tool the project needs (on PATH), and it is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part of the design not built yet, and no release is cut while it holds a row.

`signoff/gpiov2.limits.toml` and `signoff/hd.limits.toml` are the locked part of the specification, copied from the lock, and `signoff run` compares them with the lock itself. The first names the pad's four corners without a lib, and `signoff/gpiov2.toml` gives each written corner its lib and a [[rebuilt]] entry. A corner that is not written stands in `signoff/pending` as `gpiov2:liberty:NAME/present` with its reason. The second holds the corners of the driver cells, which `signoff/hd.toml` gives their libs in the same way.

The other tools are ngspice 45, the sky130A kit under `$PDK_ROOT` (default /opt/pdk), OpenSTA, Yosys, Magic, netgen and KLayout (doc/build.rst, section Tools).

## Where things are

```
samplecap/      cli, build, report, corners, kit, errors, paths
  engine/       ngspice session, runner, cache, measurement table, thresholds
  pad/          pins, netlist views, extraction and comparison, deck, measurement, delays, steps, cost
  models/       sweep, surrogates, bound, hold-out draw
  liberty/      writers, readers, lookup, release index
  checks/       the pad's checks
  cells/        the driver cells
decks/          SPICE deck templates and the side states of each pin class
extract/        KLayout and Magic scripts, and the explained netgen differences
scripts/        venv, ci-times, check-pending
signoff/        signoff configuration, the locked limits and the pending list
char/           sweep table, hyperparameters and build record of each process, and the views table
liberty/        committed Liberty of the full build
tests/          pytest, with cases/ for inputs we write and faults/ for patches
```

| page | holds |
|---|---|
| doc/method.rst | the waveform, figures, failed runs, surrogates, Liberty attributes and engine |
| doc/build.rst | netlist views, runs, sweep, tables, gates, CI build, checks, tools |
| doc/pad_results.rst | results of measure-8 with their runs, and CI times |
| doc/hd_results.rst | the driver cells' tables, hold-out misses, pin capacitance and leakage (generated) |
| doc/design_review.rst | the design review table |
| doc/surrogate_PROCESS.rst | each pin's runs, model and errors (generated) |
| doc/results_tt_025C_1v80.rst | per-pin figures and netlist views (generated) |
| doc/kit_finding_CORNER.rst | our capacitance against the kit's (generated) |
| doc/pad_delays.rst, doc/plane_tt_INP_DIS.rst, doc/step_table.rst, doc/cost_table.rst, doc/ci_times.rst | delays, a pin plane, time steps, view costs, CI stage times (generated) |
