import math
from dataclasses import dataclass

import numpy as np

from samplecap.cells import deck, library
from samplecap.engine.ngspice import NgspiceError
from samplecap.engine.thresholds import HD
from samplecap.errors import ProjectError

# limits of a valid run
RAIL_LIMIT = 0.01               # output within 1 percent of the swing from its rail at each window's end
STOP_TOLERANCE = 1e-12          # s, ngspice may end a run this much short of its stop time
TIME_POINT_FACTOR = 4           # ngspice's stop after, in time points of the largest step
FIGURE_DIGITS = 6               # significant digits of a stored figure

ARC_FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_energy", "fall_energy", "c_in_rise", "c_in_fall")
LEAKAGE_FIGURES = ("leakage",)
SUPPLY = "v_vpwr#branch"


class CellMeasurementError(ProjectError):
    """A run that fails a self-check: stored as a failure, never as a value."""


class RunFailed(CellMeasurementError):
    pass


class BadVector(CellMeasurementError):
    pass


class StoppedShort(CellMeasurementError):
    pass


class NoCrossing(CellMeasurementError):
    pass


class NotAtRail(CellMeasurementError):
    pass


@dataclass
class Waves:
    time: np.ndarray            # s
    input: np.ndarray           # V at the related input
    output: np.ndarray          # V
    supply: np.ndarray          # A, V_VPWR's branch current, negative while it delivers
    input_current: np.ndarray   # A into the related input


@dataclass(frozen=True)
class DC:
    """Supply and input currents of the two states of the related input, in A, both positive
    when the source delivers."""
    supply_low: float
    supply_high: float
    input_low: float
    input_high: float


# VECTORS

def checked_vector(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BadVector(f"vector {name} is not numeric") from None
    if array.ndim != 1 or array.size < 4:
        raise BadVector(f"vector {name} is missing or too short")
    if length is not None and array.size != length:
        raise BadVector(f"vector {name} holds {array.size} points against {length} of time")
    if not np.all(np.isfinite(array)):
        raise BadVector(f"vector {name} holds a non-finite value")
    return array


def validate(waves):
    time = checked_vector("time", waves.time)
    if np.any(np.diff(time) <= 0):
        raise BadVector("time is not increasing")
    return Waves(time, *(checked_vector(name, getattr(waves, name), time.size)
                         for name in ("input", "output", "supply", "input_current")))


def reached_stop(time, stop):
    if not time[-1] >= stop - STOP_TOLERANCE:
        raise StoppedShort(f"run stopped at {time[-1]:.6g} s, short of {stop:.6g} s")


def checked_dc(dc):
    for name in ("supply_low", "supply_high", "input_low", "input_high"):
        value = getattr(dc, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BadVector(f"DC current {name} is missing or not finite")


# CROSSINGS

def crossing(time, values, level, rising, start, end, name):
    """First time within [start, end] at which values pass level in the given direction,
    linearly interpolated."""
    inside = np.flatnonzero((time >= start) & (time <= end))
    if inside.size >= 2:
        first, last = inside[0], inside[-1]
        before = values[first:last] - level
        after = values[first + 1:last + 1] - level
        found = np.flatnonzero((before < 0) & (after >= 0)) if rising else \
            np.flatnonzero((before > 0) & (after <= 0))
        if found.size:
            k = first + found[0]
            share = (level - values[k]) / (values[k + 1] - values[k])
            return time[k] + share * (time[k + 1] - time[k])
    edge = "rising" if rising else "falling"
    raise NoCrossing(f"{name} never crosses {level:.4g} V {edge} between {start:.4g} and {end:.4g} s")


def at_rail(time, values, moment, high, vdd, name, limit=RAIL_LIMIT):
    value = float(np.interp(moment, time, values))
    rail = vdd if high else 0.0
    if abs(value - rail) > limit * vdd:
        raise NotAtRail(f"{name} is {value:.6g} V at {moment:.4g} s, more than "
                        f"{100 * limit:g} percent of {vdd:g} V from its rail {rail:g} V")


# INTEGRALS

def integral(time, values, start, end):
    """Trapezoid integral of values from start to end."""
    if start < time[0] or end > time[-1] + STOP_TOLERANCE:
        raise BadVector(f"window {start:.4g} to {end:.4g} s lies outside the run")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    return float(np.interp(end, time, cumulative) - np.interp(start, time, cumulative))


# FIGURES

def measure_arc(waves, line, vdd, load_pf, sense, dc, thresholds=HD):
    """Delay, transition, internal energy and input capacitance of both output edges of one run.

    The first window holds the rising input and the second the falling one. Times are in ns,
    energies in pJ and capacitances in pF."""
    waves = validate(waves)
    checked_dc(dc)
    time = waves.time
    reached_stop(time, line.stop)
    positive = sense == "positive_unate"
    if not positive and sense != "negative_unate":
        raise CellMeasurementError(f"unknown timing sense {sense}")

    # output at its rail before the first edge and at each window's end
    at_rail(time, waves.output, line.rise, not positive, vdd, "output before the first edge")
    figures = {}
    leak = {True: (dc.supply_low, dc.supply_high), False: (dc.supply_high, dc.supply_low)}
    input_dc = {True: dc.input_low, False: dc.input_high}
    for (start, end), input_rising in zip(line.windows, (True, False)):
        output_rising = input_rising == positive
        edge = "rise" if output_rising else "fall"
        at_rail(time, waves.output, end, output_rising, vdd, f"output after its {edge}")

        # delay and transition
        def output_at(share):
            return crossing(time, waves.output, share * vdd, output_rising, start, end, "output")

        t_in = crossing(time, waves.input, thresholds.delay * vdd, input_rising, start, end, "input")
        t_out, t_lower, t_upper = (output_at(share) for share in
                                   (thresholds.delay, thresholds.slew_lower, thresholds.slew_upper))
        figures[f"cell_{edge}"] = (t_out - t_in) * 1e9
        figures[f"{edge}_transition"] = thresholds.slew(abs(t_upper - t_lower)) * 1e9

        # internal energy: the supply's, less leakage split at the input's 50 percent point, less
        # the load's C V^2 where the supply charges it
        before, after = leak[input_rising]
        supplied = -vdd * integral(time, waves.supply, start, end)
        leakage = vdd * (before * (t_in - start) + after * (end - t_in))
        load = load_pf * 1e-12 * vdd ** 2 if output_rising else 0.0
        figures[f"{edge}_energy"] = (supplied - leakage - load) * 1e12

        # input capacitance over the ramp
        charge = integral(time, waves.input_current, start, start + line.ramp) \
            - input_dc[input_rising] * line.ramp
        in_edge = "rise" if input_rising else "fall"
        figures[f"c_in_{in_edge}"] = (charge if input_rising else -charge) / vdd * 1e12

    for name, value in figures.items():
        if not math.isfinite(value):
            raise CellMeasurementError(f"{name} is not finite")
    return figures


def dc_value(name, value):
    """One value of an operating point, given as a number or a vector of one point."""
    try:
        array = np.ravel(np.asarray(value, dtype=float))
    except (TypeError, ValueError):
        raise BadVector(f"{name} is not numeric") from None
    if array.size != 1 or not math.isfinite(array[0]):
        raise BadVector(f"{name} is missing, not one value or not finite")
    return float(array[0])


def measure_leakage(supply, output, vdd, output_high):
    """Leakage power in nW from V_VPWR's DC branch current, with the output checked at its rail."""
    current = -dc_value("supply current", supply)
    level = dc_value("output", output)
    if abs(level - (vdd if output_high else 0.0)) > RAIL_LIMIT * vdd:
        raise NotAtRail(f"output is {level:.6g} V, more than {100 * RAIL_LIMIT:g} percent of "
                        f"{vdd:g} V from its rail")
    return {"leakage": vdd * current * 1e9}


def rounded(figures, digits=FIGURE_DIGITS):
    return {name: float(f"{value:.{digits}g}") for name, value in figures.items()}


# RUNS

def time_point_limit(point, factor=TIME_POINT_FACTOR):
    return math.ceil(factor * deck.timeline(point).stop / deck.tmax(point))


def discard(spice):
    try:
        spice.destroy_plots()
    except NgspiceError:
        pass


def simulate_arc(spice, point):
    """Waves of the arc's transient and the DC currents of both input states, on the loaded arc
    deck of the point (fresh, or taken there by deck.alter_commands)."""
    arc = library.arc(point.cell, point.pin)
    sense = f"v_{deck.node(point.pin)}#branch"
    pin, out = deck.node(point.pin), deck.node(arc.output)
    try:
        # high state from an operating point at the input's DC value
        spice.run_commands([f"save {SUPPLY} {sense}", "op"])
        high = (-float(spice.vector(SUPPLY)[0]), float(spice.vector(sense)[0]))
        spice.destroy_plots()

        # a stop breakpoint stays set in ngspice until deleted, and an altered deck runs again
        spice.run_commands(["delete all", f"save time {pin} {out} {SUPPLY} {sense}",
                            f"stop after {time_point_limit(point)}", deck.tran_command(point)])
        vectors = {name: spice.vector(name) for name in ("time", pin, out, SUPPLY, sense)}
        spice.destroy_plots()
    except NgspiceError as error:
        discard(spice)
        raise RunFailed(f"ngspice: {error}") from error
    waves = Waves(vectors["time"], vectors[pin], vectors[out], vectors[SUPPLY], vectors[sense])
    # the transient's first point is the DC solution with the input low
    dc = DC(-float(waves.supply[0]), high[0], float(waves.input_current[0]), high[1])
    return waves, dc


def run_arc(spice, point):
    """Figures of one arc point on its loaded deck, rounded; raises CellMeasurementError on a
    failed run.

    Each load of the kit's models into one ngspice takes longer than the last (about 4, 11, 20
    and 40 s in a row, in the ngspice program too), so an instance loads one deck and alters it."""
    waves, dc = simulate_arc(spice, point)
    arc = library.arc(point.cell, point.pin)
    return rounded(measure_arc(waves, deck.timeline(point), point.vdd, point.load_pf, arc.sense, dc))


def run_leakage(spice, point):
    """Leakage of one input state in nW on its loaded deck, rounded; raises
    CellMeasurementError on a failed run."""
    cell = library.cell(point.cell)
    out = deck.node(cell.output)
    try:
        spice.run_commands([f"save {SUPPLY} {out}", "op"])
        supply, output = spice.vector(SUPPLY), spice.vector(out)
        spice.destroy_plots()
    except NgspiceError as error:
        discard(spice)
        raise RunFailed(f"ngspice: {error}") from error
    high = library.output_level(cell.name, point.state)
    return rounded(measure_leakage(supply, output, point.vdd, high))
