Build and checks
================

``samplecap build`` measures every core-side pin of the pad on its extracted netlist, fits
surrogates of each pin's figures, and writes the Liberty of each corner whose two gates pass.
The checks compare the written Liberty and the runs behind it from other sides.

Netlist views
-------------

The pad is characterised as laid out. ``samplecap/pad/extracted.py`` flattens the kit's GDS of
sky130_fd_io__top_gpiov2 with KLayout (``extract/flatten.py``, keeping only the top cell's
labels) and extracts it with Magic (``extract/extract.tcl``, no resistance, every capacitor) in
``build/extract/``, never in the PDK. The extraction is made again only when the kit's GDS or
one of the two scripts changes. netgen compares it with the kit's schematic
(``samplecap/pad/compare.py``, both flat with the metal pieces shorted), and the preparation
fails on a difference that ``extract/differences.toml`` does not explain. Preparation then
writes three views to ``build/netlist/<view>/``, each with a log of what was changed and why.

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - view
     - netlist
     - use
   * - extracted
     - The flat extraction. Metal and local-interconnect pieces below 1 Ohm are shorted (a
       piece between two ports becomes a 0 V source), nets without a DC path are tied to VSSD
       through 1 TOhm, identical parallel devices are merged with the multiplier m, the ESD
       clamps below the clamp model's smallest bin are simulated as
       sky130_fd_pr__nfet_g5v0d10v5, capacitors are sorted by node pair with zeros dropped,
       and every element is renumbered.
     - the Liberty and every check
   * - devices
     - the extracted view without its wiring capacitors
     - the split of each pin's load into devices and wiring
   * - schematic
     - the kit's SPICE netlist with the same clamp substitution
     - the kit finding, for comparison

Each view's netlist hash is in the measurement table's header and in every cache key, and the
table has a view column. signoff simulates the extracted view (``netlist =`` in
``signoff/gpiov2.toml``). ``samplecap cost`` times one OUT and one PAD run of each view in our
engine and signoff's logic and arcs checks on each view, and writes ``doc/cost_table.rst``.

Runs
----

The page Measurement method defines the figures and the run. Each run loads the pad at its
process and temperature, takes the pin's DC current at each rail from two operating points, and
integrates the charge of a transient that holds an unmeasured edge pair, a 20 mV step at each
rail and a measured rise and fall, each followed by a settle interval. The interval is 40 ns for
OUT, whose output stage keeps switching for tens of ns after its edge, and for ANALOG_EN, whose
current had not settled 10 ns after a long ramp at low VCCD. It is 10 ns for every other pin.

A run fails, with ngspice's or the measurement's message, where an edge has not returned to its
rail's DC current at the end of its interval, where the rise and fall whole-edge charges
disagree by more than 0.5 percent, and where ngspice passes a limit by count. The limits are
200 gmin and source steps in one operating point, and four times the time points that the
largest step needs. Limits are counts, never seconds.

An operating point that Newton's method misses takes 100 gmin steps of a tenth of a decade and
then source stepping, because ngspice's default dynamic gmin stepping crept without end on PAD
held at 0 V and source stepping alone failed on ANALOG_EN (Measurement method, section Engine).
The maximum time step is 40 ps (``doc/step_table.rst``).

Sweep and surrogates
--------------------

Each process has its own surrogates, over input transition (0.01 to 1.5 ns, log scale), VCCD
(1.35 to 1.95 V) and temperature (-40 to 100 C), with VDDIO at 3.3 V. Every pin is measured in
its written state on the extracted view. For each pin and each figure that the Liberty or the
report needs (C_rise, C_fall, the four receiver halves, both static values and both whole-edge
values) a Gaussian process regression from scikit-learn is fitted
(``samplecap/models/surrogate.py``). Its kernel is an anisotropic RBF plus white noise over the
unit cube, its targets are normalised, and its optimiser restarts from a fixed
``random_state``.

- **Start points.** Every tt pin starts from the same 24 points (``samplecap/models/sweep.py``).
  These are the 8 corners of the box, 12 points of a Latin hypercube drawn with seed 7, and both
  ends of the index (0.01 and 1.5 ns) at the VCCD and temperature of each written corner of the
  process. A Liberty table is read on those planes, and a surrogate fitted to the box's corners
  and the hypercube alone had no run near the slow end of the tt_025C_1v40 plane, where its
  Liberty missed (Design review, section "Third review: corners, driver cells and budgets").
  Every ss and ff pin starts from the box's corners, 4 points of a Latin hypercube (seed 7) and
  those ends of the index at its written corner that no box corner holds. That gives 14 points
  for ss (0.01 and 1.5 ns at 100 C and 1.40 V) and 12 for ff, whose corner is a corner of the
  box.
- **Active sampling.** Each round gives every pin that has not stopped up to 3 candidates of a
  fixed grid (10 transitions, 7 VCCD values that hold 1.40 and 1.80 V, and 5 temperatures that
  hold 25 C). The first is the candidate with the largest predictive deviation relative to the
  pin class bound (5 percent or 0.1 fF). The others follow in turn, each with the chosen points
  added to the fit, because a Gaussian process's deviation does not depend on the values. A pin
  stops when the largest relative deviation on the grid is below 0.2, or after 40 attempts. The
  choice reads only the table, so it depends neither on the worker count nor on the order in
  which runs finish.
- **ss and ff.** Each pin and figure of the ss and ff processes is the tt surrogate's
  prediction, held as the committed tt table and hyperparameters give it, plus a Gaussian
  process on the difference of the process's runs from it, with the same kernel over the same
  box. Sampling follows the same rule and limits, with the difference model's deviation. A pin
  whose difference model has a leave-one-out error above half the bound, worst over its figures
  and runs, is modelled as a plain Gaussian process of its runs instead, and samples on to the
  attempt limit. The hold-out points judge the result and never choose the model. The tables of
  ss and ff record the sha256 of ``char/tt.csv`` and ``char/tt.json``, so a tt rebuild fails
  their hash check.
- **Failed runs.** A failed candidate leaves the grid, counts as an attempt and is listed with
  its message in the table and on the surrogate page.
- **Temperature.** A point at another temperature loads its circuit afresh. The runner sorts the
  points of a batch by temperature and gives each worker a contiguous share, so that a worker
  loads each temperature once (``tests/test_runner.py``). No temperature is reached by
  alteration, so the alteration check covers pin, transition and VCCD.
- **Hold-out points.** ``tests/cases/holdout.toml`` is drawn with seed 11 by ``samplecap
  holdout``. It holds 2 surrogate points per pin and process anywhere in the box and off the
  grid, and Liberty points at each corner, one per pin in every interval of the release index.
  A Liberty point lies more than 0.1 of its interval's log width away from the interval's ends
  and from its log middle, where refinement may add an entry. The points of each process are
  drawn after those of the processes before it from the same generator, one per pin and corner
  in every interval of tt's index (0.01, 0.03, 0.1, 0.1732, 0.3, 0.6, 1.0 and 1.5 ns), so adding
  ss and ff left tt's as they were, and they were committed before any ss or ff fit. When ff's
  refinement split 0.3 to 0.6 ns, the same generator drew, after all the others, one more point
  per pin and corner in the half that held none (80 points). Those were drawn after the fits,
  which read no hold-out row. The hold-out rows carry the role holdout, and no fit, refinement
  or sampling step reads them.
- **Fit.** The full build optimises each Gaussian process's hyperparameters and writes them to
  ``char/PROCESS.json``, with each ss and ff pin's model and leave-one-out error. The CI build
  and every check recompute each posterior from the table and those hyperparameters without the
  optimiser, whose result depends on the machine's floating point, so that every machine writes
  the committed Liberty. The surrogate page lists every other optimum of a Liberty curve's
  likelihood near the committed one, with how far its predictions lie from the committed
  model's at the hold-out points.
- **Liberty.** Every corner is written from its process's surrogates on one transition index
  for the release. Each process refines an index, adding the middle of an interval wherever
  linear interpolation between its ends misses one of its surrogates by more than half the
  bound at one of its corners. tt refines the base 0.01, 0.03, 0.1, 0.3, 0.6, 1.0 and 1.5 ns
  (it added 0.1732 ns), and ss and ff refine tt's index. ss added nothing, and ff added
  0.4243 ns, where HLD_H_N's C2 fall at ff_n40C_1v95 missed by 0.51 of the bound. The release
  index is their union, 0.01, 0.03, 0.1, 0.1732, 0.3, 0.4243, 0.6, 1.0 and 1.5 ns, and a build
  whose refinement adds an entry that it lacks writes no corner. Each corner's Liberty is
  written to ``build/staging/lib/`` and moved into ``build/lib/`` only once its gates have
  passed.

Tables
------

Each sweep table ``char/PROCESS.csv`` keeps one row per run with its role (start, sampled or
holdout), the measured figures and the first 16 hex digits of the run's cache key. The split
figures are formed again from them when the table is read. Its header records the hashes of the
extracted netlist, the deck templates and the measurement code, the sampler's limits, batch,
seeds and the transitions of the corners' start points, the index, and each pin's attempts,
failures and reason for stopping, and for ss and ff each pin's model.

The views table ``char/tt_025C_1v80.csv`` keeps direct runs of the three netlist views at
tt_025C_1v80 (``samplecap build --views --corner tt_025C_1v80``). These are the extracted view
on its own index with interval middles, the side states and the Liberty hold-out points of that
corner, and the devices and schematic views on the extracted view's final index. It serves the
report's split of each pin's load into devices and wiring and the order check, and no Liberty
is written from it.

Gates
-----

Two gates judge the models, with the bound of 5 percent or 0.1 fF, whichever is larger. Both
run in the full build and in the CI build, fail the build when they miss, and never stand on
the pending list.

- **Surrogate unseen points.** Every surrogate against its stored surrogate hold-out runs. A
  missing or failed hold-out run cannot be judged and fails the gate.
- **Liberty unseen points.** Every corner's Liberty, read back and interpolated, against its
  stored Liberty hold-out runs and, in CI, the fresh runs. A missing hold-out row fails at every
  corner. A corner whose measured points miss, or that holds a run that cannot be judged, is
  left out of the written library only where the pending list names it
  (``gpiov2:liberty:NAME/present``) and at least one of its measured points misses. The row must
  state the worst measured error as the build prints it (for example "6.54 percent, 1.31 of the
  bound"). A listed corner that no longer misses fails.

CI build
--------

``samplecap build --ci --process PROCESS`` does not sample again. It checks that the tables
were made by the current netlist views, decks and measurement code (and for ss and ff by the
committed tt table and hyperparameters), and that the table's attempt limit, deviation limit,
batch size, seeds and start points are the sampler's. It recomputes every posterior from the
committed hyperparameters (each ss and ff pin's model must be the one its leave-one-out error
gives), checks that the table's index is the refinement of those models and lies within the
release index, and writes each corner's Liberty on the release index to the staging folder.

It then runs the process's part of the fixed CI sample in one pool and judges both gates. The
sample is 9 runs in all, 3 a process with a core, an hv and a pad pin in each. Table rows at
start points must reproduce within 0.5 percent (OUT of tt, ENABLE_H of ss, PAD of ff), and
Liberty hold-out points are run afresh (PAD at 1 to 1.5 ns at tt_025C_1v80, HLD_H_N at 0.01 to
0.03 ns at tt_025C_1v40, OUT at 0.01 to 0.03 ns and PAD at 1 to 1.5 ns at ss_100C_1v40, DM[0]
at 1 to 1.5 ns and HLD_H_N at 0.01 to 0.03 ns at ff_n40C_1v95). Only the corners that pass
reach ``build/lib/``.

CI (``.ci/run``) installs what it uses and runs the CI builds of the three processes beside
each other. It then prints the pending list and runs ``signoff run signoff/gpiov2.toml``, with
the checks below and the alteration check beside it, printing each stage's time. The test
command of the README runs beside them from the start. Each stage that runs beside others
prints its lines and its stage time when it has ended. A second call of ``scripts/venv``
installs nothing while ``pyproject.toml`` is unchanged, so the tests do not change the venv that
the other stages use.

Checks
------

Each check is ``samplecap check NAME``, runs on the extracted view, and exits non-zero when it
misses. Every error of the project's inputs or results is printed as one line,
``samplecap: <message>``, with exit code 1. The checks that read the Liberty write it afresh
from the committed table and hyperparameters to the staging folder and read it back.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - check
     - what it compares
   * - ``unseen``
     - Both gates from the stored hold-out runs. With ``--fresh`` it also reruns the fixed
       subset of Liberty hold-out points.
   * - ``order``
     - Where direct runs at a corner's VCCD and temperature show C_rise and C_fall differing
       by more than 1.5 percent, that corner's Liberty has the same order.
   * - ``values``
     - Capacitance, rise and fall capacitance, both range ends and every receiver table entry
       of every pin at each corner against the surrogate, at the writer's print precision of
       6 significant digits.
   * - ``reproduce``
     - The process's table row of the CI sample rerun within 0.5 percent of its stored
       figures.
   * - ``pad-deck``
     - Renders the PAD deck at the corner's VCCD and asserts that the driver is off (DC
       current into PAD at VDDIO/2 below 1 uA). CI runs it at every corner, where it stands in
       for signoff's float test of PAD.
   * - ``alter``
     - Points reached by ``alter`` on a loaded circuit against the same points from a freshly
       loaded deck.
   * - ``kit``
     - A finding, never a gate. Our capacitance at a corner at which the kit ships pad Liberty
       (tt_025C_1v80, ss_100C_1v40, ff_n40C_1v95) against the kit's, written to
       ``doc/kit_finding_CORNER.rst``. At ss and ff, where the kit's VDDIO is not 3.3 V, only
       the core-class pins are compared.

Other measurements
------------------

``samplecap delays --corner CORNER`` measures OUT to PAD and INP_DIS to IN in the operating
state (5 pF on PAD, 10 fF on IN), the delay and the time until each output stays within
10 percent of its rail, and writes ``doc/pad_delays.rst``, from which signoff's vector length is
set. ``samplecap report --plane PIN`` runs a pin on a plane of VCCD and transition at 25 C and
writes ``doc/plane_tt_PIN.rst`` against its surrogate. These runs enter no table.

Tools
-----

.. list-table::
   :header-rows: 1

   * - tool
     - where it is found
   * - ngspice 45 as ``libngspice.so``
     - /usr/local/lib, or ``SAMPLECAP_LIBNGSPICE``
   * - sky130A with sky130_fd_io and the combined models
     - ``$PDK_ROOT`` (default /opt/pdk)
   * - OpenSTA (``sta``) and Yosys
     - PATH, for the Liberty tests
   * - Magic, netgen and KLayout (``klayout -b``)
     - PATH, for the extraction and its comparison with the schematic
   * - ``signoff``
     - PATH
   * - scikit-learn and matplotlib
     - PyPI, installed by ``scripts/venv``
