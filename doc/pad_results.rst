Pad results
===========

All runs are of measurement version measure-8 on the 8-core machine, on 2026-12-21 and
2026-12-22. Each build was run in parts beside other builds, and a later part took the earlier
parts' runs from the table or the cache. The committed record ``char/PROCESS_build.txt`` is the
last part's.

Sweep builds
------------

Worst errors at the hold-out points are given as a share of the bound.

.. list-table::
   :header-rows: 1
   :widths: 8 20 12 35 25

   * - process
     - runs (start, sampled, hold-out)
     - failed
     - plain models
     - surrogate, worst
   * - tt
     - 951 (480, 111, 360)
     - 0
     - (none: tt is plain)
     - 0.72 (DM[2] C2 rise at 0.5988 ns, 1.679 V, 97.3 C)
   * - ss
     - 638 (280, 158, 200)
     - 0
     - INP_DIS, DM[2], DM[1], DM[0], VTRIP_SEL, IB_MODE_SEL
     - 0.60 (DM[0])
   * - ff
     - 611 (240, 171, 200)
     - 1 (an OUT start run)
     - INP_DIS, DM[2], DM[1], DM[0], VTRIP_SEL, HLD_OVR
     - 0.43 (VTRIP_SEL)

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - corner
     - Liberty, worst core (of the bound)
     - hv
     - pad
   * - tt_025C_1v80
     - 0.65 (DM[2] C2 rise at 0.5385 ns)
     - 0.22
     - 0.37
   * - tt_025C_1v40
     - 0.64 (DM[0] C2 rise at 1.2843 ns)
     - 0.24
     - 0.28
   * - ss_100C_1v40
     - 0.96 (INP_DIS C2 rise at 0.7328 ns, 4.80 percent)
     - 0.70
     - 0.27
   * - ff_n40C_1v95
     - 0.81 (IB_MODE_SEL C2 rise at 0.3355 ns, 4.04 percent)
     - 0.54
     - 0.40

The tt table was measured in 6933 s on 8 workers (911 runs), and its 40 hold-out points in the
split interval afterwards. Twelve tt pins stopped at their 24 start points, and INP_DIS, DM[2],
DM[0], VTRIP_SEL and HLD_OVR reached the limit of 40 attempts. The ss and ff pins with a
difference model stopped at or soon after their start points, and the six plain pins of each ran
to the limit of 40.

So ss and ff used 0.741 and 0.695 of tt's start and sampled runs (438 and 411 against 591). The
difference from tt needs far fewer runs for 14 pins of 20, and none fewer for the six pins whose
tt surrogate was already the hardest to fit. The surrogate pages (``doc/surrogate_tt.rst``,
``doc/surrogate_ss.rst``, ``doc/surrogate_ff.rst``, from ``samplecap report --corner CORNER
--surrogate``) give every pin's runs, stop, model and errors, the runs against tt and a full
grid, the failed run, and the other optima of each Liberty curve's likelihood. ss_100C_1v40
passes at 0.96 of the bound, after a change that its own hold-out points had called for (Design
review, section "Slow and fast corners").

Before the start points gained the corners' index ends, the Liberty of tt_025C_1v40 missed at
INP_DIS (C2 rise at 1.0753 ns, 6.54 percent, 1.31 of the bound). Direct runs of INP_DIS on the
25 C plane (``doc/plane_tt_INP_DIS.rst``, ``samplecap report --plane INP_DIS``, 30 runs of
measure-7 that enter no table) show C2 rise stepping up by 0.3 to 0.65 fF at a transition that
moves from 0.55 to 0.8 ns at 1.8 V to 1.1 to 1.5 ns at 1.4 V.

Netlist views at tt_025C_1v80
-----------------------------

The views table ``char/tt_025C_1v80.csv`` comes from ``samplecap build --views --corner
tt_025C_1v80`` of measure-8 (4510 s on 5 workers beside other builds, and a second part that
took its 20 new hold-out runs from the sweep build's, which have the same decks). All 628 runs
passed. The extracted view made 388 on its index 0.01, 0.0316, 0.1, 0.2449, 0.6 and 1.5 ns with
the side states and hold-out points, and the devices and schematic views 120 each, so every pin
now has its schematic column.

Per-pin figures are in ``doc/results_tt_025C_1v80.rst`` (from ``samplecap report``). They give
each pin's load split into its static values, the Miller part over the whole edge and within
the ramp, and the charge after the ramp, as the page Measurement method defines them, and each
pin's views with the wiring share. Wiring is 30 (HLD_H_N) to 91 (ANALOG_SEL) percent of a pin's
C_rise at 0.1 ns, and PAD's junctions make its devices view 70 percent larger than its
schematic (758.5 against 447.2 fF).

Kit finding
-----------

The kit finding (``samplecap check kit --corner CORNER``, ``doc/kit_finding_CORNER.rst``) is a
median absolute error against the kit's pad Liberty of 13.3 percent over 20 pins at
tt_025C_1v80, and over the 14 core-class pins 11.7 percent at ss_100C_1v40 and 14.1 percent at
ff_n40C_1v95, whose kit files are characterised at VDDIO 1.65 V and 5.5 V against our 3.3 V.

Delays, float test and time step
--------------------------------

``samplecap delays`` (``doc/pad_delays.rst``) found the slowest settle of signoff's vectors at
ss_100C_1v40. There IN rises 9.46 ns after INP_DIS falls, 1.34 ns before signoff reads it in a
12 ns vector.

signoff's logic check passes at every corner but for PAD's float test, which pulls PAD through
34.1 kOhm for 8.04 ns against a time constant of 64 to 69 ns. The test stands in
``signoff/pending`` under a 'tool:' row at each corner, with ``samplecap check pad-deck`` in its
place.

The maximum time step of 40 ps stays within 0.138 percent of the 2.5 ps result on every entry
of the time-step table (``doc/step_table.rst``, 30 runs of measure-5, whose decks differ from
measure-8's in the options line only).

CI times
--------

CI's stage times are in ``doc/ci_times.rst``. Two runs of commit fec3d4e in clean clones with an
empty HOME, one after the other, took 1099 s on all 8 cores and 2787 s under ``taskset -c
0,1``. Both exited with 0 and ended with SIGNOFF OPEN (logic open on PAD's float test at the
four corners, under their 'tool:' rows).

.. list-table::
   :header-rows: 1

   * - stage
     - all 8 cores
     - ``taskset -c 0,1``
   * - whole CI run
     - 1099 s
     - 2787 s
   * - signoff at the four corners
     - 843 s
     - 2189 s
   * - CI builds of the three processes
     - 232 s
     - 571 s
   * - unit tests, beside them all
     - 891 s
     - 1684 s
