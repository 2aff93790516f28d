import dataclasses

import numpy as np
import pytest

from samplecap import build
from samplecap.models import stored
from samplecap.pad import deck
from samplecap.pad import measure
from samplecap.pad import pins
from samplecap.pad import table

SWING = 1.8
CAP = 10e-15
DC = (0.0, 0.0)          # an ideal capacitor draws no DC current at either rail


def block(time, start, length, charge_fC):
    """Current and charge of a constant current that delivers charge_fC from start over length."""
    current = np.where((time >= start) & (time < start + length), charge_fC * 1e-15 / length, 0.0)
    charge = np.clip((time - start) / length, 0.0, 1.0) * charge_fC
    return current, charge


def edge_start(line, edge):
    return line.rise if edge == "rise" else line.fall


def ideal_waves(tr_ns=0.3, pin="OUT", cap=CAP, tail=None, extra_fall=0.0, points=20000, pulse=None,
                late=None, extra=None, flip=None, times=None, knots=()):
    """Current of an ideal capacitor driven by the deck's waveform, with optional faults.

    pulse: (start, length, amplitude in A); late: (edge, fC moved from the ramp to after it,
    length of the late block); extra: (edge, fC added within the ramp); flip: "low" or "high",
    the rail whose 20 mV step draws the opposite charge; times: the samples, in place of the grid."""
    line = deck.timeline(tr_ns, pin)
    wave = deck.wave_points(tr_ns, SWING, pin)
    corners = [t for t, _ in wave]
    added = list(knots)
    if pulse is not None:
        added += [pulse[0], pulse[0] + pulse[1]]
    if late is not None:
        end = edge_start(line, late[0]) + line.ramp
        added += [end + late[2]]
    if times is None:
        time = np.unique(np.concatenate([np.linspace(0, line.stop, points), corners, added]))
    else:
        time = np.unique(np.asarray(times, dtype=float))
    voltage = np.interp(time, corners, [v for _, v in wave])
    # exact slope inside each segment, and the charge of the capacitor itself
    slopes = np.diff([v for _, v in wave]) / np.maximum(np.diff(corners), 1e-30)
    segment = np.clip(np.searchsorted(corners, time, side="left") - 1, 0, len(slopes) - 1)
    current = cap * slopes[segment]
    charge = cap * voltage * 1e15
    if tail is not None:
        start, amplitude = tail
        current = current + np.where(time >= start, amplitude, 0.0)
        charge = charge + np.clip(time - start, 0, None) * amplitude * 1e15
    if extra_fall:
        inside = (time >= line.fall) & (time <= line.fall + line.ramp)
        current = current - np.where(inside, extra_fall / line.ramp, 0.0)
        charge = charge - np.clip(time - line.fall, 0, line.ramp) * extra_fall / line.ramp * 1e15

    # blocks of current on top of the capacitor's own
    blocks = []
    if pulse is not None:
        start, length, amplitude = pulse
        blocks.append((start, length, amplitude * length * 1e15))
    if late is not None:
        edge, moved, length = late
        sign = 1.0 if edge == "rise" else -1.0
        blocks.append((edge_start(line, edge), line.ramp, -sign * moved))
        blocks.append((edge_start(line, edge) + line.ramp, length, sign * moved))
    if extra is not None:
        edge, added_charge = extra
        sign = 1.0 if edge == "rise" else -1.0
        blocks.append((edge_start(line, edge), line.ramp, sign * added_charge))
    for start, length, amount in blocks:
        more_current, more_charge = block(time, start, length, amount)
        current = current + more_current
        charge = charge + more_charge

    # one rail's 20 mV step drawing charge the wrong way, about the rail's own voltage
    if flip is not None:
        start, end, rail = {"low": (line.low_step, line.rise, 0.0),
                            "high": (line.high_step, line.fall, SWING)}[flip]
        inside = (time >= start) & (time < end)
        current = np.where(inside, -current, current)
        charge = np.where(inside, cap * (2 * rail - voltage) * 1e15, charge)
    return measure.Waveforms(time, current, charge), line


def test_ideal_capacitor_gives_its_value_everywhere():
    waves, line = ideal_waves()
    figures = measure.measure(waves, line, SWING, deck.STEP_DV, DC)
    for name in ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
                 "c_static_low", "c_static_high"):
        assert figures[name] == pytest.approx(10.0, rel=2e-3), name
    assert figures["q_whole_rise"] == pytest.approx(18.0, rel=2e-3)


def test_receiver_halves_add_up_to_the_ramp_figure():
    waves, line = ideal_waves(tr_ns=0.01)
    figures = measure.measure(waves, line, SWING, deck.STEP_DV, DC)
    for edge in ("rise", "fall"):
        assert 0.5 * (figures[f"c1_{edge}"] + figures[f"c2_{edge}"]) == pytest.approx(
            figures[f"c_{edge}"], rel=1e-9)


def test_whole_edge_limit_just_inside_and_just_past():
    # extra fall charge as a share of the whole-edge charge of 18 fC
    inside, line = ideal_waves(extra_fall=0.0049 * 18e-15)
    measure.measure(inside, line, SWING, deck.STEP_DV, DC)
    past, line = ideal_waves(extra_fall=0.0051 * 18e-15)
    with pytest.raises(measure.MeasurementError, match="whole-edge"):
        measure.measure(past, line, SWING, deck.STEP_DV, DC)


def test_settle_limit_just_inside_and_just_past():
    line = deck.timeline(0.3, "OUT")
    peak = CAP * SWING / line.ramp
    # a step in the current 0.5 ns before the end of the rise's settle interval
    start = line.high_step - 0.5e-9
    inside, _ = ideal_waves(tail=(start, 0.00099 * peak))
    ok, _, _ = measure.Integral(inside).settled(line.rise, line.high_step, measure.SETTLE_TIME)
    assert ok
    past, _ = ideal_waves(tail=(start, 0.00101 * peak))
    ok, spread, found = measure.Integral(past).settled(line.rise, line.high_step, measure.SETTLE_TIME)
    assert not ok and spread > measure.SETTLE_FRACTION * found


def test_unsettled_run_fails():
    line = deck.timeline(0.3, "OUT")
    peak = CAP * SWING / line.ramp
    waves, _ = ideal_waves(tail=(line.high_step - 0.5e-9, 0.01 * peak))
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.measure(waves, line, SWING, deck.STEP_DV, DC)


def test_driver_off_limit():
    assert measure.driver_off(0.99e-6) == pytest.approx(0.99e-6)
    assert measure.driver_off(-0.99e-6) == pytest.approx(0.99e-6)
    with pytest.raises(measure.MeasurementError, match="driver on"):
        measure.driver_off(1.01e-6)
    with pytest.raises(measure.MeasurementError, match="driver on"):
        measure.driver_off(-1.01e-6)
    with pytest.raises(measure.MeasurementError):
        measure.driver_off(None)
    with pytest.raises(measure.MeasurementError):
        measure.driver_off(float("nan"))


def test_garbled_waveforms_fail():
    waves, line = ideal_waves()
    short = measure.Waveforms(waves.time[:-5], waves.current, waves.charge)
    with pytest.raises(measure.MeasurementError):
        measure.measure(short, line, SWING, deck.STEP_DV, DC)
    holed = measure.Waveforms(waves.time, waves.current.copy(), waves.charge)
    holed.current[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.measure(holed, line, SWING, deck.STEP_DV, DC)
    backwards = measure.Waveforms(waves.time[::-1], waves.current, waves.charge)
    with pytest.raises(measure.MeasurementError):
        measure.measure(backwards, line, SWING, deck.STEP_DV, DC)
    no_charge = measure.Waveforms(waves.time, waves.current, None)
    with pytest.raises(measure.MeasurementError):
        measure.measure(no_charge, line, SWING, deck.STEP_DV, DC)
    cut = measure.Waveforms(waves.time[waves.time < line.fall], waves.current[waves.time < line.fall],
                            waves.charge[waves.time < line.fall])
    with pytest.raises(measure.MeasurementError):
        measure.measure(cut, line, SWING, deck.STEP_DV, DC)


# SPLIT OF THE LOAD

@pytest.mark.parametrize("late_edge, other_edge", [("rise", "fall"), ("fall", "rise")])
def test_late_charge_stays_on_its_own_edge(late_edge, other_edge):
    # 0.9 fC of one edge's 18 fC arrives in the 0.4 ns after its ramp; the other edge draws
    # 0.072 fC more within its ramp, so that no two of the edge figures are alike
    waves, line = ideal_waves(late=(late_edge, 0.9, 0.4e-9), extra=(other_edge, 0.072))
    figures = measure.measure(waves, line, SWING, deck.STEP_DV, DC)
    expected = {
        f"c_{late_edge}": 9.5, f"c_whole_{late_edge}": 10.0, f"after_{late_edge}": 0.5,
        f"miller_ramp_{late_edge}": -0.5, f"miller_total_{late_edge}": 0.0,
        f"c_{other_edge}": 10.04, f"c_whole_{other_edge}": 10.04, f"after_{other_edge}": 0.0,
        f"miller_ramp_{other_edge}": 0.04, f"miller_total_{other_edge}": 0.04,
        "c_static_low": 10.0, "c_static_high": 10.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_static_steps_of_the_ideal_capacitor():
    waves, line = ideal_waves()
    figures = measure.measure(waves, line, SWING, deck.STEP_DV, DC)
    assert figures["c_static_low"] == pytest.approx(10.0, rel=1e-9)
    assert figures["c_static_high"] == pytest.approx(10.0, rel=1e-9)


# LIMITS OF A VALID RUN

EDGE_TAIL = 1e-9         # the settle time of a rise or fall, 1 ns
STEP_TAIL = 100e-12      # the settle time of a 20 mV step's hold, 100 ps


def settle_windows(line):
    return {"rise": (line.rise, line.high_step, EDGE_TAIL),
            "fall": (line.fall, line.stop, EDGE_TAIL),
            "low-rail step": (line.low_step, line.low_back, STEP_TAIL),
            "low-rail return": (line.low_back, line.rise, STEP_TAIL),
            "high-rail step": (line.high_step, line.high_back, STEP_TAIL),
            "high-rail return": (line.high_back, line.fall, STEP_TAIL)}


@pytest.mark.parametrize("window", ["rise", "fall", "low-rail step", "low-rail return",
                                    "high-rail step", "high-rail return"])
def test_settle_time_just_inside_and_just_past(window):
    # a pulse of 1 percent of the window's peak, 0.9 or 1.1 settle times before its end
    line = deck.timeline(0.3, "OUT")
    _, end, tail = settle_windows(line)[window]
    edge = window in ("rise", "fall")
    peak = CAP * (SWING / line.ramp if edge else deck.STEP_DV / deck.T_EDGE)
    length = 20e-12 if edge else 5e-12
    early, _ = ideal_waves(pulse=(end - 1.1 * tail, length, 0.01 * peak))
    measure.measure(early, line, SWING, deck.STEP_DV, DC)
    late, _ = ideal_waves(pulse=(end - 0.9 * tail, length, 0.01 * peak))
    with pytest.raises(measure.MeasurementError, match=f"^{window}: current not settled"):
        measure.measure(late, line, SWING, deck.STEP_DV, DC)


def cut(waves, end):
    """The run as if ngspice had stopped at end."""
    keep = waves.time < end
    return measure.Waveforms(np.append(waves.time[keep], end),
                             np.append(waves.current[keep], np.interp(end, waves.time, waves.current)),
                             np.append(waves.charge[keep], np.interp(end, waves.time, waves.charge)))


def test_stop_tolerance_just_inside_and_just_past():
    line = deck.timeline(0.3, "OUT")
    measure.reached_stop(line.stop - 0.5e-12, line.stop)
    with pytest.raises(measure.MeasurementError, match="short of"):
        measure.reached_stop(line.stop - 2e-12, line.stop)

    waves, _ = ideal_waves(knots=(line.stop - 0.5e-12, line.stop - 2e-12))
    measure.measure(cut(waves, line.stop - 0.5e-12), line, SWING, deck.STEP_DV, DC)
    with pytest.raises(measure.MeasurementError, match="lies outside the run"):
        measure.measure(cut(waves, line.stop - 2e-12), line, SWING, deck.STEP_DV, DC)


def test_negated_waveforms_fail_the_whole_edge_check():
    waves, line = ideal_waves()
    negated = measure.Waveforms(waves.time, -waves.current, -waves.charge)
    with pytest.raises(measure.MeasurementError, match="^whole-edge charges disagree"):
        measure.measure(negated, line, SWING, deck.STEP_DV, DC)


@pytest.mark.parametrize("rail", ["low", "high"])
def test_negative_static_step_fails(rail):
    waves, line = ideal_waves(flip=rail)
    figures = measure.measure(waves, line, SWING, deck.STEP_DV, DC, checked=False)
    assert figures[f"c_static_{rail}"] == pytest.approx(-10.0, rel=1e-9)
    with pytest.raises(measure.MeasurementError, match=f"^c_static_{rail} is not positive"):
        measure.measure(waves, line, SWING, deck.STEP_DV, DC)


def sparse_times(line, leave_out=None):
    """The waveform's corners and two samples in each settle tail, one fewer in one window."""
    times = [t for t, _ in deck.wave_points(0.3, SWING, "OUT")]
    for name, (_, end, tail) in settle_windows(line).items():
        times.append(end - 0.5 * tail)
        if name != leave_out:
            times.append(end - 0.25 * tail)
    return times


def test_too_few_samples_just_inside_and_just_past():
    line = deck.timeline(0.3, "OUT")
    enough, _ = ideal_waves(times=sparse_times(line))
    figures = measure.measure(enough, line, SWING, deck.STEP_DV, DC)
    assert figures["c_rise"] == pytest.approx(10.0, rel=1e-9)
    for window in settle_windows(line):
        short, _ = ideal_waves(times=sparse_times(line, leave_out=window))
        with pytest.raises(measure.MeasurementError, match="too few samples to judge settling"):
            measure.measure(short, line, SWING, deck.STEP_DV, DC)


def test_non_positive_swing_step_or_ramp_fails():
    waves, line = ideal_waves()
    for swing, dv, ramp in ((0.0, deck.STEP_DV, line.ramp), (-SWING, deck.STEP_DV, line.ramp),
                            (SWING, 0.0, line.ramp), (SWING, -deck.STEP_DV, line.ramp),
                            (SWING, deck.STEP_DV, 0.0), (SWING, deck.STEP_DV, -line.ramp)):
        with pytest.raises(measure.MeasurementError, match="swing, step and ramp must be positive"):
            measure.measure(waves, dataclasses.replace(line, ramp=ramp), swing, dv, DC)


def test_no_charge_fails_and_a_small_charge_does_not():
    empty, line = ideal_waves(cap=0.0)
    with pytest.raises(measure.MeasurementError, match="no charge over the edges"):
        measure.measure(empty, line, SWING, deck.STEP_DV, DC)
    small, _ = ideal_waves(cap=1e-24)
    figures = measure.measure(small, line, SWING, deck.STEP_DV, DC)
    assert figures["c_rise"] == pytest.approx(1e-9, rel=1e-6)


# CURRENT LEFT AFTER AN EDGE, AND LEAKAGE

EDGES = ("first rise", "first fall", "rise", "fall")
SLOW_TR = 1.5            # ns; the longest ramp has the lowest mean ramp current
TAU = deck.settle_time("OUT") / 1.25     # a tail that keeps 29 percent of its current to the end


def edge_ends(line):
    return dict(zip(EDGES, (line.pre_fall, line.low_step, line.high_step, line.stop)))


def with_tails(waves, line, tails, tau):
    """The waves with a charge that an edge goes on drawing after its ramp, decaying with tau;
    tails maps an edge's name to its charge in fC."""
    starts = dict(zip(EDGES, (line.pre_rise, line.pre_fall, line.rise, line.fall)))
    current, charge = waves.current.copy(), waves.charge.copy()
    for edge, amount in tails.items():
        after = waves.time - (starts[edge] + line.ramp)
        decay = np.exp(-np.clip(after, 0, None) / tau)
        current += np.where(after >= 0, amount * 1e-15 / tau * decay, 0.0)
        charge += amount * (1 - decay)
    return measure.Waveforms(waves.time, current, charge)


def residual_limit(line):
    return measure.RESIDUAL_LIMIT * CAP * SWING / line.ramp


@pytest.mark.parametrize("edge", EDGES)
def test_slow_tail_of_one_edge_fails_the_settle_check(edge):
    # 10 percent of the edge's charge comes after its ramp, and 3 percent is still to come when
    # the settle interval ends; the current then moves too little within the last 1 ns for the
    # window's own settle check
    waves, line = ideal_waves(tr_ns=SLOW_TR)
    sign = 1.0 if edge.endswith("rise") else -1.0
    tailed = with_tails(waves, line, {edge: sign * 0.1 * CAP * SWING * 1e15}, TAU)
    end = edge_ends(line)[edge]
    start = {"first rise": line.pre_rise, "first fall": line.pre_fall, "rise": line.rise,
             "fall": line.fall}[edge]
    assert measure.Integral(tailed).settled(start, end, measure.SETTLE_TIME)[0]
    with pytest.raises(measure.MeasurementError,
                       match=f"^{edge}: current not settled, .* from the rail's DC current"):
        measure.measure(tailed, line, SWING, deck.STEP_DV, DC)


@pytest.mark.parametrize("rise, fall, first", [(0.1, 0.1, "first rise"), (0.1, 0.04, "first rise"),
                                               (0.04, 0.1, "first fall")])
def test_slow_tails_of_every_edge_fail(rise, fall, first):
    # equal tails leave the whole-edge charges equal, so only the settle check can see them
    waves, line = ideal_waves(tr_ns=SLOW_TR)
    tails = {"first rise": rise, "first fall": -fall, "rise": rise, "fall": -fall}
    tailed = with_tails(waves, line, {edge: amount * CAP * SWING * 1e15
                                      for edge, amount in tails.items()}, TAU)
    with pytest.raises(measure.MeasurementError, match=f"^{first}: current not settled"):
        measure.measure(tailed, line, SWING, deck.STEP_DV, DC)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_residual_limit_just_inside_and_just_past(edge, sign):
    # a current over the last 1.2 ns of one edge's settle interval, as a share of the limit
    line = deck.timeline(SLOW_TR, "OUT")
    end = edge_ends(line)[edge]
    length = 1.2 * measure.SETTLE_TIME
    limit = residual_limit(line)
    inside, _ = ideal_waves(tr_ns=SLOW_TR, pulse=(end - length, length, sign * 0.99 * limit))
    measure.measure(inside, line, SWING, deck.STEP_DV, DC)
    past, _ = ideal_waves(tr_ns=SLOW_TR, pulse=(end - length, length, sign * 1.01 * limit))
    with pytest.raises(measure.MeasurementError, match=f"^{edge}: current not settled"):
        measure.measure(past, line, SWING, deck.STEP_DV, DC)


def test_leakage_is_the_given_dc_current():
    line = deck.timeline(0.3, "OUT")
    leak = 100 * residual_limit(line)
    waves, _ = ideal_waves(tail=(0.0, leak))
    figures = measure.measure(waves, line, SWING, deck.STEP_DV, (leak, leak))
    for name in ("c_rise", "c_fall", "c1_rise", "c2_fall", "c_static_low", "c_static_high",
                 "c_whole_rise", "c_whole_fall"):
        assert figures[name] == pytest.approx(10.0, rel=1e-6), name
    assert (figures["i_dc_low"], figures["i_dc_high"]) == (leak, leak)
    with pytest.raises(measure.MeasurementError, match="^first rise: current not settled"):
        measure.measure(waves, line, SWING, deck.STEP_DV, DC)


@pytest.mark.parametrize("low, high, fails", [(-10e-9, 20e-9, None), (20e-9, -10e-9, "first rise")])
def test_rail_currents_are_taken_at_their_own_rails(low, high, fails):
    # the capacitor leaks -10 nA at the low rail and 20 nA at the high rail, linear in between
    waves, line = ideal_waves(tr_ns=SLOW_TR)
    corners = deck.wave_points(SLOW_TR, SWING, "OUT")
    voltage = np.interp(waves.time, [t for t, _ in corners], [v for _, v in corners])
    leak = -10e-9 + 30e-9 * voltage / SWING
    leaky = measure.Waveforms(waves.time, waves.current + leak,
                              waves.charge + measure.cumulative_charge(waves.time, leak))
    if fails is None:
        measure.measure(leaky, line, SWING, deck.STEP_DV, (low, high))
    else:
        with pytest.raises(measure.MeasurementError, match=f"^{fails}: current not settled"):
            measure.measure(leaky, line, SWING, deck.STEP_DV, (low, high))


def test_current_just_before_a_window_is_not_taken_for_leakage():
    # 0.0004 fC in the 50 ps before the rise, as a 20 mV step's tail would leave; taken for a DC
    # current over the whole edge it would move C_whole by about 0.5 percent
    line = deck.timeline(0.3, "OUT")
    waves, _ = ideal_waves(pulse=(line.rise - measure.DC_AVERAGE, measure.DC_AVERAGE,
                                  0.0004e-15 / measure.DC_AVERAGE))
    figures = measure.measure(waves, line, SWING, deck.STEP_DV, DC)
    for name in ("c_rise", "c_whole_rise", "c_whole_fall"):
        assert figures[name] == pytest.approx(10.0, rel=1e-6), name


@pytest.mark.parametrize("dc", [None, (0.0,), (0.0, 0.0, 0.0), ("low", 0.0), (0.0, float("nan")),
                                (float("inf"), 0.0)])
def test_missing_or_garbled_rail_currents_fail(dc):
    waves, line = ideal_waves()
    with pytest.raises(measure.MeasurementError, match="DC current"):
        measure.measure(waves, line, SWING, deck.STEP_DV, dc)


# COMMITTED TABLE

def after_ramp_figures(pin):
    """after_rise and after_fall of the pin's written state at 0.01 and 0.1 ns, from the extracted
    rows of the table."""
    _, rows = table.read_table(stored.table_path("tt_025C_1v80"))
    found = {}
    for row in table.view_rows(rows):
        if (row["pin"], row["state"], row["role"]) == (pin, pins.state_for(pin), "index") \
                and row["tr_ns"] in (0.01, 0.1):
            assert row["tr_ns"] not in found, (pin, row["tr_ns"])
            assert row["status"] == "ok", (pin, row["tr_ns"], row["message"])
            found[row["tr_ns"]] = {edge: row[f"after_{edge}"] for edge in ("rise", "fall")}
    assert sorted(found) == [0.01, 0.1], pin
    return found


def test_charge_after_the_ramp_shrinks_with_a_ten_times_longer_ramp():
    after = after_ramp_figures("OUT")
    for edge in ("rise", "fall"):
        assert after[0.1][edge] < after[0.01][edge], (edge, after)
