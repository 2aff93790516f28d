import dataclasses

import numpy as np
import pytest

from samplecap import build, deck, measure, pins, table

SWING = 1.8
CAP = 10e-15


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
    figures = measure.measure(waves, line, SWING, deck.STEP_DV)
    for name in ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
                 "c_static_low", "c_static_high"):
        assert figures[name] == pytest.approx(10.0, rel=2e-3), name
    assert figures["q_whole_rise"] == pytest.approx(18.0, rel=2e-3)


def test_receiver_halves_add_up_to_the_ramp_figure():
    waves, line = ideal_waves(tr_ns=0.01)
    figures = measure.measure(waves, line, SWING, deck.STEP_DV)
    for edge in ("rise", "fall"):
        assert 0.5 * (figures[f"c1_{edge}"] + figures[f"c2_{edge}"]) == pytest.approx(
            figures[f"c_{edge}"], rel=1e-9)


def test_whole_edge_limit_just_inside_and_just_past():
    # extra fall charge as a share of the whole-edge charge of 18 fC
    inside, line = ideal_waves(extra_fall=0.0049 * 18e-15)
    measure.measure(inside, line, SWING, deck.STEP_DV)
    past, line = ideal_waves(extra_fall=0.0051 * 18e-15)
    with pytest.raises(measure.MeasurementError, match="whole-edge"):
        measure.measure(past, line, SWING, deck.STEP_DV)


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
        measure.measure(waves, line, SWING, deck.STEP_DV)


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
        measure.measure(short, line, SWING, deck.STEP_DV)
    holed = measure.Waveforms(waves.time, waves.current.copy(), waves.charge)
    holed.current[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.measure(holed, line, SWING, deck.STEP_DV)
    backwards = measure.Waveforms(waves.time[::-1], waves.current, waves.charge)
    with pytest.raises(measure.MeasurementError):
        measure.measure(backwards, line, SWING, deck.STEP_DV)
    no_charge = measure.Waveforms(waves.time, waves.current, None)
    with pytest.raises(measure.MeasurementError):
        measure.measure(no_charge, line, SWING, deck.STEP_DV)
    cut = measure.Waveforms(waves.time[waves.time < line.fall], waves.current[waves.time < line.fall],
                            waves.charge[waves.time < line.fall])
    with pytest.raises(measure.MeasurementError):
        measure.measure(cut, line, SWING, deck.STEP_DV)


# SPLIT OF THE LOAD

@pytest.mark.parametrize("late_edge, other_edge", [("rise", "fall"), ("fall", "rise")])
def test_late_charge_stays_on_its_own_edge(late_edge, other_edge):
    # 0.9 fC of one edge's 18 fC arrives in the 0.4 ns after its ramp; the other edge draws
    # 0.072 fC more within its ramp, so that no two of the edge figures are alike
    waves, line = ideal_waves(late=(late_edge, 0.9, 0.4e-9), extra=(other_edge, 0.072))
    figures = measure.measure(waves, line, SWING, deck.STEP_DV)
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
    figures = measure.measure(waves, line, SWING, deck.STEP_DV)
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
    measure.measure(early, line, SWING, deck.STEP_DV)
    late, _ = ideal_waves(pulse=(end - 0.9 * tail, length, 0.01 * peak))
    with pytest.raises(measure.MeasurementError, match=f"^{window}: current not settled"):
        measure.measure(late, line, SWING, deck.STEP_DV)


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
    measure.measure(cut(waves, line.stop - 0.5e-12), line, SWING, deck.STEP_DV)
    with pytest.raises(measure.MeasurementError, match="lies outside the run"):
        measure.measure(cut(waves, line.stop - 2e-12), line, SWING, deck.STEP_DV)


def test_negated_waveforms_fail_the_whole_edge_check():
    waves, line = ideal_waves()
    negated = measure.Waveforms(waves.time, -waves.current, -waves.charge)
    with pytest.raises(measure.MeasurementError, match="^whole-edge charges disagree"):
        measure.measure(negated, line, SWING, deck.STEP_DV)


@pytest.mark.parametrize("rail", ["low", "high"])
def test_negative_static_step_fails(rail):
    waves, line = ideal_waves(flip=rail)
    figures = measure.measure(waves, line, SWING, deck.STEP_DV, checked=False)
    assert figures[f"c_static_{rail}"] == pytest.approx(-10.0, rel=1e-9)
    with pytest.raises(measure.MeasurementError, match=f"^c_static_{rail} is not positive"):
        measure.measure(waves, line, SWING, deck.STEP_DV)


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
    figures = measure.measure(enough, line, SWING, deck.STEP_DV)
    assert figures["c_rise"] == pytest.approx(10.0, rel=1e-9)
    for window in settle_windows(line):
        short, _ = ideal_waves(times=sparse_times(line, leave_out=window))
        with pytest.raises(measure.MeasurementError, match="too few samples to judge settling"):
            measure.measure(short, line, SWING, deck.STEP_DV)


def test_non_positive_swing_step_or_ramp_fails():
    waves, line = ideal_waves()
    for swing, dv, ramp in ((0.0, deck.STEP_DV, line.ramp), (-SWING, deck.STEP_DV, line.ramp),
                            (SWING, 0.0, line.ramp), (SWING, -deck.STEP_DV, line.ramp),
                            (SWING, deck.STEP_DV, 0.0), (SWING, deck.STEP_DV, -line.ramp)):
        with pytest.raises(measure.MeasurementError, match="swing, step and ramp must be positive"):
            measure.measure(waves, dataclasses.replace(line, ramp=ramp), swing, dv)


def test_no_charge_fails_and_a_small_charge_does_not():
    empty, line = ideal_waves(cap=0.0)
    with pytest.raises(measure.MeasurementError, match="no charge over the edges"):
        measure.measure(empty, line, SWING, deck.STEP_DV)
    small, _ = ideal_waves(cap=1e-24)
    figures = measure.measure(small, line, SWING, deck.STEP_DV)
    assert figures["c_rise"] == pytest.approx(1e-9, rel=1e-6)


# COMMITTED TABLE

def after_ramp_figures(pin):
    """after_rise and after_fall of the pin's written state at 0.01 and 0.1 ns, from the extracted
    rows of the table."""
    _, rows = table.read_table(build.table_path("tt_025C_1v80"))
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
