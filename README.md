# samplecap

samplecap measures how the core-side pins of the sky130 GPIO pad (sky130_fd_io__top_gpiov2) load the cells that drive them, by integrating the charge that ngspice (libngspice in shared mode) draws through each pin over a ramp of known transition. It writes that load as per-corner Liberty (capacitance, rise and fall capacitance, their ranges and receiver_capacitance tables) that OpenSTA and Yosys read.

## Commands

On a fresh machine of the `chip` kind, from a clone of this repository:

```
scripts/venv && build/venv/bin/samplecap build --corner tt_025C_1v80
scripts/venv && build/venv/bin/python -m pytest -q
```

The first runs the main job. It extracts the pad from the kit's layout and prepares its netlist views (below), measures every input and inout pin of the core, hv and PAD classes on the transition index, writes the measurement table `char/tt_025C_1v80.csv` and the Liberty `build/lib/tt_025C_1v80/samplecap_gpiov2.lib`. It uses every core (`--jobs N` sets the worker count). The committed build took 4667 s on 6 workers (see Results). The second runs the tests. `scripts/venv` makes `build/venv` with Python 3.11 or newer, numpy and pytest.

`.ci/run` is CI. It installs what it uses, runs the test command above, the CI build (`samplecap build --ci`, which checks that the committed table was made by the current netlist, decks and measurement code and writes the Liberty from it), the checks below, prints the pending list and runs `signoff run signoff/gpiov2.toml`.

## What the project needs

| tool | where it is found |
|---|---|
| ngspice 45 as `libngspice.so` | /usr/local/lib, or `SAMPLECAP_LIBNGSPICE` |
| sky130A with sky130_fd_io and the combined models | `$PDK_ROOT` (default /opt/pdk) |
| OpenSTA (`sta`) and Yosys | PATH, for the Liberty tests |
| Magic, netgen and KLayout (`klayout -b`) | PATH, for the extraction and its comparison with the schematic |
| `signoff` | PATH |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part of the design not built yet, and no release is cut while it holds a row.

`signoff/gpiov2.limits.toml` is the locked part of the specification, copied into the project from the lock. `signoff run` compares it with the lock itself.

## Netlist views

The pad is characterised as laid out. `samplecap/extracted.py` flattens the kit's GDS of sky130_fd_io__top_gpiov2 with KLayout (`extract/flatten.py`, keeping only the top cell's labels) and extracts it with Magic (`extract/extract.tcl`, no resistance, every capacitor) in `build/extract/`, never in the PDK. The extraction is made again only when the kit's GDS or one of the two scripts changes. netgen compares it with the kit's schematic (`samplecap/compare.py`, both flat with the metal pieces shorted), and the preparation fails on a difference that `extract/differences.toml` does not explain. Preparation then writes three views to `build/netlist/<view>/`, each with a log of what was changed and why:

| view | netlist | use |
|---|---|---|
| extracted | the flat extraction: metal and local-interconnect pieces below 1 Ohm shorted (a piece between two ports becomes a 0 V source), nets without a DC path tied to VSSD through 1 TOhm, identical parallel devices merged with the multiplier m, the ESD clamps below the clamp model's smallest bin simulated as sky130_fd_pr__nfet_g5v0d10v5, capacitors sorted by node pair with zeros dropped, every element renumbered | the Liberty and every check |
| devices | the extracted view without its wiring capacitors | the split of each pin's load into devices and wiring |
| schematic | the kit's SPICE netlist with the same clamp substitution | the kit finding, for comparison |

Each view's netlist hash is in the measurement table's header and in every cache key, and the table has a view column. signoff simulates the extracted view (`netlist =` in `signoff/gpiov2.toml`). `samplecap cost` times one OUT and one PAD run of each view in our engine and signoff's logic and arcs checks on each view, and writes `doc/cost_table.rst`.

## Checks

Each check is `samplecap check NAME`, runs on the extracted view, and exits non-zero when it misses. Every error of the project's inputs or results is printed as one line, `samplecap: <message>`, with exit code 1.

| check | what it compares |
|---|---|
| `unseen` | the written Liberty, read back and interpolated, against direct runs at the hold-out transitions of `tests/cases/holdout.toml` (5 percent or 0.1 fF, whichever is larger), and with `--fresh` a fixed subset rerun afresh |
| `order` | where direct runs show C_rise and C_fall differing by more than 1.5 percent, the read-back Liberty has the same order |
| `values` | capacitance, rise and fall capacitance, both range ends and every receiver table entry of every pin against the runs, at the writer's print precision of 6 significant digits |
| `reproduce` | OUT, OE_N, DM[0], ENABLE_H and PAD at 0.1 ns rerun within 0.5 percent of the committed Liberty (`--liberty PATH` names another), which is read and validated before any run |
| `pad-deck` | renders the PAD deck and asserts that the driver is off (DC current into PAD at VDDIO/2 below 1 uA) |
| `alter` | points reached by `alter` on a loaded circuit against the same points from a freshly loaded deck |
| `kit` | a finding, never a gate: our capacitance against the kit's pad Liberty, written to `doc/kit_finding.rst` |

## Results

The committed table `char/tt_025C_1v80.csv` and Liberty `liberty/tt_025C_1v80/samplecap_gpiov2.lib` were made by `samplecap build --corner tt_025C_1v80 --jobs 6` on cores 0 to 5 of the 8-core machine (measurement version measure-4), in 4667 s. It ran 268 runs on the extracted view (120 on the index, 100 interval middles, 8 in other side states and 40 hold-out points), none failed, and 120 index runs each on the devices and schematic views. The build took its results from the cache where a run of the same deck was stored: 24 extracted index runs at 0.01, 0.1 and 1.5 ns come from a trial of the same decks just before it, and every schematic run from a run of the same points on cores 6 and 7 that shared the cache during the build. The index gained 0.0316 and 0.2449 ns, where linear interpolation first missed the bound, and every interval's middle then passed. ENABLE_VDDIO at 1.5 ns failed on the devices and schematic views, because its whole-edge rise and fall charges disagreed by 0.52 and 0.56 percent (limit 0.5 percent), so those two views lack that point. The Liberty comes from the extracted view alone.

Per-pin figures are in `doc/results_tt_025C_1v80.rst` (from `samplecap report`). It splits each pin's load into its static values, the Miller part over the whole edge and within the ramp, and the charge after the ramp, as `doc/method.rst` defines them, and gives each pin's extracted, devices and schematic figures with the wiring share. Wiring is 30 to 91 percent of a pin's C_rise at 0.1 ns, and PAD's junctions make its devices view 70 percent larger than its schematic. The kit finding (`doc/kit_finding.rst`) is a median error of 13.2 percent against the kit's pad Liberty, where the schematic gave 56.1 percent. The run cost of the three views is in `doc/cost_table.rst`. CI's stage times are in `doc/ci_times.rst`: 2048 s on all 8 cores and 2685 s under `taskset -c 0,1`, both of commit a81566b. The 8-core run had the machine to itself. The 2-core run shared it with the time-step table and a CI run of the next commit, both on cores 2 to 7. The time-step table in `doc/step_table.rst` was measured again on the extracted view with the 10 ns settle intervals (`samplecap steps --corner tt_025C_1v80 --jobs 6` on cores 2 to 7, beside a CI run on cores 0 and 1). The shipped 20 ps step stays within 0.055 percent of the 2.5 ps result on every entry.

## Layout

```
samplecap/      cli, errors, corners, pins, kit, netlist, extracted, compare, deck, ngspice, measure,
                runner, cache, table, holdout, bound, build, liberty (writer), liberty_reader, checks,
                steps, cost, report
decks/          the SPICE deck template and the side states of each pin class
extract/        KLayout and Magic scripts of the extraction, and the explained netgen differences
scripts/        venv, ci-times, check-pending
signoff/        signoff configuration, the locked limits and the pending list
char/           measurement tables of the full build
liberty/        committed Liberty of the full build
doc/            method notes, the design review table, results with the run that made them
tests/          pytest, with cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for patches
```
