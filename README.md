# samplecap

samplecap measures how the core-side pins of the sky130 GPIO pad (sky130_fd_io__top_gpiov2) load the cells that drive them, by integrating the charge that ngspice (libngspice in shared mode) draws through each pin over a ramp of known transition. It writes that load as per-corner Liberty (capacitance, rise and fall capacitance, their ranges and receiver_capacitance tables) that OpenSTA and Yosys read.

## Commands

On a fresh machine of the `chip` kind, from a clone of this repository:

```
scripts/venv && build/venv/bin/samplecap build --process tt
scripts/venv && build/venv/bin/python -m pytest -q
```

The first runs the main job for the tt process. It extracts the pad from the kit's layout and prepares its netlist views (below), samples every input and inout pin of the core, hv and PAD classes over input transition, VCCD and temperature, fits a surrogate per pin and figure, and writes the sweep table `char/tt.csv`, the fitted models `build/surrogate/tt.json` and the Liberty of each tt corner (`build/lib/<corner>/samplecap_gpiov2.lib`) whose hold-out points it meets. It uses every core (`--jobs N` sets the worker count), prints its plan first and each stage's time as it ends, and can be stopped and started again: every finished run is in the cache, and the same next points are chosen. The second runs the tests. `scripts/venv` makes `build/venv` with Python 3.11 or newer, numpy, scikit-learn, matplotlib and pytest.

`.ci/run` is CI. It installs what it uses, runs the test command above, the CI build (`samplecap build --ci --process tt`, below), the checks below, prints the pending list and runs `signoff run signoff/gpiov2.toml`.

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

## Sweep and surrogates

Each process has its own surrogates, over input transition (0.01 to 1.5 ns, log scale), VCCD (1.35 to 1.95 V) and temperature (-40 to 100 C), with VDDIO at 3.3 V. Every pin is measured in its written state on the extracted view. For each pin and each figure that the Liberty or the report needs (C_rise, C_fall, the four receiver halves, both static values and both whole-edge values) a Gaussian process regression from scikit-learn is fitted (`samplecap/surrogate.py`). Its kernel is an anisotropic RBF plus white noise over the unit cube, its targets are normalised, and its optimiser restarts from a fixed `random_state`.

- **Start points.** Every pin starts from the same 20 points (`samplecap/sweep.py`): the 8 corners of the box and 12 points of a Latin hypercube drawn with seed 7.
- **Active sampling.** Each round gives every pin that has not stopped up to 3 candidates of a fixed grid (10 transitions, 7 VCCD values that hold 1.40 and 1.80 V, and 5 temperatures that hold 25 C). The first is the candidate with the largest predictive deviation relative to the pin class bound (5 percent or 0.1 fF). The others follow in turn, each with the chosen points added to the fit, because a Gaussian process's deviation does not depend on the values. A pin stops when the largest relative deviation on the grid is below 0.2, or after 40 attempts. The choice reads only the table, so it depends neither on the worker count nor on the order in which runs finish.
- **Failed runs.** A failed candidate leaves the grid, counts as an attempt and is listed with ngspice's or the measurement's message in the table and on the surrogate page.
- **Temperature.** A point at another temperature loads its circuit afresh. The runner sorts the points of a batch by temperature and gives each worker a contiguous share, so that a worker loads each temperature once (`tests/test_runner.py`). No temperature is reached by alteration, so the alteration check covers pin, transition and VCCD.
- **Hold-out points.** `tests/cases/holdout.toml` is drawn with seed 11 by `samplecap holdout`. It holds 2 surrogate points per pin anywhere in the box and off the grid, the same as in the earlier draw, and 7 Liberty points per pin and corner, one in every interval of the release index. A Liberty point lies more than 0.1 of its interval's log width away from the interval's ends and from its log middle, where refinement may add an entry. The hold-out rows carry the role holdout, and no fit, refinement or sampling step reads them. A hold-out run that fails the measurement's own checks holds no figures to compare. It is named by the check and on the surrogate page, and every pin must keep at least one hold-out run that succeeded of each kind, at each corner for the Liberty points, or the check fails. The sweep table holds the Liberty points of the earlier draw, which lay in the first and the last interval of the base index, so it lacks runs at 139 of the 140 new points of each corner.
- **Liberty.** The tt corners (tt_025C_1v80 and tt_025C_1v40) are written from the tt surrogates on one transition index for every corner of the release: the base 0.01, 0.03, 0.1, 0.3, 0.6, 1.0 and 1.5 ns, with the middle of an interval added wherever linear interpolation between its ends misses a surrogate by more than half the bound at either corner.

The sweep table `char/tt.csv` keeps one row per run with its role (start, sampled or holdout), the measured figures and the first 16 hex digits of the run's cache key. The split figures are formed again from them when the table is read. Its header records the hashes of the extracted netlist, the deck templates and the measurement code, the index, and each pin's attempts, failures and reason for stopping.

The views table `char/tt_025C_1v80.csv` keeps direct runs of the three netlist views at tt_025C_1v80 (`samplecap build --views --corner tt_025C_1v80`). It serves the report's split of each pin's load into devices and wiring and the order check, and no Liberty is written from it.

## CI build

`samplecap build --ci --process tt` does not sample again. It checks that both tables were made by the current netlist views, decks and measurement code, refits every surrogate from the table, and writes each corner's Liberty on the table's index. It then runs the fixed CI sample of 8 runs in one pool: 4 table rows at start points (OUT, DM[0], ENABLE_H and PAD), which must reproduce within 0.5 percent, and 4 Liberty hold-out points afresh (OUT and PAD at tt_025C_1v80, DM[0] and HLD_H_N at tt_025C_1v40). Every refitted surrogate is compared with every surrogate hold-out row, and every written Liberty file, read back, with every Liberty hold-out row and the fresh runs. Both comparisons are gates with the bound of 5 percent or 0.1 fF, and the build fails when one misses. A corner whose Liberty misses is left out of the written library only where the pending list names it (`gpiov2:liberty:NAME/present`, signoff's own row for a corner without a lib) with its measured error, and a corner on that list whose Liberty no longer misses fails the build too.

## Checks

Each check is `samplecap check NAME`, runs on the extracted view, and exits non-zero when it misses. Every error of the project's inputs or results is printed as one line, `samplecap: <message>`, with exit code 1. The checks that read the Liberty write it afresh from the surrogates that the CI build fitted (`build/surrogate/tt.json`) and read it back.

| check | what it compares |
|---|---|
| `unseen` | every refitted surrogate against the stored surrogate hold-out runs, and each corner's Liberty, read back and interpolated, against the stored Liberty hold-out runs (5 percent or 0.1 fF, whichever is larger); `--fresh` also reruns the fixed subset of Liberty hold-out points |
| `order` | where direct runs at a corner's VCCD and temperature show C_rise and C_fall differing by more than 1.5 percent, that corner's Liberty has the same order |
| `values` | capacitance, rise and fall capacitance, both range ends and every receiver table entry of every pin at each corner against the surrogate, at the writer's print precision of 6 significant digits |
| `reproduce` | the 4 table rows of the CI sample rerun within 0.5 percent of their stored figures |
| `pad-deck` | renders the PAD deck and asserts that the driver is off (DC current into PAD at VDDIO/2 below 1 uA) |
| `alter` | points reached by `alter` on a loaded circuit against the same points from a freshly loaded deck |
| `kit` | a finding, never a gate: our capacitance at tt_025C_1v80 against the kit's pad Liberty, written to `doc/kit_finding.rst` |

## Results

The sweep table `char/tt.csv` (124 kB, measurement version measure-4) and the Liberty `liberty/tt_025C_1v80/samplecap_gpiov2.lib` come from `samplecap build --process tt` on the 8-core machine. It was run in parts, and every part took its runs from the same cache:

- The 400 start points ran first, in a pool of 6 workers that called the build's own code before the sampler was written (about 83 minutes). 54 hold-out points ran beside them in a pool of 2 workers.
- `samplecap build --process tt --jobs 8` then sampled in 10 rounds (2870 s) and ran the other hold-out points. One surrogate hold-out run of PAD (0.01483 ns, 1.717 V, -7.6 C) had not returned after more than 20 minutes in two workers. Run again in one worker, and in batch ngspice as the worker runs it (op, then tran, one thread), the transient's operating point was still in dynamic gmin stepping after 3 and after 9 minutes (the design review gives the limit that now ends such a run). The build was stopped and the 8 points that waited behind it ran in a pool of their own. The build was then started again, the worker of the PAD run was killed twice with SIGKILL from outside the build, and the runner stored the run as a failed run ("worker died twice").
- The last run of the command took every run from the cache and ended in 157 s with exit 0.

It made 688 runs, 39 of them failed: 568 start and sampled runs, which is 0.142 of a full grid of the same box (every index transition at 5 VCCD values and 5 temperatures), and 120 hold-out runs. Eleven pins stopped at their 20 start points with a relative deviation below 0.2, OE_N after 31 attempts, OUT after 38 and IB_MODE_SEL after 39, and INP_DIS, DM[2], DM[1], DM[0], VTRIP_SEL and HLD_OVR at the limit of 40. OUT's runs at -40 C and at long ramps often failed the whole-edge self-check, so 18 of its 38 attempts failed. The index of the release is 0.01, 0.03, 0.1, 0.1732, 0.3, 0.6, 1.0 and 1.5 ns.

| check | worst core | worst hv | worst pad |
|---|---|---|---|
| surrogate, 39 hold-out points in the box | 0.75 of the bound (DM[0] C2 rise, 3.73 percent) | 0.20 | 0.02 |
| Liberty tt_025C_1v80, 40 points | 0.57 (IB_MODE_SEL C2 fall, 2.85 percent) | 0.17 | 0.18 |
| Liberty tt_025C_1v40, 38 points | 1.25 (INP_DIS C2 rise at 1.1053 ns, 6.26 percent) | 0.17 | 0.27 |

The Liberty of tt_025C_1v40 misses at INP_DIS, so that corner is left out of the written library and stands on the pending list with its error. Two of its hold-out runs failed the measurement's own checks (DM[1] and ANALOG_EN near 1.1 ns). The surrogate page `doc/surrogate_tt.rst` (from `samplecap report --surrogate`) gives every pin's runs, reason for stopping and errors, and every failed run. `samplecap report --plots` draws each pin's surrogate against VCCD and temperature under `build/plots/`.

The views table `char/tt_025C_1v80.csv` was written again by `samplecap build --views --corner tt_025C_1v80 --jobs 8`, which took every run from the cache in 5 s. Its index, middles, side states, devices and schematic runs are those of the earlier views build (4667 s on 6 workers), and its 40 hold-out rows are the sweep build's Liberty hold-out runs at tt_025C_1v80, which have the same decks. ENABLE_VDDIO at 1.5 ns failed on the devices and schematic views, because its whole-edge rise and fall charges disagreed by 0.52 and 0.56 percent (limit 0.5 percent), so those two views lack that point.

Per-pin figures of the views are in `doc/results_tt_025C_1v80.rst` (from `samplecap report`). It splits each pin's load into its static values, the Miller part over the whole edge and within the ramp, and the charge after the ramp, as `doc/method.rst` defines them, and gives each pin's extracted, devices and schematic figures with the wiring share. Wiring is 30 to 91 percent of a pin's C_rise at 0.1 ns, and PAD's junctions make its devices view 70 percent larger than its schematic. The kit finding (`doc/kit_finding.rst`), from the Liberty written from the surrogates, is a median error of 13.3 percent against the kit's pad Liberty. The run cost of the three views is in `doc/cost_table.rst`, and the time-step table in `doc/step_table.rst` (the shipped 20 ps step stays within 0.055 percent of the 2.5 ps result on every entry). CI's stage times are in `doc/ci_times.rst`: 1970 s under `taskset -c 2-7` and 2320 s under `taskset -c 0,1`, both of commit 2461502, in clean clones with an empty HOME, run side by side. Both exited with 0 and ended with SIGNOFF OPEN (logic open on PAD under its 'tool:' row).

## Layout

```
samplecap/      cli, errors, corners, pins, kit, netlist, extracted, compare, deck, ngspice, measure,
                runner, cache, table, sweep, surrogate, holdout, bound, build, liberty (writer),
                liberty_reader, checks, steps, cost, report
decks/          the SPICE deck template and the side states of each pin class
extract/        KLayout and Magic scripts of the extraction, and the explained netgen differences
scripts/        venv, ci-times, check-pending
signoff/        signoff configuration, the locked limits and the pending list
char/           the sweep table of each process and the views table of tt_025C_1v80
liberty/        committed Liberty of the full build
doc/            method notes, the design review table, results with the run that made them
tests/          pytest, with cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for patches
```
