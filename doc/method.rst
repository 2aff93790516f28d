Measurement method
==================

One transient run measures one pin at one input transition, in one side state. The pin is
driven by an ideal source whose 20 to 80 percent time equals the transition, so the ramp lasts
the transition divided by 0.6. The waveform holds, in order:

- one rise and fall that are not measured, each followed by a 3 ns settle interval,
- a 20 mV step up from the low rail and back,
- the rising ramp and a 3 ns settle interval,
- a 20 mV step down from the high rail and back,
- the falling ramp and a 3 ns settle interval.

Each measured ramp has a waveform corner at its 50 percent point, so that the simulator
lands where C1 ends and C2 begins.

The charge into the pin is formed inside the simulation, by a behavioural current source that
copies the current of the pin's 0 V sense source into 1 fF, so that ngspice's own error control
covers it and v(q) reads femtocoulombs. Leakage is removed by subtracting the DC current just
before each window times the window's length.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - C_rise, C_fall
     - charge while the input ramps from 0 to 100 percent, divided by the swing
   * - C1 per edge
     - charge from the ramp's start to its 50 percent point, divided by half the swing
   * - C2 per edge
     - charge from the 50 percent point to the ramp's end, divided by half the swing
   * - C_static_low, C_static_high
     - mean charge of the 20 mV step and its return, divided by 20 mV
   * - Miller part per edge
     - C_rise (or C_fall) minus the mean of the two static values
   * - whole-edge charge
     - charge from the ramp's start to the end of its settle interval

A run is a failed run, stored with its reason and never turned into a value, when:

- ngspice reports an error or does not reach the stop time,
- the whole-edge charges of the two edges differ by more than 0.5 percent,
- the current has moved by more than 0.1 percent of the window's peak in the last 1 ns of a
  settle interval, or in the last 100 ps of a 20 mV step's hold,
- a PAD run's DC current at VDDIO/2 is 1 uA or more (the driver is on), checked before the
  transient.

Side states
-----------

The levels of every driven pin in each state are in ``decks/side_states.toml``. Core and hv
pins are measured in the operating state (pad enabled and not held, DM = 110, OE_N low,
INP_DIS low, PAD loaded with 5 pF). PAD is measured with the driver off (OE_N high,
DM = 001, input buffer enabled) and driven through 1 mOhm. OUT with OE_N high and OE_N
with DM = 001 are measured and printed only.

Every run starts with one unmeasured rise and fall at the same transition. The first rise
from the DC solution draws more charge than every later one on some pins (PAD: 2030 fC
against 2004 fC at 0.3 ns; ENABLE_VDDIO: 15.45 fC against 15.35 fC), because internal nodes
do not start in the state that an edge leaves them in. Before this was added, the
whole-edge self-check failed on every run of those two pins. PAD's 20 mV steps hold for
2.5 ns, where core and hv pins hold for 300 ps, because its ESD resistors and 0.5 pF settle
slowly.

Engine
------

Each worker is a process that loads libngspice once, owns a run folder under
``build/runs/``, sets ``num_threads=1`` and loads the models and the prepared pad netlist
once for each process and temperature (about 40 s). Further points reach the loaded
circuit by ``alter`` on the level, select and waveform sources, the supplies, the PAD load
and the PAD drive resistor. The deck text is still rendered for every point with every
value written out, and its hash keys the cache. ``samplecap check alter`` compares points
reached by alteration (other pin, transition and VCCD) with the same decks loaded afresh.

Figures are stored to 10 significant digits, and the DC currents to 3. Runs reached by
alteration and by a fresh load agree to about 1e-13 in a capacitance, because each DC
solution starts from the previous one, so results with one and with two workers are equal
at that precision.
