# samplecap

samplecap measures how the core-side pins of the sky130 GPIO pad (sky130_fd_io__top_gpiov2) load the cells that drive them, by integrating the charge that ngspice (libngspice in shared mode) draws through each pin over a ramp of known transition. It writes that load as per-corner Liberty (capacitance, rise and fall capacitance, their ranges and receiver_capacitance tables) that OpenSTA and Yosys read.

## Commands

On a fresh machine of the `chip` kind, from a clone of this repository:

```
scripts/venv && build/venv/bin/samplecap build --corner tt_025C_1v80
scripts/venv && build/venv/bin/python -m pytest -q
```

The first runs the main job. It prepares the pad netlist from the kit, measures every input and inout pin of the core, hv and PAD classes on the transition index, writes the measurement table `char/tt_025C_1v80.csv` and the Liberty `build/lib/tt_025C_1v80/samplecap_gpiov2.lib`. It uses every core (`--jobs N` sets the worker count). The committed build took 949 s on 6 workers (see Results). The second runs the tests. `scripts/venv` makes `build/venv` with Python 3.11 or newer, numpy and pytest.

`.ci/run` is CI. It installs what it uses, runs the test command above, the CI build (`samplecap build --ci`, which checks that the committed table was made by the current netlist, decks and measurement code and writes the Liberty from it), the checks below, prints the pending list and runs `signoff run signoff/gpiov2.toml`.

## What the project needs

| tool | where it is found |
|---|---|
| ngspice 45 as `libngspice.so` | /usr/local/lib, or `SAMPLECAP_LIBNGSPICE` |
| sky130A with sky130_fd_io and the combined models | `$PDK_ROOT` (default /opt/pdk) |
| OpenSTA (`sta`) and Yosys | PATH, for the Liberty tests |
| `signoff` | PATH |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part of the design not built yet, and no release is cut while it holds a row.

`signoff/gpiov2.limits.toml` is the locked part of the specification, copied into the project from the lock. `signoff run` compares it with the lock itself.

## Checks

Each check is `samplecap check NAME` and exits non-zero when it misses. Every error of the project's inputs or results is printed as one line, `samplecap: <message>`, with exit code 1.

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

The committed table `char/tt_025C_1v80.csv` and Liberty `liberty/tt_025C_1v80/samplecap_gpiov2.lib` were made by `samplecap build --corner tt_025C_1v80 --jobs 6` on an 8-core machine (measurement version measure-4): 268 runs (120 on the index, 100 interval middles, 8 in other side states and 40 hold-out points), none failed, 949 s on 6 workers. The build prints its plan before the first run and names the stage in every progress line. The index gained 0.0316 and 0.2449 ns, where linear interpolation first missed the bound, and every interval's middle then passed. Per-pin figures are in `doc/results_tt_025C_1v80.rst` (from `samplecap report`), which splits each pin's load into its static values, the Miller part over the whole edge and within the ramp, and the charge after the ramp, at 0.1 and 1.5 ns, as `doc/method.rst` defines them. The time-step table is in `doc/step_table.rst`, the kit finding in `doc/kit_finding.rst` and CI's stage times in `doc/ci_times.rst`.

## Layout

```
samplecap/      cli, errors, corners, pins, kit, netlist, deck, ngspice, measure, runner, cache,
                table, holdout, bound, build, liberty (writer), liberty_reader, checks, steps, report
decks/          the SPICE deck template and the side states of each pin class
scripts/        venv, ci-times, check-pending
signoff/        signoff configuration, the locked limits and the pending list
char/           measurement tables of the full build
liberty/        committed Liberty of the full build
doc/            method notes, the design review table, results with the run that made them
tests/          pytest, with cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for patches
```
