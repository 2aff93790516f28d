import math

import numpy as np

from samplecap.engine import procedure
from samplecap.engine.ngspice import check_limit
from samplecap.engine.runner import Outcome
from samplecap.pad import deck, measure, table

# Figures are stored to a fixed precision. A run from a loaded circuit and one from a fresh
# load agree to about 1e-13 in a capacitance, because each DC solution starts from the last
# one, and DC currents are kept to 3 digits for the same reason.
# The split figures are differences of nearly equal capacitances, so they are formed again
# from the rounded figures rather than rounded themselves.
STORED_DIGITS = 10
CURRENT_DIGITS = 3
CURRENT_FIGURES = ("i_dc_low", "i_dc_high")

# the same ramp figures from a trapezoid sum of the saved current, for the step table
TRAPEZOID_FIGURES = ("c_rise", "c_fall", "c1_rise", "c1_fall", "c2_rise", "c2_fall")

TIME_POINT_FACTOR = 4           # ngspice's stop after, in time points of the largest step

# Every stored run of the pad carries this code hash in its key and its table header. It is the
# hash that measure-8 was keyed by, of measure.py, deck.py, runner.py and ngspice.py as they
# stood before the engine took procedures. Those files then moved and were split without a
# change to any figure (the rebuilt Liberty is byte-identical), so the hash is kept, and
# tests/test_procedures.py holds a digest of the code without its comments, which fails when
# the code changes and the version does not.
MEASURE_8_CODE_SHA256 = "ccd327831fa0e5b4792980604e74021b7a36c402192bdaa7ec9964244374bee3"


def time_point_limit(point, factor=TIME_POINT_FACTOR):
    """Accepted time points at which ngspice stops the point's transient."""
    check_limit(factor, "time point factor")
    line = deck.timeline(point.tr_ns, point.pin)
    return math.ceil(factor * line.stop / (point.tmax_ps * 1e-12))


def round_figures(figures):
    rounded = {name: float(f"{value:.{CURRENT_DIGITS if name in CURRENT_FIGURES else STORED_DIGITS}g}")
               for name, value in figures.items() if name not in measure.SPLIT_FIGURES}
    rounded.update(measure.split(rounded))
    return rounded


# WORKER SIDE

def rail_currents(spice, sense, swing, rest):
    """DC current through the sense source with V_WAVE at 0 and at the swing, from operating
    points; V_WAVE's DC value is then set back to rest."""
    currents = []
    for level in (0.0, swing):
        spice.run_commands(["delete all", f"alter V_WAVE dc = {deck.format_number(level)}",
                            f"save {sense}", "op"])
        currents.append(float(spice.vector(sense)[0]))
        spice.destroy_plots()
    spice.run_commands([f"alter V_WAVE dc = {deck.format_number(rest)}"])
    return tuple(currents)


def driver_off_current(spice, point):
    """DC current into PAD with V_WAVE at its DC value, mid-rail."""
    sense = deck.sense_source(point.pin).lower() + "#branch"
    spice.run_commands(["delete all", f"save {sense}", "op"])
    current = spice.vector(sense)[0]
    spice.destroy_plots()
    return current


class PinCapacitance(procedure.Procedure):
    name = "pin_cap"
    version = "measure-8"        # changes whenever measure.py changes a figure's meaning
    code = ("samplecap/pad/measure.py", "samplecap/pad/deck.py", "samplecap/pad/procedure.py",
            "samplecap/engine/runner.py", "samplecap/engine/ngspice.py")
    templates = ("decks/pin_cap.sp", "decks/side_states.toml")
    figures = measure.FIGURES
    columns = table.SWEEP_COLUMNS
    recorded = ("driver_off_current",)
    failures = (measure.MeasurementError,)
    liberty_group = "receiver_capacitance"

    def code_sha256(self):
        return MEASURE_8_CODE_SHA256

    def sort_key(self, point):
        return (point.process_key, point.pin, point.state, point.tr_ns, point.vccd, point.tmax_ps)

    def load_key(self, point):
        return point.process_key

    def render(self, point, netlist, models):
        return deck.render(point, netlist, models)

    def alter_commands(self, point):
        return deck.alter_commands(point)

    def measure(self, worker, point):
        spice = worker.spice
        worker.load(point)
        recorded = {}
        if point.pin == "PAD":
            recorded["driver_off_current"] = driver_off_current(spice, point)
            measure.driver_off(recorded["driver_off_current"])
        sense = deck.sense_source(point.pin).lower() + "#branch"
        dc = rail_currents(spice, sense, point.swing, point.swing / 2)
        spice.run_commands(["delete all", f"save time {sense} q",
                            f"stop after {time_point_limit(point)}", deck.tran_command(point)])
        waves = measure.Waveforms(np.array(spice.vector("time")), np.array(spice.vector(sense)),
                                  np.array(spice.vector("q")))
        spice.destroy_plots()
        line = deck.timeline(point.tr_ns, point.pin)
        measure.reached_stop(waves.time[-1], line.stop)
        figures = measure.measure(waves, line, point.swing, deck.STEP_DV, dc)
        trapezoid = measure.measure(waves, line, point.swing, deck.STEP_DV, dc,
                                    use_integrator=False, checked=False)
        for name in TRAPEZOID_FIGURES:
            figures["trapezoid_" + name] = trapezoid[name]
        figures["points"] = float(len(waves.time))
        return Outcome(True, round_figures(figures), recorded=recorded)


PROCEDURES = {"pin_cap": PinCapacitance()}
