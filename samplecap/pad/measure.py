import math
from dataclasses import dataclass

import numpy as np

# limits of a valid run
WHOLE_EDGE_LIMIT = 0.005        # whole-edge rise and fall charges agree within 0.5 percent
SETTLE_FRACTION = 0.001         # current within 0.1 percent of its peak ...
SETTLE_TIME = 1e-9              # ... for the last 1 ns of each settle interval
STEP_SETTLE_TIME = 100e-12      # ... and for the last 100 ps of each 20 mV step's hold
DRIVER_OFF_LIMIT = 1e-6         # PAD's DC current at VDDIO/2
DC_AVERAGE = 50e-12             # current is read over this much time before a moment
RESIDUAL_LIMIT = 0.001          # current left at the end of an edge's settle interval, less the
                                # rail's DC current, within 0.1 percent of the mean ramp current
STOP_TOLERANCE = 1e-12          # ngspice may end a run this much short of its stop time

FIGURES = ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
           "c_static_low", "c_static_high", "c_whole_rise", "c_whole_fall",
           "miller_total_rise", "miller_total_fall", "miller_ramp_rise", "miller_ramp_fall",
           "after_rise", "after_fall", "q_whole_rise", "q_whole_fall", "i_dc_low", "i_dc_high")
SPLIT_FIGURES = ("miller_total_rise", "miller_total_fall", "miller_ramp_rise", "miller_ramp_fall",
                 "after_rise", "after_fall")
POSITIVE_FIGURES = ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
                    "c_static_low", "c_static_high")


class MeasurementError(ValueError):
    """A run that fails a self-check: stored as a failure, never as a value."""


@dataclass
class Waveforms:
    time: np.ndarray      # s
    current: np.ndarray   # A into the pin
    charge: np.ndarray    # fC into the pin, from the in-simulation integrator (or None)


def validate(waves):
    time = np.asarray(waves.time, dtype=float)
    current = np.asarray(waves.current, dtype=float)
    if time.ndim != 1 or time.size < 4 or current.shape != time.shape:
        raise MeasurementError("waveforms missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("waveforms hold a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    if waves.charge is not None:
        charge = np.asarray(waves.charge, dtype=float)
        if charge.shape != time.shape or not np.all(np.isfinite(charge)):
            raise MeasurementError("charge vector missing, of unequal length or non-finite")


def reached_stop(last_time, stop):
    """A run that ngspice ended short of its stop time is a failed run."""
    if not last_time >= stop - STOP_TOLERANCE:
        raise MeasurementError(f"run stopped at {last_time:.6g} s, short of {stop:.6g} s")


def cumulative_charge(time, current):
    """Trapezoid integral of the current, in fC."""
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps))) * 1e15


class Integral:
    def __init__(self, waves, use_integrator=True):
        validate(waves)
        self.time = np.asarray(waves.time, dtype=float)
        self.current = np.asarray(waves.current, dtype=float)
        if use_integrator:
            if waves.charge is None:
                raise MeasurementError("no in-simulation charge vector")
            self.charge = np.asarray(waves.charge, dtype=float)
        else:
            self.charge = cumulative_charge(self.time, self.current)

    def covers(self, start, end):
        return self.time[0] <= start and end <= self.time[-1] + STOP_TOLERANCE

    def q(self, moment):
        return float(np.interp(moment, self.time, self.charge))

    def dc_before(self, moment, span=DC_AVERAGE):
        """Mean current over span before a moment, in A."""
        start = moment - span
        if not self.covers(start, moment):
            raise MeasurementError(f"no samples before {moment:.4g} s")
        return (self.q(moment) - self.q(start)) * 1e-15 / span

    def charge_between(self, start, end, leakage):
        """Charge in fC from start to end, less the leakage current's charge over the window."""
        if not self.covers(start, end):
            raise MeasurementError(f"window {start:.4g} to {end:.4g} s lies outside the run")
        return self.q(end) - self.q(start) - leakage(start, end) * 1e15

    def settled(self, start, end, tail_time):
        """The current stays within SETTLE_FRACTION of the window's peak over its last tail_time.

        The window's last sample is left out, because the next edge of the waveform starts there."""
        inside = (self.time >= start) & (self.time < end)
        tail = (self.time >= end - tail_time) & (self.time < end)
        if np.count_nonzero(tail) < 2:
            raise MeasurementError(f"too few samples to judge settling before {end:.4g} s")
        peak = float(np.max(np.abs(self.current[inside])))
        final = float(self.current[tail][-1])
        spread = float(np.max(np.abs(self.current[tail] - final)))
        return spread <= SETTLE_FRACTION * peak, spread, peak


def rail_currents(dc):
    """The pin's DC currents at the low and the high rail, in A."""
    try:
        low, high = (float(value) for value in dc)
    except (TypeError, ValueError):
        raise MeasurementError("DC currents at the rails missing") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise MeasurementError("DC current at a rail is not finite")
    return low, high


def measure(waves, line, swing, dv, dc, use_integrator=True, checked=True):
    """Figures of one run in fF and fC; raises MeasurementError when a self-check fails.

    dc holds the pin's DC currents at the low and the high rail, from operating points.
    checked=False gives the same figures with the self-checks left out, for the step table's
    comparison of integration methods only."""
    if not (swing > 0 and dv > 0 and line.ramp > 0):
        raise MeasurementError("swing, step and ramp must be positive")
    i_low, i_high = rail_currents(dc)
    run = Integral(waves, use_integrator)

    # leakage: the DC current at the window's rail, times the window's length
    def flat(current):
        return lambda start, end: current * (end - start)

    # static capacitance from the 20 mV steps, up and back
    q_low_up = run.charge_between(line.low_step, line.low_back, flat(i_low))
    q_low_down = run.charge_between(line.low_back, line.rise, flat(i_low))
    q_high_down = run.charge_between(line.high_step, line.high_back, flat(i_high))
    q_high_up = run.charge_between(line.high_back, line.fall, flat(i_high))
    c_static_low = 0.5 * (q_low_up - q_low_down) / dv
    c_static_high = 0.5 * (q_high_up - q_high_down) / dv

    # ramp figures
    half = line.rise + 0.5 * line.ramp
    end = line.rise + line.ramp
    q_rise = run.charge_between(line.rise, end, flat(i_low))
    q1_rise = run.charge_between(line.rise, half, flat(i_low))
    q2_rise = run.charge_between(half, end, flat(i_low))
    half_fall = line.fall + 0.5 * line.ramp
    end_fall = line.fall + line.ramp
    q_fall = run.charge_between(line.fall, end_fall, flat(i_high))
    q1_fall = run.charge_between(line.fall, half_fall, flat(i_high))
    q2_fall = run.charge_between(half_fall, end_fall, flat(i_high))

    # whole edge: ramp plus settle interval
    q_whole_rise = run.charge_between(line.rise, line.high_step, flat(i_low))
    q_whole_fall = run.charge_between(line.fall, line.stop, flat(i_high))

    # self-checks
    for name, start, stop, tail in (
            ("rise", line.rise, line.high_step, SETTLE_TIME),
            ("fall", line.fall, line.stop, SETTLE_TIME),
            ("low-rail step", line.low_step, line.low_back, STEP_SETTLE_TIME),
            ("low-rail return", line.low_back, line.rise, STEP_SETTLE_TIME),
            ("high-rail step", line.high_step, line.high_back, STEP_SETTLE_TIME),
            ("high-rail return", line.high_back, line.fall, STEP_SETTLE_TIME)):
        ok, spread, peak = run.settled(start, stop, tail)
        if checked and not ok:
            raise MeasurementError(f"{name}: current not settled, moved {spread:.3g} A in the last "
                                   f"{tail * 1e12:g} ps against a peak of {peak:.3g} A")
    mean_whole = 0.5 * (abs(q_whole_rise) + abs(q_whole_fall))
    if not mean_whole > 0:
        raise MeasurementError("no charge over the edges")

    # An edge's current must be back at its rail's DC current when its settle interval ends, the
    # unmeasured pair too, because whatever is left flows on into the next windows.
    mean_ramp = 0.5 * (abs(q_rise) + abs(q_fall)) * 1e-15 / line.ramp
    allowed = RESIDUAL_LIMIT * mean_ramp
    for name, end, rail in (("first rise", line.pre_fall, i_high), ("first fall", line.low_step, i_low),
                            ("rise", line.high_step, i_high), ("fall", line.stop, i_low)):
        left = run.dc_before(end, SETTLE_TIME) - rail
        if checked and abs(left) > allowed:
            raise MeasurementError(f"{name}: current not settled, {left:.3g} A from the rail's DC "
                                   f"current at the end of its settle interval (limit {allowed:.3g} A)")
    disagreement = abs(q_whole_rise + q_whole_fall) / mean_whole
    if checked and (q_whole_rise <= 0 or q_whole_fall >= 0 or disagreement > WHOLE_EDGE_LIMIT):
        raise MeasurementError(f"whole-edge charges disagree: rise {q_whole_rise:.6g} fC, "
                               f"fall {q_whole_fall:.6g} fC ({100 * disagreement:.3g} percent)")

    figures = {
        "c_rise": q_rise / swing,
        "c_fall": -q_fall / swing,
        "c1_rise": q1_rise / (swing / 2),
        "c2_rise": q2_rise / (swing / 2),
        "c1_fall": -q1_fall / (swing / 2),
        "c2_fall": -q2_fall / (swing / 2),
        "c_static_low": c_static_low,
        "c_static_high": c_static_high,
        "c_whole_rise": q_whole_rise / swing,
        "c_whole_fall": -q_whole_fall / swing,
        "q_whole_rise": q_whole_rise,
        "q_whole_fall": q_whole_fall,
        "i_dc_low": i_low,
        "i_dc_high": i_high,
    }

    figures.update(split(figures))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    for name in POSITIVE_FIGURES:
        if checked and figures[name] <= 0:
            raise MeasurementError(f"{name} is not positive: {figures[name]:.4g} fF")
    return figures


def split(figures):
    """The Miller parts over the whole edge and within the ramp, and the charge after the ramp,
    from the static, whole-edge and ramp figures."""
    static = 0.5 * (figures["c_static_low"] + figures["c_static_high"])
    parts = {}
    for edge in ("rise", "fall"):
        parts[f"miller_total_{edge}"] = figures[f"c_whole_{edge}"] - static
        parts[f"miller_ramp_{edge}"] = figures[f"c_{edge}"] - static
        parts[f"after_{edge}"] = figures[f"c_whole_{edge}"] - figures[f"c_{edge}"]
    return parts


def driver_off(current, limit=DRIVER_OFF_LIMIT):
    """PAD's DC current at VDDIO/2 must stay below the limit before any figure is taken."""
    if current is None or not math.isfinite(current):
        raise MeasurementError("driver-off current missing")
    if abs(current) >= limit:
        raise MeasurementError(f"driver on: PAD draws {current:.4g} A at VDDIO/2 "
                               f"(limit {limit:.3g} A)")
    return abs(current)
