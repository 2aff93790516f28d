Measurement method
==================

We measure how each core-side pin of sky130_fd_io__top_gpiov2 loads the cell that drives
it. One transient run in ngspice measures one pin at one input transition, in one side
state, and the charge that the pin draws is integrated over windows of the run.

Waveform
--------

The pin is driven by an ideal source whose 20 to 80 percent time equals the transition, so
the ramp lasts the transition divided by 0.6. The waveform holds, in order:

- one rise and fall that are not measured, each followed by a settle interval,
- a 20 mV step up from the low rail and back,
- the rising ramp and a settle interval,
- a 20 mV step down from the high rail and back,
- the falling ramp and a settle interval.

The settle interval is 40 ns on OUT and ANALOG_EN and 10 ns on every other pin.

Each measured ramp has a waveform corner at its 50 percent point, so that the simulator
lands where C1 ends and C2 begins.

The first rise from the DC solution draws more charge than every later one on some pins,
because internal nodes do not start in the state that an edge leaves them in. The
unmeasured edge pair puts them there before any window opens. PAD's 20 mV steps hold for
2.5 ns, where core and hv pins hold for 300 ps, because PAD's ESD resistors and large
capacitance settle slowly.

The settle interval was 3 ns on the schematic and 10 ns on the first builds of the
extracted pad. On the extracted pad, OUT's wiring couples to the output stage, whose nodes
still switch 10 to 20 ns after OUT's fall and then settle over tens of ns. OUT's current
therefore returns to its DC current (0 A at both rails in the operating points) long after
its ramp has ended. Single runs of OUT at 1.0 ns and VCCD 1.35 V with longer settle
intervals gave these currents after the ramp's end:

.. list-table::
   :header-rows: 1

   * - run
     - edge
     - 10 ns
     - 20 ns
     - 40 ns
     - 100 ns
   * - -40 C, 150 ns intervals
     - rise
     - 29.8 nA
     - 7.3 nA
     - 3.0 nA
     - 0.24 nA
   * - -40 C, 150 ns intervals
     - fall
     - -60.6 nA
     - -40.9 nA
     - -7.4 nA
     - -0.68 nA
   * - 25 C, 40 ns intervals
     - rise
     - 44.0 nA
     - 22.0 nA
     - 12.9 nA
     -
   * - 25 C, 40 ns intervals
     - fall
     - -50.1 nA
     - -56.7 nA
     - -9.2 nA
     -

Each value is the mean over the 1 ns before that time. At this transition the check on the
current left at the end of a settle interval (see Failed runs) allows 33 nA, so it fails
with 10 ns at both temperatures and passes with 40 ns, and OUT settles for 40 ns.

Five OUT points of ``char/tt.csv`` were run again with the operating-point leakage and
40 ns intervals. The first four failed the whole-edge check before.

.. list-table::
   :header-rows: 1

   * - point
     - whole-edge charges before
     - whole-edge charges now
     - C_rise, C_fall now
   * - 1.5 ns, 1.35 V, -40 C
     - 61.038 and -60.417 fC (1.02 percent)
     - 61.152 and -61.156 fC (0.006 percent)
     - 41.494, 40.034 fF
   * - 1.0 ns, 1.95 V, -40 C
     - 88.607 and -88.133 fC (0.536 percent)
     - 88.875 and -88.874 fC (0.002 percent)
     - 42.789, 42.542 fF
   * - 0.34 ns, 1.701 V, -39.3 C
     - 77.011 and -76.586 fC (0.553 percent)
     - 77.349 and -77.347 fC (0.002 percent)
     - 42.643, 40.876 fF
   * - 1.0 ns, 1.35 V, -5 C
     - 60.753 and -60.392 fC (0.596 percent)
     - 61.222 and -61.224 fC (0.004 percent)
     - 41.768, 40.145 fF
   * - 1.281 ns, 1.5 V, 69.4 C
     - 67.126 and -67.023 fC (0.153 percent), C_rise 42.434 and C_fall 41.707 fF
     - 68.020 and -68.024 fC (0.006 percent)
     - 42.413, 41.677 fF

ANALOG_EN's current moves slowly too. In the table of measurement version measure-4 its runs
at 1.5 ns and 1.35 V failed the settle check with 10 ns intervals (its current moved 35 nA
at -40 C and 62 nA at 100 C in the last ns, against about 24 nA allowed), and so did its
hold-out run at 1.1078 ns, 1.4 V and 25 C. With 40 ns intervals all three passed every
check (whole-edge charges within 0.005 percent), so ANALOG_EN settles for 40 ns as well.

Charge
------

The charge into the pin is formed inside the simulation, by a behavioural current source
that copies the current of the pin's 0 V sense source into 1 fF, so that ngspice's own
error control covers it and v(q) reads femtocoulombs. Leakage is removed by subtracting
the pin's DC current at the rail where the window starts, times the window's length. The
DC current at each rail comes from an operating point with the pin at that rail, taken in
the loaded circuit before the transient (``i_dc_low`` and ``i_dc_high``).

The DC current used to be read over the 50 ps before each window. That reading held the
tail of the previous edge and of the 20 mV step 300 ps before, so it was not a DC current.
On OUT at -40 C, 1.0 ns and 1.35 V it read -70.6 nA before the rise and 22.4 nA before the
fall, and over the 11.7 ns window it added 0.82 fC to the rise and 0.26 fC to the fall,
while the charges before the subtraction agreed within 0.012 percent. The maximum time step
comes from ``doc/step_table.rst``: at 40 ps the in-simulation integrator stays within
0.138 percent of its result at 2.5 ps on every entry, against the table's limit of
0.5 percent, with about half the time points of 20 ps. The table's runs were made by
measurement version measure-5, whose OUT and PAD decks differ from measure-7's only in the
operating-point options (section Engine).

Figures
-------

Every figure is kept per pin, edge and transition in the measurement table. Values are
in fF, and the swing is VCCD for core pins and VDDIO for hv pins and PAD.

.. list-table::
   :header-rows: 1

   * - figure
     - table columns
     - definition
   * - C_rise, C_fall
     - ``c_rise``, ``c_fall``
     - charge while the input ramps from 0 to 100 percent, divided by the swing
   * - C1 per edge
     - ``c1_rise``, ``c1_fall``
     - charge from the ramp's start to its 50 percent point, divided by half the swing
   * - C2 per edge
     - ``c2_rise``, ``c2_fall``
     - charge from the 50 percent point to the ramp's end, divided by half the swing
   * - static value at each rail
     - ``c_static_low``, ``c_static_high``
     - mean charge of the 20 mV step and its return, divided by 20 mV, with no internal
       node switching
   * - whole-edge charge
     - ``q_whole_rise``, ``q_whole_fall``
     - charge in fC from the ramp's start to the end of its settle interval
   * - C_whole per edge
     - ``c_whole_rise``, ``c_whole_fall``
     - whole-edge charge divided by the swing
   * - Miller part, total
     - ``miller_total_rise``, ``miller_total_fall``
     - C_whole minus the mean of the two static values
   * - Miller part within the ramp
     - ``miller_ramp_rise``, ``miller_ramp_fall``
     - C_rise (or C_fall) minus the mean of the two static values
   * - charge after the ramp
     - ``after_rise``, ``after_fall``
     - C_whole minus C_rise (or C_fall)

These figures place a pin's load so that an error can be put in rise, fall or Miller
charge:

- The static values are the load with no internal node switching.
- The total Miller part is the charge of the internal switching over the whole edge. A
  pin that reaches only gates and junctions charges the same on both edges over the whole
  edge, so C_whole and the total Miller part are the same on both edges and do not depend
  on the transition.
- The Miller part within the ramp is the share of the switching charge that arrives while
  the driver's own edge lasts. It is negative where less than the static charge arrives
  within the ramp, as on PAD at short transitions, where the charge behind the ESD
  resistors arrives after the ramp.
- The charge after the ramp is what arrives once the input has stopped moving. Its name
  claims no cause: OUT has no series resistance and still shows some.

The Liberty carries the ramp figures, because they are the load that a driver sees during
its own edge. Each kind of figure is compared with a second calculation: the whole
measurement on an ideal capacitor behind a resistor against the closed-form charge of an
RC driven by a linear ramp (``tests/test_ideal_deck.py``), the static values against an
AC small-signal capacitance at the same rail and bias (``tests/test_pad_engine.py``), and
the charge after the ramp against the run at a ten times longer ramp, where it must
shrink on both edges (the results page, and ``tests/test_ideal_deck.py`` for OUT).

Failed runs
-----------

A run is a failed run, stored with its reason and never turned into a value, when:

- ngspice reports an error or does not reach the stop time within 1 ps,
- the whole-edge charges of the two edges have the wrong sign or differ by more than
  0.5 percent,
- the current has moved by more than 0.1 percent of the window's peak in the last 1 ns
  of a settle interval, or in the last 100 ps of a 20 mV step's hold,
- the mean current over the last 1 ns of an edge's settle interval, the unmeasured edges
  included, differs from the DC current at that rail by more than 0.1 percent of the
  mean current of the ramp (the mean of the rise and fall ramp charges divided by the ramp
  length), because that current would flow on into the next windows,
- a ramp or static figure is not positive,
- a PAD run's DC current at VDDIO/2 is 1 uA or more (the driver is on), checked before
  the transient.

Surrogates
----------

The Liberty of a corner is not taken from direct runs at that corner. Each pin is sampled
over a box of input transition (0.01 to 1.5 ns, on a log scale), VCCD (1.35 to 1.95 V)
and temperature (-40 to 100 C) at VDDIO 3.3 V, and a Gaussian process regression is
fitted for each pin and figure of each process. The inputs are mapped to the unit cube,
the kernel is a constant times an anisotropic RBF plus white noise, the targets are
normalised by their mean and deviation, and the optimiser restarts four times from a
fixed random state. The fitted figures are C_rise, C_fall, the four receiver halves, both
static values and both whole-edge values. The Miller parts and the charge after the ramp
follow from them.

Sampling of tt starts from the 8 corners of the box, a Latin hypercube of 12 points (seed 7)
and both ends of the index (0.01 and 1.5 ns) at the VCCD and temperature of each written
corner of the process, the same 24 points for every pin. Sampling of ss and ff, whose
surrogates model the difference from tt, starts from the box's corners, a Latin hypercube
of 4 points (seed 7) and those ends of the index at the written corner that no box corner
holds (14 points for ss, 12 for ff). Each round then gives every pin
up to 3 points of a fixed grid of 350 candidates, chosen one after the other by the
largest predictive deviation relative to the bound (5 percent or 0.1 fF), each with the
points chosen before it added to the fit. A pin stops when the largest relative deviation
on the grid is below 0.2, or after 40 attempts. A failed run is an attempt, and its
candidate leaves the grid. The full build can be stopped and started again, because every
finished run is in the cache and the choices read only the table.

For ss and ff each figure is the tt surrogate's prediction, from the committed tt table and
hyperparameters, plus a Gaussian process with the same kernel over the same box fitted to
the differences of the process's runs from that prediction; its deviation drives the
sampling. Where the difference model's leave-one-out error (the mean at each training run
from all the others, with the fitted hyperparameters held, worst over the figures and runs)
passes half the bound, the pin is fitted as a plain Gaussian process of its runs instead and
samples on to the attempt limit. No hold-out run enters this choice.

Liberty attributes
------------------

The Liberty of every corner of a process is written from that process's surrogates at
the corner's VCCD and temperature, on one transition index for every corner of the
release. Each process refines an index: it gains the log middle of an interval wherever
linear interpolation between its ends misses one of the process's surrogates by more than
half the bound at 7 transitions inside it, at any of its corners, pins and curves, for up
to 4 rounds. tt refines 0.01, 0.03, 0.1, 0.3, 0.6, 1.0 and 1.5 ns, ss and ff refine tt's
index, and the release index is the union of the three (0.01, 0.03, 0.1, 0.1732, 0.3,
0.4243, 0.6, 1.0 and 1.5 ns). A process whose refinement adds an entry that the release
index lacks writes no corner. Values are divided by 1000 to pF and printed to 6
significant digits.

.. list-table::
   :header-rows: 1

   * - attribute
     - from the surrogates
   * - ``rise_capacitance``, ``fall_capacitance``
     - C_rise and C_fall at the typical transition, 0.1 ns
   * - ``capacitance``
     - the mean of C_rise and C_fall at 0.1 ns
   * - ``rise_capacitance_range``, ``fall_capacitance_range``
     - the least and greatest C_rise (C_fall) over the transition index
   * - ``receiver_capacitance1_rise`` and the other three tables
     - C1 and C2 of each edge at every index transition

A pin with fewer than 4 ok runs cannot be fitted, and the build then fails, naming the
pin. The writer refuses a library that lacks a measured pin, so no measured pin is
written with direction only. The analog inouts of no pin class (AMUXBUS_A, AMUXBUS_B and
the PAD_A pins) are written with direction only and stand in ``signoff/pending``.

Side states
-----------

The levels of every driven pin in each state are in ``decks/side_states.toml``. Core and
hv pins are measured in the operating state (pad enabled and not held, DM = 110, OE_N
low, INP_DIS low, PAD loaded with 5 pF). PAD is measured with the driver off (OE_N high,
DM = 001, input buffer enabled) and driven through 1 mOhm. OUT with OE_N high and OE_N
with DM = 001 are measured and printed only.

Engine
------

Each worker is a process that loads libngspice once, owns a run folder under
``build/runs/``, sets ``num_threads=1`` and loads the models and the prepared pad netlist
once for each process and temperature. A batch is sorted by temperature and each worker
takes a contiguous share of it, so a worker loads each temperature once. Further points
reach the loaded circuit by
``alter`` on the level, select and waveform sources, the supplies, the PAD load and the
PAD drive resistor. The deck text is still rendered for every point with every value
written out, and its hash keys the cache. ``samplecap check alter`` compares points
reached by alteration (other pin, transition and VCCD) with the same decks loaded afresh.
A worker that dies has its point retried once in a fresh worker, and the point is a
failed run when that worker dies too.

Every run has limits by count, never by time:

- An analysis fails at 200 gmin and source steps. ngspice has no bound on the steps of an
  operating point, so each analysis runs with ``ngdebug`` set, under which ngspice prints
  one line per step, and we count them. Nothing in ngspice breaks off an operating point,
  so the analysis runs in a thread of its own. The worker returns the failed run while
  ngspice is still stepping, and the runner ends that worker and gives the rest of its
  points to a fresh one.
- A transient stops at 4 times the time points that its largest step needs up to the stop
  time (ngspice's ``stop after``), and is then a failed run.

Both failures name the count that was reached.

Every deck bounds its gmin stepping: an operating point that Newton's method does not reach
takes 100 gmin steps of a tenth of a decade, from 1e-2 S down to the gmin of 1e-12 S
(``gminsteps=100 gminfactor=1.258925``, ngspice's stepping of fixed steps), and goes on to
source stepping where one of them fails. Neither of ngspice's other orders served the pad:

- Under ngspice's default, dynamic gmin stepping first, the operating point with PAD held at
  0 V crept. At 0.07487 ns, 1.573 V and 7.7 C it reached the limit of 200 steps still at a
  gmin of 4.96e-3 S, and run without the limit it had not ended after 40 minutes. At the
  hold-out point 0.01483 ns, 1.717 V and -7.6 C it had not ended after 10 minutes.
- With gmin stepping turned off (``gminsteps=0``), both PAD runs passed every check, with 44
  and 40 source steps in their hardest operating point, but ANALOG_EN at 0.01 ns, 1.95 V and
  -40 C failed: source stepping stopped at 18.3 percent of the supplies in the operating
  point at its high rail, which dynamic gmin stepping reaches in 32 steps. Ten steps of a
  decade, and 40 of a quarter decade, failed there too before source stepping.

With steps of a tenth of a decade all three runs passed every check. Their hardest operating
points took 53, 109 and 101 steps, so the limit of 200 steps stays. The two PAD runs gave
the same C_rise, C_fall and static values to 10 digits under source stepping alone and under
this order, and ANALOG_EN the same as under dynamic gmin stepping.

Where source stepping fails too, ngspice goes on to its last method, the transient operating
point (a transient of 10 us in steps of 100 ns with the sources at their DC values), and a
run is failed only where that fails as well (measurement version measure-8). Under measure-7
a failed source stepping failed the run at once. Every PAD run at 100 C and 1.40 V on the ss
models then failed in its first operating point (PAD at mid-rail), where source stepping
stopped at 9.36 percent of the supplies, and so did the tt PAD start point at 0.34 ns,
1.701 V and -39.3 C and 99 of the schematic view's 120 runs at tt_025C_1v80. With
measure-8 the PAD runs at 0.3 and 1.5 ns at 100 C and 1.40 V on the ss models, that tt start
point and the schematic view's OUT at 0.1 ns passed every check. The transient operating
point is trusted because it agrees with a solution that stepping did reach. Run in ngspice
as a program with its default threads, the same ss operating point was found by source
stepping, and PAD drew -4.75145e-10 A there, the current that the transient operating point
gives to six digits. The driver-off check, the settle checks and the whole-edge check judge
every run whose operating point it gave, as they judge every other run.

A run's cache key holds its deck text with the netlist and the models named rather than
given by their paths, the contents of both, the ngspice version and the measurement version
with the hash of the measurement code. A checkout in any folder, with the kit under any
``PDK_ROOT``, therefore gives the same keys, and the build can take a committed table's rows
by the key each row carries.

The cache stores figures to 10 significant digits and DC currents to 3, because runs
reached by alteration and by a fresh load differ in the last digits (each DC solution
starts from the previous one), so results with one and with two workers are equal at that
precision. The measurement tables store every figure to 7 significant digits.
