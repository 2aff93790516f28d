import numpy as np
import pytest

from samplecap import deck, measure

SWING = 1.8
CAP = 10e-15


def ideal_waves(tr_ns=0.3, pin="OUT", cap=CAP, tail=None, extra_fall=0.0, points=20000):
    """Current of an ideal capacitor driven by the deck's waveform, with optional faults."""
    line = deck.timeline(tr_ns, pin)
    wave = deck.wave_points(tr_ns, SWING, pin)
    time = np.unique(np.concatenate([np.linspace(0, line.stop, points), [t for t, _ in wave]]))
    voltage = np.interp(time, [t for t, _ in wave], [v for _, v in wave])
    # exact slope inside each segment, and the charge of the capacitor itself
    slopes = np.diff([v for _, v in wave]) / np.maximum(np.diff([t for t, _ in wave]), 1e-30)
    segment = np.clip(np.searchsorted([t for t, _ in wave], time, side="left") - 1, 0, len(slopes) - 1)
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
