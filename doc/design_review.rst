Design review
=============

samplecap measures the core-side pin capacitance of the sky130 GPIO pad in ngspice and
writes it as Liberty. This page lists the faults found in that design, by the review of the
plan, by the second review, by the review of the extracted view and by our own runs, each
with its severity, the fix (or the reason for none) and what covers it. Parts not built
yet are held by a row of ``signoff/pending``, named here by its key. Findings of our own
runs close the page.

Severity: high means a wrong model could ship or CI could not finish, medium means a check
could pass without judging, low means cost or clarity.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - Whole-edge charge makes rise equal fall (OUT: 20.18 fC against 20.19 fC), so the order
       check compares noise and the swap fault has nothing to act on.
     - high
     - Edge figures are taken over the ramp, receiver C1 and C2 over its halves, and the
       whole-edge charge is kept as a self-check within 0.5 percent.
     - ``tests/test_measure.py`` (whole-edge limit just inside and past),
       ``tests/test_ideal_deck.py`` (C1 and C2 of a voltage-dependent capacitor against a hand
       calculation), the build's OUT rows (whole-edge agree, ramp figures differ)
   * - OpenSTA loads a pin with its range, not with rise_capacitance.
     - high
     - Ranges hold the transition index in the operating state only. ``samplecap check
       values`` compares every range end and the capacitance attributes with the runs.
       The zeroed and perturbed Liberty copies belong to the STA part.
     - ``samplecap check values`` and ``tests/test_build_checks.py``. The report_net test
       and the planted shift stand under pending row ``samplecap:design-sta``.
   * - The unseen-point gate had no Liberty value to compare.
     - high
     - Liberty hold-out points at the written corner, off the index in the first and last
       interval (seed 11, ``tests/cases/holdout.toml``), compared with the Liberty read back.
     - ``samplecap check unseen`` and fault ``pf_as_ff``
   * - The SVM rarely ranks pins by shift size when each path ends at one pin.
     - high
     - Not built yet. The ranking is designed on STA data over 200 planting seeds.
     - pending row ``samplecap:ranking``
   * - CI over its time.
     - high
     - See the budget findings.
     - ``doc/ci_times.rst``

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - Rise and fall equal at every pin.
     - high
     - As in ordinary operation.
     - as above
   * - signoff could not judge the pad as planned (HV controls at 1.8 V, DM = 001 makes
       PAD = OUT false, no delay tables, two faults not caught by signoff).
     - high
     - ``signoff/gpiov2.toml`` biases the supplies and the held controls (HV controls at
       VDDIO, DM = 110) and sets PAD's levels at VDDIO. Every fault is caught by a project
       check run as a fault command. The pad arcs are not built yet.
     - ``signoff run signoff/gpiov2.toml`` in CI with its time printed, and pending row
       ``samplecap:pad-arcs``
   * - The driver-enabled patch could be a no-op (OE_N alone leaves DM = 001).
     - medium
     - The patch sets OE_N low and DM = 110 in the PAD state, and is a command fault.
     - fault ``pad_driver_on`` with ``samplecap check pad-deck``
   * - Unseen-point gate at no written corner.
     - high
     - As in ordinary operation.
     - as above
   * - A failed run stalls active sampling.
     - medium
     - A failed candidate leaves the grid, counts as an attempt and is listed with its
       message in the sweep table and on the surrogate page.
     - ``tests/test_sweep.py`` (a stub engine fails one candidate, which is never offered
       again and counts), ``doc/surrogate_tt.rst`` (failed runs of the build)

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - Pad stage four times over budget.
     - high
     - The step comes from a measured table, and CI does not rerun the build: it checks the
       committed table's hashes, writes the Liberty from it, and reruns a fixed sample.
     - ``doc/step_table.rst``, ``doc/ci_times.rst``
   * - Six runs per pin cannot reach the bound over the sweep.
     - high
     - The full build samples each pin from 20 start points until the largest relative
       deviation is below 0.2 or it has made 40 attempts, outside CI. CI refits from the
       table and reruns a fixed sample of 8 runs.
     - the surrogate unseen-point gate in ``samplecap build`` and ``samplecap build --ci``,
       ``doc/surrogate_tt.rst``
   * - Mismatch replays at 51 minutes or more.
     - high
     - Not built yet. Paths launched in waves.
     - pending row ``samplecap:replay``
   * - signoff with fault rebuilds over budget.
     - high
     - Every fault is a command entry running one small check.
     - ``signoff/gpiov2.toml``, ``doc/ci_times.rst``
   * - The 20 ps step misses the 0.5 percent bound.
     - high
     - In-simulation integrator and a measured step table against 2.5 ps.
     - ``doc/step_table.rst``
   * - The receiver index must be fixed per release, and libngspice keeps every plot.
     - low
     - The index is written in the table's header and the Liberty is rebuilt entry by entry
       from it. Each run saves only its vectors and destroys its plot.
     - ``[[rebuilt]]`` in ``signoff/gpiov2.toml`` and ``samplecap/runner.py``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - 1. Replay waves switch every pad pin at once, so no pin is timed in its operating state.
     - high
     - Not built yet. The replay's description now holds the rule: a wave launches together
       only pins that leave each other's operating side state unchanged, holds every other
       pin at its operating level, and each pin's grouped delay is compared with a
       single-pin replay.
     - pending row ``samplecap:replay``
   * - 2. The CI refit can train on the held-out points that it is then judged by.
     - high
     - Every fit reads the rows whose role is start or sampled, never holdout, and the
       sampler and the index refinement read only the fits.
     - ``tests/test_surrogate.py`` (a changed held-out value leaves every fitted model
       unchanged)
   * - 3. CI checks unseen points only for a fixed subset.
     - high
     - CI compares the written Liberty with every held-out row of the table (no ngspice
       runs) and reruns a fixed subset afresh.
     - ``samplecap build --ci`` in ``.ci/run`` refits every surrogate from the table and
       compares it with every surrogate hold-out row, and each corner's Liberty with every
       Liberty hold-out row and 4 fresh runs
   * - 4. The capacitance values that OpenSTA uses are never checked for accuracy.
     - high
     - ``samplecap check values`` reads back capacitance, rise and fall capacitance and both
       ends of both ranges for every pin and compares them with the runs at 0.1 ns and at
       the transitions that set the range ends.
     - ``samplecap check values`` in CI and ``tests/test_build_checks.py`` (ranges built
       from C1 are caught)
   * - 5. No check shows that an altered circuit matches the deck its result is stored
       under.
     - high
     - ``samplecap check alter`` runs points with another pin, transition and VCCD by
       alteration and from a freshly loaded deck, and requires the figures to agree within
       1e-6. A point at another temperature loads its circuit afresh, and the runner sorts a
       batch by temperature, so a worker loads each temperature once. No temperature is
       reached by alteration.
     - ``samplecap check alter`` in CI, ``tests/test_runner.py`` (40 points at 4
       temperatures on 3 workers)

Review of the extracted view
----------------------------

After the first landing, the plan changed to characterise the pad as laid out, with the
schematic as a devices-only comparison. One reader, given only the requirements and the
changed plan, worked cases through it and ran the extraction twice (findings 1 to 5).
Findings 6 and 7 come from our own runs after that review.

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - 1. signoff's extraction writes nothing for the pad, and its own would not simulate.
       ``signoff extract`` ends with exit 1 on the two extra metal1 resistors at VDDIO_Q,
       and signoff's own extraction keeps the ESD clamps at w = 5.57 um, below the model's
       smallest bin, so every pad run would be void.
     - high
     - We extract the pad ourselves with Magic, C only. ``extract/flatten.py`` flattens the
       kit's GDS with KLayout and keeps only the top cell's labels, and
       ``extract/extract.tcl`` extracts in ``build/extract``, never in the PDK. Preparation
       substitutes the clamp model wherever a device of that model is narrower than 17.5 um.
       ``samplecap/compare.py`` compares the layout with the schematic by netgen, and every
       difference must be explained in ``extract/differences.toml``. signoff takes the
       prepared netlist as ``netlist =`` in ``signoff/gpiov2.toml``.
     - ``tests/test_compare.py`` (explained, unexplained and stale differences, a garbled
       table, netgen failures, and the real pad with nothing unexplained), the build's
       preparation log ``build/netlist/extracted/changes.log``, ``signoff run``
   * - 2. The extraction's hash changes on every run. Two runs differed only in Magic's
       capacitor order (18,801 capacitors, 7,563 of them 0 F), so the CI hash check would
       fail on every landing and no cache entry would be reused.
     - high
     - The prepared netlist is canonical. Capacitors are sorted by node pair, zeros are
       dropped, every element is renumbered and the devices are sorted.
     - ``tests/test_extracted.py`` (two extractions give the same bytes, and shuffled input
       gives the same bytes)
   * - 3. The schematic has no junction capacitance, so wiring would include junctions.
       None of the kit netlist's FET lines carries ad, as, pd or ps, while Magic writes them
       (ad = 3.767 on the clamp), so PAD's driver drains would be counted as wiring.
     - medium
     - The devices view is the prepared extracted netlist without its wiring capacitors, and
       the wiring is what the extracted view adds to it. The schematic is measured for the
       kit finding only.
     - the table's view column, the section Devices and wiring of the results page
       (``samplecap report``), ``tests/test_build_checks.py`` (rows of other views never
       reach the Liberty or a check)
   * - 4. The Miller split put OUT's edge difference on series resistance that OUT does not
       have, and its figures had no second calculation, so a late charge taken with the
       wrong edge or a step divided by 10 mV would pass every check.
     - medium
     - Fixed in the repairs after the first review (the row on the Miller column), with the
       static values compared with AC small-signal capacitance and the charge after the ramp
       with a ten times longer ramp. The AC comparison now runs on a small stand-in circuit,
       beside a hand estimate of its gate capacitance that would catch a factor of 2.
     - as in the repairs, ``tests/test_pad_engine.py`` on ``tests/cases/small_pad.spice``
       (static values against AC analysis and against the hand estimate), and the section
       Charge after the ramp at a ten times longer ramp of the results page
   * - 5. The CI budget does not close. The pad checks took 13.2 minutes at one corner, so
       52.8 at four, before unit tests (6.3), signoff (12) and 51 replays (at least 17).
     - high
     - The run cost of each view is measured by ``samplecap cost`` before the full build.
       The unit tests no longer simulate the pad (``tests/test_pad_engine.py`` went from
       201.5 s to 21.6 s on a stand-in), and held-out comparisons read stored rows.
     - ``doc/cost_table.rst``, ``doc/ci_times.rst`` (stage times of both CI runs)
   * - 6. (our runs) signoff's runs on the extraction never finished. With the metal1 pieces
       shorted, its logic and arcs runs on the pad hit the 30-minute time-out on 2 cores
       (463 and 285 s on the schematic), because 150 nets are metal held only by coupling
       capacitors and the DC point is singular.
     - high
     - Preparation ties every net without a DC path (through a FET's drain, source or body,
       or a resistor) to VSSD through 1 TOhm, 150 nets today. The first trial of signoff's
       arcs deck then took 58 s against 27 s on the schematic.
     - ``tests/test_extracted.py`` (the tie count, nets with and without a DC path),
       ``signoff run``
   * - 7. (our runs) Four extracted corners do not fit 60 minutes on 2 cores. signoff's logic
       run on the pad is one process of about 1000 s per corner, twice the schematic's cost,
       and two cores run two processes at a time, so four corners take over an hour before
       any of our own checks.
     - high
     - CI must end within 60 minutes on the 8-core machine and within 120 minutes under
       ``taskset -c 0,1``. Both times are measured.
     - ``doc/ci_times.rst``

Findings of our own runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - The first rise from the DC solution draws more charge than every later one on PAD
       (2030 fC against 2004 fC at 0.3 ns) and on ENABLE_VDDIO (15.45 fC against 15.35 fC),
       so the whole-edge self-check failed on every run of those pins (runs of the first
       build at tt_025C_1v80, before the unmeasured edge pair was added).
     - high
     - Every run begins with one unmeasured rise and fall at the same transition.
     - the whole-edge self-check of every run of the build, described in ``doc/method.rst``
   * - PAD's 20 mV step did not settle within 300 ps, nor within 1.2 ns at a 2.5 ps step
       (PAD runs of the first build).
     - medium
     - PAD's steps hold for 2.5 ns.
     - the settle check of every PAD run
   * - With a 5 ps or 10 ps step, C1 and C2 at 0.01 ns missed the 2.5 ps result by up to
       0.84 percent, while 20 ps passed, because the split point of a 16.7 ps ramp fell
       between time points (``samplecap steps`` before the 50 percent corner was added).
     - medium
     - The waveform has a corner at each ramp's 50 percent point, so the simulator lands
       there.
     - ``doc/step_table.rst``
   * - Pin sources written as plain PWL sources made the OUT run stop with "timestep too
       small" at the ramp.
     - medium
     - Every pin is driven by a behavioural source with a 0 V sense source in series, set by
       a level and a select source, which ``alter`` changes without reloading the circuit.
     - ``samplecap check alter``
   * - A run reached by alteration and the same run from a fresh load differ by about 1e-13
       in a capacitance and 1e-8 in a DC current of a few pA, because the DC solution starts
       from the previous one, so one and two workers did not give equal figures (the one
       against two workers test of ``tests/test_pad_engine.py``).
     - low
     - Figures are stored to 10 significant digits and DC currents to 3.
     - ``tests/test_pad_engine.py``
   * - A cached failure outlived the fix of the code that caused it, because the cache key
       held a version string only.
     - medium
     - The key holds the SHA-256 of the measurement code too.
     - ``samplecap/build.py`` (``Context.measurement_version``)
   * - ngspice ends some runs a few femtoseconds short of the stop time, and the window check
       compared the ends to 1e-9 relative, so 39 of 80 middle runs of the first build failed.
     - low
     - The run's end is compared with the stop time within 1 ps.
     - every run of the build (268 runs in ``char/tt_025C_1v80.csv``, none failed) and
       ``tests/test_measure.py`` (a run 2 ps short fails, 0.5 ps short passes)
   * - The netlist fault (input-stage length doubled on OUT) was planned to move OUT by more
       than 0.5 percent. On the patched netlist OUT's 20 mV step no longer settles within its
       300 ps hold (2.17e-8 A moved against a limit of 1.73e-8 A in ``samplecap check
       reproduce`` on the patched copy), so the run fails instead.
     - low
     - None needed. A failed run is a reproduction miss, and the check prints "reproduction
       missed" either way. The settle margin of the clean OUT run is not recorded in the table.
     - fault ``out_input_length``, and ``tests/test_faults.py`` checks that only OUT's input
       devices are lengthened
   * - signoff's logic check judges PAD as a three-state output by pulling it through
       22.7 kOhm, and PAD's capacitance does not reach the float levels within the pull
       (the figures are in the pending row).
     - medium
     - None in the design. The row stands in ``signoff/pending`` as a 'tool:' row, and
       ``samplecap check pad-deck`` stands in for the float.
     - ``signoff/pending``
   * - Our capacitances lie far below the kit's pad Liberty (``samplecap check kit`` writes
       the median over 20 pins to ``doc/kit_finding_tt_025C_1v80.rst``).
     - finding
     - Not a gate. The kit's SPICE netlist, which we simulate, holds no capacitor
       elements, so our figures carry no wiring capacitance.
     - ``doc/kit_finding_tt_025C_1v80.rst``
   * - The flat extraction holds 224 metal and local-interconnect pieces, all below
       0.3 Ohm, and with them the netlist was too stiff to simulate.
     - high
     - Pieces below 1 Ohm are shorted by merging their nodes. One piece family joins two
       ports (PAD and PAD_A_NOESD_H), and merging it would leave a port with nothing inside,
       so it becomes one 0 V source.
     - ``tests/test_extracted.py`` (pieces just below and just above the limit, the port
       link, and OUT's AC capacitance at a rail with and without the shorts within
       0.5 percent)
   * - OUT's current on the extracted view had not settled 3 ns after its ramp (2.43e-6 A
       moved in the last ns against a peak of 4.83e-4 A), nor after 6 ns (8.35e-7 A,
       0.17 percent of the peak), because OUT's wiring couples to the output stage, which
       moves the 5 pF on PAD for several ns.
     - medium
     - Every settle interval is 10 ns (``samplecap/deck.py``), within which OUT settles. The
       measurement code's hash changed, so every table row was measured again.
     - the full build (every index run settles or fails)
   * - The extracted pad's DC point with PAD at mid-rail needs true gmin stepping after
       dynamic gmin stepping fails, and our run treated ngspice's warning "gmin stepping
       failed" as an error.
     - medium
     - Only a failed source stepping, ngspice's last method, or an error line fails the run
       (``samplecap/ngspice.py``).
     - the build's PAD runs, ``samplecap check pad-deck``
   * - The extraction holds 1,844 devices, of which 661 are identical parallel fingers.
     - low
     - Identical parallel devices are merged into one with the multiplier m, which ngspice
       applies to every current and charge. A finger drawn the other way, with drain and
       source and their areas swapped, counts as identical. OUT at 0.1 ns gave the same
       C_rise, C_fall and static values to 7 digits with and without the merge (41.8407,
       40.6860, 41.8510 and 40.2453 fF). The merged run took 122 s against 178 s, two single
       runs under different loads of the machine, so the time is a rough figure.
     - ``tests/test_extracted.py`` (the merging rules, and OUT's AC capacitance merged and
       unmerged within 0.5 percent)
   * - Two preparations started at the same time (two views in two processes) ran netgen in
       one folder, and one of them found no report.
     - medium
     - One process at a time extracts and compares, under a file lock beside the extraction
       folder.
     - the cost run (``samplecap cost``), which prepares the views in turn
   * - netgen finds the extraction and the schematic different in two places. Two of the
       four stray metal1 stubs left by the short markers are at VDDIO_Q in the layout only,
       because the clamp cell's schematic ties that end to VDDIO_Q through its sixth port,
       which the layout cell does not have, so the layout leaves a 15 nm stub (the two at
       VSSD are in the schematic too). Eight poly resistor scraps at the heads of the two
       250 Ohm resistors come from the poly resistor marker covering the gap between the
       contact rows, and both ends of each are on one net, so no current flows.
     - low
     - None needed in the circuit. The schematic is right about the scraps, and the circuits
       are the same. Each difference is explained with its reason, and any other difference
       fails the comparison.
     - ``extract/differences.toml``, ``tests/test_compare.py``
   * - The unit tests that simulate the pad took 305 of the suite's 311 s.
     - low
     - ``tests/test_pad_engine.py`` runs on a small stand-in circuit instead of the pad, in
       21.6 s.
     - ``tests/test_pad_engine.py`` on ``tests/cases/small_pad.spice``
   * - All 17 tt runs of OUT below 0 C with a transition above 0.1 ns failed the whole-edge
       check (0.55 to 1.02 percent against 0.5) in ``char/tt.csv``. The DC current read over
       the 50 ps before each window was the tail of the previous edge and of the 20 mV step,
       because OUT had not settled 10 ns after an edge, and it was subtracted over the whole
       window. At -40 C, 1.0 ns and 1.35 V it added 0.82 fC to the rise and 0.26 fC to the
       fall, where the charges before the subtraction agreed within 0.012 percent. OUT's
       DC current at both rails is 0 A.
     - high
     - The leakage is the pin's DC current at each rail from operating points. Every edge's
       current must be back at that DC current when its settle interval ends, within
       0.1 percent of the mean ramp current, and OUT settles for 40 ns. The measurement
       version is measure-5, so every table row must be measured again.
     - ``tests/test_measure.py`` (slow tails of each edge, the limit just inside and past
       at each edge end, rail currents in both orders, garbled rail currents),
       ``tests/test_ideal_deck.py`` (a capacitor behind 4 MOhm fails), the OUT reruns
       in ``doc/method.rst``, and the table of measurement version measure-7
       (``samplecap build --process tt``), in which all 21 of OUT's start and sampled runs
       passed, the 3 below 0 C above 0.1 ns among them (two at 1.5 ns and -40 C)

Repairs after the first review
------------------------------

Faults found by running the landed characteriser from a clean clone and by reading it,
each with the case that showed it.

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - A pin whose run failed shipped with no capacitance. With the SLOW row at 0.1 ns marked
       failed in a copy of the table, ``samplecap build --ci`` wrote ``pin (SLOW)`` with
       direction only, OpenSTA loaded it as 0 pF, the build exited 0, and ``check values``,
       ``order`` and ``unseen`` passed, because they passed over pins without figures. OUT
       without a value was sampled by ``reproduce`` but not compared.
     - high
     - The writer refuses a library in which a measured pin has no figures. The full and
       CI builds fail and name the pin, the figures, the transition and ngspice's message.
       Every check that reads a Liberty fails when a measured pin has no figures, and
       ``check reproduce`` reads and validates its Liberty before any run.
     - ``tests/test_build_checks.py`` (the SLOW copy fails the CI build, values, order and
       unseen, and a Liberty with OUT as direction only fails reproduce before any run),
       ``tests/test_liberty.py`` (the writer refuses an absent pin)
   * - ``check values`` compared copies within the interpolation bound. A writer that put
       C_rise into ``capacitance`` passed on 17 of 20 pins, and ranges taken from the
       0.0316 ns rows passed on 4 pins.
     - high
     - Every attribute that copies a table row (capacitance, rise and fall capacitance,
       both range ends and every receiver table entry) is compared at the writer's print
       precision of 6 significant digits.
     - ``tests/test_build_checks.py`` (C_rise as capacitance caught on all 20 pins, ranges
       from the 0.0316 ns rows, least and greatest inside the index in either order,
       receiver halves exchanged, half a printed unit just inside and past)
   * - The Miller column was window loss on PAD. PAD at 0.1 ns gave 447 and 471 fF over the
       ramp, 608 fF over the whole edge and 531 and 629 fF static, and the Miller column
       was negative in 118 of 268 rows (PAD -298 fF at 0.01 ns, in the table rebuilt with
       the split). A 10 fF capacitor behind 2 kOhm reads 3.21 fF at 0.01 ns.
     - medium
     - The table keeps, per pin, edge and transition, the static value at each rail,
       C_whole, the total Miller part, the Miller part within the ramp and the charge after
       the ramp, defined once in ``doc/method.rst``. The results page gives the split per
       pin at 0.1 and 1.5 ns. The Liberty keeps the ramp figures.
     - ``tests/test_ideal_deck.py`` (the RC against its closed-form charge at 0.01 and
       1.5 ns, and OUT's charge after the ramp at 0.01 and 0.1 ns),
       ``tests/test_pad_engine.py`` (both static values against AC analysis),
       ``tests/test_measure.py`` (a late charge on one edge only, and the static step)
   * - Errors ended in tracebacks. PDK_ROOT unset made ``report`` and ``check order``
       raise, PDK_ROOT=/nonexistent gave a 15-line traceback from ``build``, ``report`` and
       ``check pad-deck``, a Liberty without the pad cell given to ``check reproduce`` ran
       5 simulations (139 s) before its traceback, a truncated kit Liberty broke ``check
       kit``, and ``report`` needed the kit although it reads only the table.
     - medium
     - One PDK root lookup with the default that the README states (/opt/pdk). Every
       project error prints ``samplecap: <message>`` and exits 1. Inputs are read and
       validated before any simulation, and ``report`` takes the netlist changes from the
       table's header.
     - ``tests/test_cli.py``, ``tests/test_netlist.py``, ``tests/test_build_checks.py``
   * - Limits and picks had no tests that could fail. A mutated copy passed with the order
       threshold at 5 percent, the settle time at 0.6 ns, the step settle time at 20 ps, the
       stop tolerance at 1e-9, without the whole-edge sign check or the positive-figure
       check, and with first and last values in place of least and greatest. The hold-out
       test compared with its own index, the kit test compared the kit with itself and the
       deck test accepted any exception.
     - medium
     - Each limit has a case just inside and just past it, each pick is fed unequal values in
       both orders, and each missing or garbled input has a test that must fail.
     - ``tests/test_measure.py``, ``tests/test_build_checks.py``, ``tests/test_steps.py``,
       ``tests/test_kit.py``, ``tests/test_deck.py``, ``tests/test_cli.py``
   * - The hold-out points of the first interval were drawn over 0.01 to 0.1 ns, and the
       index gained 0.0316 ns, so 12 of 20 pins had no hold-out point in the committed
       first interval.
     - medium
     - ``samplecap holdout`` draws in the first and last interval of each corner's committed
       index (seed 11), and the table was rebuilt with the new points.
     - ``tests/test_build_checks.py`` (the hold-out file against the committed index)
   * - A test input copied the kit. ``tests/cases/liberty_kit_small.lib`` had 40 of its 69
       lines equal to lines of the kit's pad Liberty.
     - low
     - Written afresh in our own form with made-up values.
     - ``tests/test_kit.py``
   * - Documents gave figures without their runs, the same number in several files, a wrong
       pull time in the 'tool:' row (5.64 ns for 5.36 ns) and a stored precision of 10
       digits for a table written with 7.
     - low
     - Each figure names its run, PAD's capacitance is given in the pending row and the
       results page only, and ``doc/method.rst`` states both precisions and how each
       Liberty attribute comes from the rows.
     - ``README.md``, ``doc/method.rst``, ``signoff/pending``
   * - The build printed no plan, its progress lines named no stage, and ``check pad-deck``,
       ``reproduce`` and ``alter`` printed no progress.
     - low
     - ``samplecap build`` prints its plan (runs per stage and workers) before the first
       run, and every progress line names its stage or check.
     - the build log of the committed table, ``tests/test_build_checks.py`` (progress of
       alter and pad-deck)
   * - ``liberty.py`` did four jobs, the table code sat in the build and the CI build in the
       checks, and dead code remained (an always-true map, unused imports and worker index,
       an rsync install, a warning filter that matched nothing).
     - low
     - The Liberty reader, writer, kit files, bound and interpolation, table and CI build
       each have their place. The dead code is gone. The measurement code's hash changed,
       so the table and Liberty were rebuilt.
     - ``char/tt_025C_1v80.csv`` (``samplecap build --corner tt_025C_1v80 --jobs 6``: 268
       runs, none failed, 949 s), whose Liberty equals the previous one entry by entry
   * - A worker's death was never tested.
     - medium
     - None needed in the runner. A test kills a worker in the middle of a point.
     - ``tests/test_runner.py`` (the point is retried once in a fresh worker, and stored
       as a failure when that worker dies too)
   * - The split figures first depended on the worker count. OUT's charge after the ramp at
       1.5 ns read 0.002484588426 fF from one worker and 0.002484588425 fF from two, because
       a difference of two figures near 11 fF carries their noise of about 1e-12 fF into its
       tenth digit (the one against two workers test of ``tests/test_pad_engine.py``).
     - high
     - The Miller parts and the charge after the ramp are formed from the rounded figures,
       so they are equal whenever those are. The table was built again with this code.
     - ``tests/test_pad_engine.py`` (one against two workers, exact)
   * - (sweep build) Hold-out runs can fail the measurement's own checks. At
       tt_025C_1v40, DM[1] at 1.107 ns failed the whole-edge self-check (0.54 percent) and
       ANALOG_EN at 1.108 ns did not settle, so a gate that fails on every failed hold-out
       run could never pass, and a redrawn point would replace a failing case.
     - high
     - A failed hold-out run holds no figures, so it is named by the check and on the
       surrogate page and is not compared. Every pin must keep at least one hold-out run
       that succeeded of each kind, and of the Liberty points at each corner, or the check
       fails. A fresh run that fails in CI fails the build.
     - ``tests/test_build_checks.py`` (a failed hold-out run is named and the pin judged by
       its other run, a pin without a run that succeeded fails, a failed fresh run fails)
   * - (sweep build) The whole-edge self-check fails at long ramps, at -40 C and at low
       VCCD. Of the start points, 11 of 400 failed, 9 of them at 1.5 ns, and the sampler
       spends attempts on neighbours of those corners.
     - medium
     - Not fixed here, because the measurement code keys every cached run. The failed runs
       are listed in the table and on the surrogate page, and the surrogates near the cold,
       long-ramp corner of the box rest on fewer runs.
     - ``doc/surrogate_tt.rst`` (failed runs)
   * - (sweep build) The runner gives each worker a fixed contiguous share of a batch, so the
       last worker of the hold-out stage ran 9 points alone, each with its own temperature
       and load, and one PAD hold-out point took over 20 minutes in it.
     - low
     - Not fixed here, because the runner is measurement code. The build was stopped, the
       finished runs stayed in the cache, the other points ran in a pool of their own, and
       the build was started again from the cache.
     - ``tests/test_cache.py`` (each run is in the cache as soon as it finishes)
   * - (sweep build) The Liberty of tt_025C_1v40 misses the hold-out point INP_DIS at
       1.1053 ns in C2 rise (8.6248 fF against 8.1163 fF, 6.26 percent, 1.25 of the bound).
       INP_DIS stopped sampling at its limit of 40 attempts.
     - high
     - The corner was left out of the written library and stood on the pending list with its
       error. The build and the CI build leave out a missing corner only where the list names
       it, and fail on a listed corner that no longer misses. The corner start points
       (the row "(surrogate issue)" below) closed the miss, and the row was removed.
     - ``samplecap build --ci`` in CI
   * - (sweep build) The PAD hold-out run at 0.01483 ns, 1.717 V and -7.6 C did not return.
       Run again, its transient's operating point was in dynamic gmin stepping, which had
       shrunk its step to a factor of 1.0068 at a gmin of 1.4e-6 S, 0.5 s per step, with about
       2000 steps left to 1e-12 S. No ngspice option bounds the steps of its default dynamic
       gmin stepping, and nothing in ngspice breaks off an operating point. Batch ngspice with no
       output vector never ran that transient ("no data saved for Transient analysis"). It
       gave "Too many iterations without convergence" as the reason, where a small deck whose
       op needs no stepping gives "not found", and we take it to be the text left from the
       op's failed dynamic gmin stepping.
     - high
     - Every run has limits by count on its gmin and source steps and on its time points
       (the method page, section Engine), in ``samplecap/ngspice.py`` and
       ``samplecap/runner.py``. Reruns of 7 table rows took at most 49 steps in one
       analysis and 1.05 times the time points of the largest step. The hold-out run now
       fails after 200 steps of the transient's operating point, and the runner ends its
       worker.
     - ``tests/test_limits.py`` (one step and one time point each side of both limits on
       small decks), ``tests/test_runner.py`` (stub runs at both limits stored as failures,
       the commands that carry the limits, a garbled count, a worker ended at its limit),
       the reruns of 7 table rows, whose 89 figures are those of the table to 7 digits
       but PAD's C_static_high at 0.01 ns, 1.35 V and 100 C (2065.983 against 2065.982 fF,
       where a fresh load without the limits gives the same 10 digits as with them)

Third review: corners, driver cells and budgets
-----------------------------------------------

The rows below cover the third review's findings on the surrogate landing (committed
hyperparameters, the Liberty hold-out draw and a listed corner on missing data) and the
repairs that the same reading of the code found. Rows for the slow and fast corners, the
driver cells and the replay budget stand under their pending rows until those parts are
built.

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - CI failed on a clean clone on an 8-core AMD EPYC machine. The CI build refitted every
       surrogate with the hyperparameter optimiser, whose result depends on the machine's
       floating point, and INP_DIS's fall_capacitance_range upper end came out 0.00736771
       against the committed 0.00746353, so signoff's rebuilt check failed.
     - high
     - The full build writes the fitted hyperparameters beside the table
       (``char/tt.json``, with the hash of the rows they fit and the scikit-learn that
       fitted them), and the CI build and every check recompute each posterior from them
       without the optimiser. scikit-learn is pinned to that version in
       ``pyproject.toml``. The surrogate page lists every other optimum of a Liberty
       curve's likelihood within 3 of the committed one (8 starts): INP_DIS's c_fall has
       one with a log likelihood 0.29 above the committed model's, whose predictions lie
       at most 0.65 percent (0.13 of the bound) away at its hold-out points, at 0.821 ns
       at tt_025C_1v40. Its c2_rise has one 2.19 below, 6.43 percent (1.29 of the bound)
       away at 0.2006 ns at tt_025C_1v80, and 12 curves of 9 pins have an optimum of
       higher likelihood than the one the full build's 5 starts found. These are
       findings, not gates.
     - ``tests/test_committed.py`` (the committed table and hyperparameters write the
       committed Liberty of every released corner, text for text),
       ``tests/test_surrogate.py`` (stored hyperparameters kept without the optimiser,
       another scikit-learn fails), the surrogate page's optima table
   * - A listed corner passed on missing data. With tt_025C_1v40 on the pending list,
       deleting all its Liberty hold-out rows, or a failed fresh run there, still gave
       "unseen-point check passed".
     - high
     - A missing hold-out row fails the gate at every corner, listed or not. A failed run
       cannot be judged and keeps its corner out of the release, and a corner is left out
       only where the pending list names it and at least one of its measured points misses.
     - ``tests/test_build_checks.py`` (deleted rows at a listed corner fail, a listed corner
       whose only problem is a failed fresh run fails, the same corner with a measured miss
       and complete data is left out)
   * - The Liberty hold-out draw had collapsed onto two windows: a fixed 0.1 of log transition
       kept from the ends and the middle of 1.0 to 1.5 ns left 1.105 to 1.108 and 1.345 to
       1.357 ns, and no point lay between 0.03 and 1.0 ns.
     - high
     - The margin is 0.1 of the interval's log width, from both ends and from the log middle,
       and one point per pin and corner is drawn in every interval of the release index
       (280 points, seed 11, surrogate points unchanged), all run in the new build.
     - ``tests/test_holdout_draw.py`` (a point just inside and just past the margin at an end
       and at the middle, every interval covered, the committed file equals a fresh draw)
   * - A failed, killed or hung hold-out run was skipped by the gates, which judged the
       pin by its other run, so a gate passed exactly where the model had least data.
     - high
     - A hold-out run that failed cannot be judged. It fails the surrogate gate, and at a
       corner it keeps the corner out of the release: the Liberty gate fails unless the
       pending list names the corner and the corner also has a measured miss. The PAD
       hold-out run
       that did not return ran again under the limits by count and the bounded gmin stepping
       of measurement version measure-7 (the rows below) and passed.
     - ``tests/test_build_checks.py`` (a worker death and a failed self-check at a hold-out
       point each fail the gate, for both kinds)
   * - A Liberty that missed stayed in build/lib, where signoff's rebuilt check and any user
       find it, because every corner was written before the gates ran.
     - medium
     - Each corner's Liberty is written to ``build/staging/lib`` and moved into
       ``build/lib`` only once its gates have passed. A failed gate leaves no Liberty of the
       process in build/lib, and the checks write to the staging folder only.
     - ``tests/test_build_checks.py`` (a failed gate leaves no Liberty in build/lib, a
       left-out corner has none there)
   * - The pending row's error was never checked, so "6.26 percent, 1.25 of the bound" could
       go stale while CI stayed green.
     - medium
     - The build and the CI build read the row of a left-out corner and fail unless it states
       the worst measured error exactly once, as printed to two decimals.
     - ``tests/test_build_checks.py`` (a row one digit off in the percent or the share, a row
       without the figure and a row with it twice each fail)
   * - The table's own rules were not checked: its attempt limit, deviation limit, batch size
       and seeds against the sampler's, and its index against the refinement of the refitted
       models.
     - medium
     - The CI build compares each and fails on a difference, before any run.
     - ``tests/test_build_checks.py`` (each rule off by one, a garbled and a missing entry,
       an index with a middle too many and an unchecked interval that the models do not
       leave)
   * - The lock named four corners and the driver cells' corners, while the project still
       had one corner and its own corner rows.
     - medium
     - Both locked files are copied into ``signoff/``. tt_025C_1v80 gets its lib and
       [[rebuilt]] entry in ``signoff/gpiov2.toml``, and each corner not written stands as
       signoff's own row ``gpiov2:liberty:NAME/present``, which the build reads.
       ``signoff/hd.limits.toml`` is included by no configuration yet.
     - signoff's lock check in CI, ``tests/test_build_checks.py`` (the pending rows read)
   * - A new user's ``samplecap build --process tt`` planned 520 to 920 runs on 2 workers,
       so the committed Liberty took about 15 hours to reappear, and the README carried the
       run diary.
     - medium
     - Where the committed table was made by the current netlist, decks and measurement
       code, the build takes its rows as the runs (by the deck key each row carries) and
       measures only what is missing. ``--fresh`` measures every run again. The build
       writes its workers and stage times beside the table, and the surrogate page shows
       them.
     - ``tests/test_build_checks.py`` (a second build measures nothing and writes the same
       table, ``--fresh`` measures again, a table of other sources is not taken, a committed
       failed run stays a failure), the README (Commands)
   * - ANALOG_EN's current had not settled 10 ns after a long ramp at low VCCD: its runs at
       1.5 ns and 1.35 V (-40 and 100 C) and its hold-out run at 1.1078 ns, 1.4 V and 25 C
       failed the settle check, so a corner with such a hold-out run could not be judged.
     - high
     - ANALOG_EN settles for 40 ns, as OUT does. All three points passed every check with
       40 ns intervals.
     - ``doc/method.rst`` (the three runs), the rebuilt table's ANALOG_EN rows
   * - (surrogate issue) The Liberty of tt_025C_1v40 missed INP_DIS in C2 rise, and the
       surrogate's own deviation there was below 0.2 of the bound. Direct runs on the 25 C
       plane show why: C2 rise steps up by 0.3 to 0.6 fF at a transition that moves from
       0.55 to 0.8 ns at 1.8 V to 1.1 to 1.5 ns at 1.4 V, as a late stage's Miller charge
       enters the ramp window, and a stationary kernel fitted to 40 runs spread over the box
       smooths the step into a bump.
     - high
     - Under measure-7 the plane's 30 runs put that surrogate 1.40 to 1.52 of the bound
       above them at 1.1 ns from 1.35 to 1.45 V, and 1.24 to 1.45 below them at 1.5 ns from
       1.45 to 1.6 V. Its 40 runs held none within 25 C of the corner's 25 C above 0.3 ns
       and below 1.5 V: the sampler had spent 17 of INP_DIS's 20 further points at -40 or
       100 C, where its deviation was largest. Fix: every pin's start points also hold both
       ends of the index (0.01 and 1.5 ns) at the VCCD and temperature of each written corner
       of the process, 4 more for tt, within the same limit of 40 attempts; the sampling rule
       and its limits are unchanged. This departs from the architecture's start set (the box's
       corners and the Latin hypercube). The rebuilt table (911 runs, 95 of them new) puts
       tt_025C_1v40's worst Liberty hold-out point at 0.64 of the bound (DM[0], 3.22
       percent), INP_DIS at 0.63 and HLD_OVR at 0.57, and the plane's runs within 0.80 of
       the bound in C2 rise. The corner is written and judged by signoff. These hold-out
       points and the plane's runs had shown the miss before the start set was changed, so
       they judged the change after finding the fault, and are not unseen for it.
     - ``tests/test_sweep.py`` (the 24 start points, the corner ends on the grid, a process
       without corners), ``tests/test_build_checks.py`` (a table whose corner start
       transitions differ or are missing fails the CI build), ``samplecap check unseen``,
       ``samplecap report --plane INP_DIS`` (``doc/plane_tt_INP_DIS.rst``)
   * - (repairs build) Under the limit of 200 gmin and source steps, the operating point with
       PAD held at 0 V failed a start point that had passed before (0.07487 ns, 1.573 V,
       7.7 C), still at a gmin of 4.96e-3 S, and without the limit it had not ended after 40
       minutes. The hold-out point that had hung (0.01483 ns, 1.717 V, -7.6 C) would have
       failed at the limit, and a failed surrogate hold-out run fails the gate. Source
       stepping alone, tried next, failed ANALOG_EN at 0.01 ns, 1.95 V and -40 C.
     - high
     - Every deck bounds its gmin stepping to 100 steps of a tenth of a decade, after which
       ngspice goes on to source stepping (``gminsteps=100 gminfactor=1.258925``). All three
       points then passed every check, with at most 109 steps in one operating point, and
       gave the figures of the order under which each had passed before. The limit of 200
       steps stays as it was. Measurement version measure-7.
     - ``tests/test_deck.py`` (every pin's deck carries the bounded stepping),
       ``tests/test_limits.py`` (source steps counted against the limit, one step each
       side), the three runs under each order (the method page, section Engine)
   * - (repairs build) A run's cache key held the deck text, which names the netlist and the
       models by their full paths, so a clone in another folder, or a kit under another
       ``PDK_ROOT``, matched no row of the committed table and measured every run again.
     - medium
     - The key holds the deck text with the netlist and the models named, and their contents
       as before.
     - ``tests/test_cache.py`` (two folders give one key; the contents, the point and the
       measurement version each change it)
   * - (repairs build) Under the bounded gmin stepping and source stepping of measure-7, one
       start point of PAD failed (0.34 ns, 1.701 V, -39.3 C: source stepping stopped at
       36.7 percent of the supplies) that had passed under ngspice's dynamic gmin stepping.
       Each of ngspice's three orders fails at least one point of the pad that another
       passes.
     - medium
     - Not fixed. A fallback from one order to the other within a run would recover such a
       point, and is measurement code that keys every run. The failed start point is listed
       in the table and on the surrogate page and counts as one of PAD's attempts. All 16
       hold-out points of PAD passed under measure-7. Later passed: under measure-8 the
       point passes through ngspice's transient operating point (section "Slow and fast
       corners").
     - ``doc/surrogate_tt.rst`` (failed runs)
   * - (repairs build) Under the operating-point order of measure-7, 99 of the schematic view's
       120 runs at tt_025C_1v80 failed, all with "source stepping failed" at 2.9491 percent of
       the supplies, where the views build of measure-4 had passed them under ngspice's
       dynamic gmin stepping. Only DM[1], ENABLE_H and PAD (6 runs each) and ENABLE_INP_H
       (3 runs) passed. The extracted view's 368 runs and the devices view's 120 passed.
     - medium
     - Not fixed. It is the same cause as the failed PAD start point above: each of
       ngspice's orders fails points that another passes, and the fallback between them is
       measurement code that keys every run. The schematic view serves the comparison with
       the kit's schematic on the results page only, so no Liberty, gate or check reads it.
       The results page names the pins that lack the view, and the pending list holds
       ``samplecap:schematic-view``. Later passed: under measure-8 all 120 runs pass
       (section "Slow and fast corners").
     - ``doc/results_tt_025C_1v80.rst`` (pins lacking a view, failed runs),
       ``signoff/pending``
   * - (repairs CI) Two runs of ``.ci/run`` of 400d87b on clean clones with an empty HOME, both
       under ``taskset -c 0,1`` at the same time, because the run meant for cores 2 to 7 failed
       at install on apt's lock taken by the other and was started again with the other's
       cores. Each run thus had about one core. Both passed with SIGNOFF OPEN, in 6185 s and
       6584 s. The first: unit tests 706 s, the CI build 1086 s (its 8 fresh runs 1051 s), the
       alteration check 1724 s (its altered OUT run 942 s) and signoff 2525 s (faults 1694 s).
       The second: unit tests 1780 s, the CI build 998 s, the alteration check 1410 s and
       signoff 2247 s. On a free core a fresh OUT run at 0.3 ns and 1.7 V took 45 s to load, 2
       s for both rail operating points and 185 s for its transient of 4173 time points, and
       DM[0] at 1.0 ns and 1.9 V took 50, 9 and 72 s.
     - medium
     - The alteration check's fresh loads run in workers of their own beside its altered chain,
       and CI runs the check beside signoff (94c8951). CI of 8a791d5, run alone on each core
       set (6 and 2 cores side by side), took 3018 s and 4082 s, with the alteration check at
       590 s and 1218 s beside signoff.
     - ``doc/ci_times.rst`` (both runs of 8a791d5)
   * - (corner-ends build) Writing tt_025C_1v40 doubles signoff's logic and arcs runs, while
       the last CI ran its 859 s of unit tests before everything else and took 3018 s on 6
       cores with one corner written. How long a second corner would add was not measured
       before the change.
     - high
     - The test command of the README runs beside the CI build, the checks and signoff from
       the start, and prints its lines and stage time when it has ended. ``scripts/venv``
       installs again only when ``pyproject.toml`` changes, so the tests' call of it leaves
       the venv that the other stages use as it stands. CI of 201b766, with both corners
       written, took 1953 s under ``taskset -c 2-7`` and 3535 s under ``taskset -c 0,1``, run
       side by side on clean clones; signoff took 1422 s and 2463 s, the unit tests 1152 s
       and 2220 s beside it.
     - ``doc/ci_times.rst`` (both runs of 201b766)
   * - (corner-ends build) signoff's float test of PAD fails at tt_025C_1v40 as at
       tt_025C_1v80: PAD reaches 0.270 and 0.257 V at 10.8 ns, because its 1.94 pF (the
       surrogate's C_static_low at 0.1 ns, 1941.1 fF) and the test's 34.1 kOhm pull give a
       time constant of 66 ns. The pull waveforms of signoff's logic decks are the same at
       both corners.
     - medium
     - The item stands in ``signoff/pending`` under a 'tool:' row of its own, and ``samplecap
       check pad-deck --corner tt_025C_1v40`` stands in: PAD draws 2.86e-10 A at VDDIO/2 with
       the driver off at VCCD 1.4 V.
     - ``.ci/run`` (stage "check pad-deck tt_025C_1v40"), ``signoff/pending``

Slow and fast corners
---------------------

The rows below cover the third review's findings 1, 2 and 5, which the slow and fast corners
answer, and the faults that the builds of ss and ff found.

.. list-table::
   :header-rows: 1
   :widths: 25 8 35 32

   * - failing case
     - severity
     - fix
     - covered by
   * - 1. A failed hold-out run leaves its interval unjudged. All 17 tt runs of OUT below 0 C
       above 0.1 ns had failed the whole-edge check, so at ff_n40C_1v95 OUT's hold-out runs
       could fail and the gate pass on one short-ramp point.
     - high
     - A failed hold-out run fails the gate at its corner (rows above). OUT's cold failures
       were fixed under measure-7. Before the ss and ff builds, OUT and PAD ran at 0.01, 0.3
       and 1.5 ns at 100 C and 1.40 V on the ss models and at -40 C and 1.95 V on the ff
       models. OUT passed all six runs, with whole-edge charges within 0.009 percent (ss) and
       0.003 percent (ff), and PAD passed at ff (0.021 to 0.040 percent). PAD failed all three
       at ss in its first operating point (next row). The ff build then passed all 180 hold-out
       runs of the first draw, OUT's among them; one ff start run failed (a row below).
     - the probe's 12 runs, ``samplecap check unseen``, ``doc/surrogate_ff.rst`` and
       ``doc/surrogate_ss.rst`` (hold-out runs and failed runs)
   * - (our runs) Every PAD run at 100 C and 1.40 V on the ss models failed in its first
       operating point (PAD at mid-rail): gmin stepping failed at its first step and source
       stepping at 9.36 percent of the supplies, so PAD could not be written at
       ss_100C_1v40. ngspice then found the point by its transient operating point, but the
       run treated the failed source stepping as an error.
     - high
     - A failed source stepping is no failed run where ngspice's transient operating point
       follows it with success (measurement version measure-8). The point it gives agrees to
       six digits with the one that source stepping reaches in ngspice run as a program with
       its default threads (PAD draws -4.75145e-10 A), and every such run still passes the
       driver-off, settle and whole-edge checks. The same change passed the tt PAD start
       point that had failed at 0.34 ns, 1.701 V and -39.3 C and the schematic view's OUT at
       0.1 ns. The tt table was measured again under measure-8: 911 runs, none failed, the
       same 111 sampled points, and the same worst hold-out errors to two decimals (0.72,
       0.52 and 0.64 of the bound, before the hold-out points of the split interval, a row
       below). Its figures moved by at most 6.3e-4 of a value (PAD's C_static_low at a
       tt_025C_1v40 hold-out point), because the measure-7 table was
       assembled from builds whose workers reached each point by other chains of alteration.
       The views build at tt_025C_1v80 ran again under measure-8, and all 120 runs of the
       schematic view passed (99 had failed under measure-7), so the pending row
       ``samplecap:schematic-view`` was removed.
     - ``tests/test_limits.py`` (a failed source stepping with a successful, a failed and a
       missing transient operating point, and a success that follows another error), the
       method page (section Engine), ``char/tt.csv``
   * - 2. signoff's logic vectors may be too short at the slow corner. It reads IN at 10.8 ns
       of a 12 ns vector, and INP_DIS to IN took 7.9 ns at tt_025C_1v40.
     - high
     - ``samplecap delays`` measures OUT to PAD and INP_DIS to IN in the operating state at
       every corner (5 pF on PAD, 10 fF on IN, 0.1 ns edges), the 50 percent delay and the
       time until the output stays within 10 percent of its rail. The slowest is IN's rise
       after INP_DIS falls at ss_100C_1v40, settled 9.46 ns after INP_DIS's 50 percent point
       (7.87 ns at tt_025C_1v40, against the 7.9 ns of signoff's own run there). Vectors of
       12 ns are read 1.34 ns after that, so step_ns stays 12 at every corner, with the run
       named in its comment. In a run of ``signoff run signoff/gpiov2.toml`` on the Liberty of
       all four corners, its logic check passed every item at ss_100C_1v40 and ff_n40C_1v95
       but PAD's float test, which fails at every corner for the reason of its 'tool:' rows.
     - ``doc/pad_delays.rst``, ``tests/test_delays.py`` (crossings off the sample grid, a
       settle just inside and past its band, the slowest of unequal edges in both orders, a
       missing, garbled or never-crossing output), signoff's logic check at ss_100C_1v40 in
       CI, ``doc/ci_times.rst``
   * - 5. The ss and ff fallback was chosen by the points that judge it.
     - high
     - The fallback is decided on the difference model's leave-one-out error, the mean at
       each training run from all the others with the fitted hyperparameters held, worst
       over its figures and runs, against half the bound. A plain model samples on to the
       attempt limit. The hold-out points are read only by the gates. The CI build checks
       that each pin's stored model is the one that its leave-one-out error gives. The ss
       build fell back to plain models for INP_DIS, DM[2], DM[1], DM[0], VTRIP_SEL and
       IB_MODE_SEL, the ff build for INP_DIS, DM[2], DM[1], DM[0], VTRIP_SEL and HLD_OVR; the
       other 14 pins of each are difference models.
     - ``tests/test_difference.py`` (the closed form against a refit without the point, a
       limit just inside and just past the error, a stored kind that the error does not
       give, a plain model sampling past a small deviation to the attempt limit),
       ``doc/surrogate_ss.rst`` and ``doc/surrogate_ff.rst`` (each pin's model and error)
   * - (our runs) ff's refinement split 0.3 to 0.6 ns: at ff_n40C_1v95 linear interpolation
       of HLD_H_N's C2 fall between 0.3 and 0.6 ns missed its surrogate by 0.51 of the bound,
       past the refinement's half. The build, which wrote every corner on tt's index and
       failed a process whose refinement added to it, wrote no ff Liberty. In a comparison
       outside the build, the ff Liberty on tt's index met all 140 ff hold-out points (worst
       0.61 of the bound, IB_MODE_SEL's C2 rise at 0.5271 ns), so the miss lay between the
       hold-out points.
     - high
     - The release index is the union of the three processes' refinements, 0.01, 0.03, 0.1,
       0.1732, 0.3, 0.4243, 0.6, 1.0 and 1.5 ns, and every corner is written on it; a
       process whose refinement adds an entry outside it writes no corner. The tables keep
       their own refinements, so tt's and ss's were not changed by it. The interval 0.3 to
       0.6 ns held one Liberty point per pin and corner, so the hold-out generator drew one
       more in each half that held none, after all its other points (80 points, 80 runs).
       Those points were drawn after the fits, which read no hold-out row, but after the ff
       hold-out results had been seen.
     - ``tests/test_holdout_draw.py`` (the draw in each split half, the committed file against
       every interval of the release index, the release index against the union of the
       committed tables' indexes), ``tests/test_difference.py`` (a refinement within and past
       the release index), the surrogate pages (section Transition index)
   * - (our runs) The first ss build missed at INP_DIS at ss_100C_1v40 (C2 rise at 0.7328 ns:
       5.04 percent, 1.01 of the bound), where the box's corners hold no run at the corner's
       VCCD and temperature.
     - high
     - The ss and ff start points gained the ends of the index at their written corner where
       no box corner holds them (two for ss, none for ff). The rebuilt ss Liberty meets the
       point at 4.80 percent, 0.96 of the bound. The hold-out points of ss_100C_1v40 had
       shown the miss before the change, so they judge it as well as having found it, and
       0.96 of the bound is a narrow pass.
     - ``doc/surrogate_ss.rst``, the start points in ``char/ss.csv``'s header
   * - (our runs) One ff start run failed: OUT at 1.5 ns, 1.35 V and 100 C, whose first rise
       was still 24.4 nA from the rail's DC current at the end of its 40 ns settle interval
       (limit 22.8 nA).
     - low
     - Not fixed. The run counts as one of OUT's attempts, enters no fit, and is listed on the
       surrogate page. OUT's hold-out runs at ff passed.
     - ``doc/surrogate_ff.rst`` (failed runs)
   * - (our runs) A worker's memory grows with each circuit that it loads, about 0.5 GB for
       each temperature of its chunk, because a loaded circuit is kept. Two workers of the
       ff hold-out stage, whose chunks spanned many temperatures, reached 12 GB each, and a
       views build beside it was stopped by the machine's memory.
     - medium
     - Not fixed, because the runner is measurement code that keys every cached run. The
       builds were run with fewer workers side by side.
     - none yet
   * - (this issue, part 8) Two more corners double signoff's logic and arcs runs, which were
       the largest items of CI, and two more CI builds join tt's.
     - medium
     - The three CI builds run beside each other, the first to start extracting while the
       others wait on its lock, and the checks run beside signoff, which itself runs its
       corners at once. Two runs of commit fec3d4e in clean clones with an empty HOME, one
       after the other: 1099 s on all 8 cores (signoff 843 s) and 2787 s under ``taskset -c
       0,1`` (signoff 2189 s), both exiting with 0. No check or corner was dropped.
     - ``doc/ci_times.rst``
   * - (third review, finding 6) The checks table gave the driver cells' kit median as 25
       percent, while signoff's reference bound is 10 percent for an extracted netlist, and at
       tt_025C_1v40 the kit ships no hd Liberty, so signoff compares no table there.
     - low
     - The architecture's checks table gives 10 percent at the three kit corners and names our
       own unseen-point gate as the only judge at tt_025C_1v40. signoff's reference check now
       passes tt_025C_1v80 at 6.6 percent and notes that tt_025C_1v40 was not compared. It
       fails ss_100C_1v40 at 13.28 percent and ff_n40C_1v95 at 19.87 percent, so those two
       corners are left out of ``signoff/hd.toml`` and stand in ``signoff/pending`` with their
       figures, while signoff's arcs check, which simulates our tables again, passes at both.
     - ``signoff run signoff/hd.toml`` in CI, ``doc/hd_results.rst``
   * - (our runs) A cell deck run by loading it afresh each time is slow: each load of the
       kit's models into one libngspice takes longer than the last (about 4, 11, 20 and 40 s
       in a row).
     - medium
     - Each worker of the cells build loads one cell, pin and corner and reaches every other
       point of it by alter (the load and the input's PULSE values, seven numbers, since an
       alter of a long PWL vector was cut short). A run then takes 0.06 to 0.3 s. ngspice keeps
       a stop breakpoint until it is deleted, so each transient deletes the last one first.
     - ``tests/test_cell_deck.py`` (an altered deck against a fresh one, to 1e-4)
   * - (our runs) A slow input into a light load gives a negative cell_fall (inv_1, -22 ps at
       1.5 ns and 0.0005 pF at tt_025C_1v80), because the output passes 50 percent before the
       input does, and the writer refused any negative delay.
     - low
     - The writer now takes negative cell_rise and cell_fall and still refuses a negative
       transition, capacitance or index.
     - ``tests/test_hd_liberty.py``
