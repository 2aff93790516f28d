Design review
=============

Each finding of the review of the plan, and each case of the second review, with its
severity, the fix (or the reason for none) and what covers it. Parts not built yet are held
by a row of ``signoff/pending``, named here by its key. Findings of our own runs close the
table.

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
     - Ranges hold the transition index in the operating state only; ``samplecap check
       values`` compares every range end and the capacitance attributes with the runs.
       The zeroed and perturbed Liberty copies belong to the STA part.
     - ``samplecap check values``, ``tests/test_build_checks.py``; report_net and the
       planted shift: pending row ``samplecap:design-sta``
   * - The unseen-point gate had no Liberty value to compare.
     - high
     - Liberty hold-out points at the written corner, off the index in the first and last
       interval (seed 11, ``tests/cases/holdout.toml``), compared with the Liberty read back.
     - ``samplecap check unseen``; fault ``pf_as_ff``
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
     - ``signoff run signoff/gpiov2.toml`` in CI with its time printed; pending row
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
     - Not built yet. A failed candidate leaves the grid and counts as an attempt.
     - pending row ``samplecap:surrogate``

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
     - Not built yet (surrogate over VCCD and temperature).
     - pending row ``samplecap:surrogate``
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
   * - The receiver index must be fixed per release; libngspice keeps every plot.
     - low
     - The index is written in the table's header and the Liberty is rebuilt entry by entry
       from it. Each run saves only its vectors and destroys its plot.
     - ``[[rebuilt]]`` in ``signoff/gpiov2.toml``; ``samplecap/runner.py``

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
     - The measurement table has a role column (index, middle, side, holdout) now; the
       written Liberty takes index rows only. The surrogate fit is not built yet, and its
       row holds the rule that every fit leaves out held-out rows.
     - ``samplecap/build.py`` (``library_from_table`` reads index rows only); pending row
       ``samplecap:surrogate``
   * - 3. CI checks unseen points only for a fixed subset.
     - high
     - CI compares the written Liberty with every held-out row of the table (no ngspice
       runs) and reruns a fixed subset afresh.
     - ``samplecap check unseen --fresh`` in ``.ci/run``; pending row ``samplecap:full-build``
       for the refit
   * - 4. The capacitance values that OpenSTA uses are never checked for accuracy.
     - high
     - ``samplecap check values`` reads back capacitance, rise and fall capacitance and both
       ends of both ranges for every pin and compares them with the runs at 0.1 ns and at
       the transitions that set the range ends.
     - ``samplecap check values`` in CI; ``tests/test_build_checks.py`` (ranges built from C1
       are caught)
   * - 5. No check shows that an altered circuit matches the deck its result is stored
       under.
     - high
     - ``samplecap check alter`` runs points with another pin, transition and VCCD by
       alteration and from a freshly loaded deck, and requires the figures to agree within
       1e-6. A point at another temperature loads its circuit afresh today.
     - ``samplecap check alter`` in CI; pending row ``samplecap:alter-temperature``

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
       so the whole-edge self-check failed on every run of those pins.
     - high
     - Every run begins with one unmeasured rise and fall at the same transition.
     - the whole-edge self-check of every run of the build; ``doc/method.rst``
   * - PAD's 20 mV step did not settle within 300 ps, nor within 1.2 ns at a 2.5 ps step.
     - medium
     - PAD's steps hold for 2.5 ns.
     - the settle check of every PAD run
   * - With a 5 ps or 10 ps step, C1 and C2 at 0.01 ns missed the 2.5 ps result by up to
       0.84 percent, while 20 ps passed, because the split point of a 16.7 ps ramp fell
       between time points.
     - medium
     - The waveform has a corner at each ramp's 50 percent point, so the simulator lands
       there.
     - ``doc/step_table.rst``
   * - Pin sources written as plain PWL sources made the OUT run stop with "timestep too
       small" at the ramp; a behavioural source with a 0 V sense source in series runs.
     - medium
     - Every pin is driven by a behavioural source set by a level and a select source, which
       ``alter`` changes without reloading (a reset after ``alterparam`` costs 20 s, a load
       40 s).
     - ``samplecap check alter``
   * - A run reached by alteration and the same run from a fresh load differ by about 1e-13
       in a capacitance and 1e-8 in a DC current of a few pA, because the DC solution starts
       from the previous one, so one and two workers did not give equal figures.
     - low
     - Figures are stored to 10 significant digits and DC currents to 3.
     - ``tests/test_pad_engine.py``
   * - A cached failure outlived the fix of the code that caused it, because the cache key
       held a version string only.
     - medium
     - The key holds the SHA-256 of the measurement code too.
     - ``samplecap/build.py`` (``Context.measurement_version``)
   * - ngspice ends some runs a few femtoseconds short of the stop time, and the window check
       compared the ends to 1e-9 relative, so 39 of 80 middle runs of a first build failed.
     - low
     - The run's end is compared with the stop time within 1 ps.
     - every run of the build (``char/tt_025C_1v80.csv``: 268 runs, none failed)
   * - The netlist fault (input-stage length doubled on OUT) was planned to move OUT by more
       than 0.5 percent. On the patched netlist OUT's 20 mV step no longer settles within its
       300 ps hold (2.17e-8 A moved against a limit of 1.73e-8 A), so the run fails instead.
     - low
     - None needed. A failed run is a reproduction miss, and the check prints "reproduction
       missed" either way. The settle margin of the clean OUT run is not recorded in the table.
     - fault ``out_input_length``; ``tests/test_faults.py`` checks that only OUT's input
       devices are lengthened
   * - signoff's logic check judges PAD as a three-state output by pulling it through
       22.7 kOhm for 5.64 ns, and PAD's 0.53 pF reaches only 0.995 V and 0.656 V.
     - medium
     - None in the design. The row stands in ``signoff/pending`` as a 'tool:' row, and
       ``samplecap check pad-deck`` stands in for the float.
     - ``signoff/pending``
   * - Our capacitances lie 56 percent below the kit's pad Liberty (median over 20 pins).
     - finding
     - Not a gate. The kit's SPICE netlist, which we simulate, holds no capacitor
       elements, so our figures carry no wiring capacitance.
     - ``doc/kit_finding.rst``
