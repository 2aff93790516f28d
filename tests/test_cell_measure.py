import numpy as np
import pytest

from samplecap.cells import deck
from samplecap.cells import measure

VDD = 1.8
LOAD_PF = 0.5
LINE = deck.Timeline(rise=1e-9, fall=11e-9, ramp=1e-9, stop=21e-9)
DC = measure.DC(supply_low=1e-6, supply_high=2e-6, input_low=1e-9, input_high=3e-9)
TIME = np.arange(21001) * 1e-12                     # 1 ps grid, so every edge lies on a sample


def ramp(start, length, low, high):
    return np.interp(TIME, [start, start + length], [low, high])


def pulse(start, length, value):
    return np.where((TIME >= start) & (TIME < start + length), value, 0.0)


def synthetic(positive=False, first=(1.7e-9, 0.5e-9), second=(11.4e-9, 1.0e-9), end_error=(0.0, 0.0)):
    """Input ramps at 1 and 11 ns; the output's edges start and last as given, 0 to 100 percent.
    The supply gives 0.2 mA over the first output edge and 1 mA over the second, above a leakage
    that steps at the input's 50 percent point; the input draws 2 fF rising and 2.5 fF falling."""
    input_wave = ramp(1e-9, 1e-9, 0.0, VDD) - ramp(11e-9, 1e-9, 0.0, VDD)
    high_first = not positive
    output = np.full_like(TIME, VDD if high_first else 0.0)
    sign = -1.0 if high_first else 1.0
    output += sign * ramp(first[0], first[1], 0.0, VDD) - sign * ramp(second[0], second[1], 0.0, VDD)
    output += end_error[0] * VDD * (TIME >= first[0] + first[1]) * (TIME <= 11e-9)
    output += end_error[1] * VDD * (TIME >= second[0] + second[1])

    high_state = (TIME >= 1.5e-9) & (TIME < 11.5e-9)
    leakage = np.where(high_state, DC.supply_high, DC.supply_low)
    supply = -(leakage + pulse(first[0], first[1], 0.2e-3) + pulse(second[0], second[1], 1e-3))

    slope = VDD / LINE.ramp
    input_high = (TIME >= 2e-9) & (TIME < 12e-9)
    input_current = np.where(input_high, DC.input_high, DC.input_low) \
        + pulse(1e-9, 1e-9, 2e-15 * slope) - pulse(11e-9, 1e-9, 2.5e-15 * slope)
    return measure.Waves(TIME.copy(), input_wave, output, supply, input_current)


def run(waves, sense="negative_unate"):
    return measure.measure_arc(waves, LINE, VDD, LOAD_PF, sense, DC)


# FIGURES

def test_figures_against_hand_values():
    figures = run(synthetic())
    # output falls from 1.7 ns over 0.5 ns and rises from 11.4 ns over 1 ns, input's 50 percent
    # points at 1.5 and 11.5 ns
    assert figures["cell_fall"] == pytest.approx(0.45, abs=1e-6)
    assert figures["cell_rise"] == pytest.approx(0.4, abs=1e-6)
    assert figures["fall_transition"] == pytest.approx(0.3, abs=1e-6)
    assert figures["rise_transition"] == pytest.approx(0.6, abs=1e-6)
    # 1.8 V * 0.2 mA * 0.5 ns; 1.8 V * 1 mA * 1 ns less 0.5 pF * 1.8^2
    assert figures["fall_energy"] == pytest.approx(0.18, rel=1e-4)
    assert figures["rise_energy"] == pytest.approx(1.8 - 1.62, rel=1e-3)
    assert figures["c_in_rise"] == pytest.approx(0.002, rel=1e-3)
    assert figures["c_in_fall"] == pytest.approx(0.0025, rel=1e-3)


@pytest.mark.parametrize("positive", [False, True], ids=["inverting", "buffer"])
@pytest.mark.parametrize("first, second", [((1.7e-9, 0.5e-9), (11.4e-9, 1.0e-9)),
                                           ((1.4e-9, 1.0e-9), (11.7e-9, 0.5e-9))],
                         ids=["first edge fast", "second edge fast"])
def test_unequal_edges_land_on_their_own_names(positive, first, second):
    figures = run(synthetic(positive, first, second), "positive_unate" if positive else "negative_unate")
    names = ("rise", "fall") if positive else ("fall", "rise")
    for edge, (start, length), middle in zip(names, (first, second), (1.5e-9, 11.5e-9)):
        assert figures[f"cell_{edge}"] == pytest.approx((start + length / 2 - middle) * 1e9, abs=1e-6)
        assert figures[f"{edge}_transition"] == pytest.approx(0.6 * length * 1e9, abs=1e-6)
    faster = names[0] if first[1] < second[1] else names[1]
    slower = names[1] if faster == names[0] else names[0]
    assert figures[f"{faster}_transition"] < figures[f"{slower}_transition"]


def test_sense_must_match_the_waveform():
    with pytest.raises(measure.NotAtRail):
        run(synthetic(), "positive_unate")


# LIMITS

@pytest.mark.parametrize("error, passes", [(0.009, True), (0.011, False), (-0.011, False)])
@pytest.mark.parametrize("window", [0, 1], ids=["after fall", "after rise"])
def test_output_must_end_within_one_percent_of_its_rail(window, error, passes):
    offset = [0.0, 0.0]
    offset[window] = error
    waves = synthetic(end_error=tuple(offset))
    if passes:
        run(waves)
    else:
        with pytest.raises(measure.NotAtRail, match="1 percent"):
            run(waves)


def test_input_that_never_crosses_fails():
    waves = synthetic()
    waves.input = np.minimum(waves.input, 0.4 * VDD)
    with pytest.raises(measure.NoCrossing, match="input"):
        run(waves)


def test_run_that_stopped_short_fails():
    waves = synthetic()
    keep = TIME <= 20e-9
    waves = measure.Waves(*(getattr(waves, name)[keep] for name in
                            ("time", "input", "output", "supply", "input_current")))
    with pytest.raises(measure.StoppedShort):
        run(waves)


@pytest.mark.parametrize("garble", ["missing", "empty", "nan", "short", "text", "time backwards"])
def test_missing_or_garbled_vector_fails(garble):
    waves = synthetic()
    if garble == "missing":
        waves.supply = None
    elif garble == "empty":
        waves.output = np.array([])
    elif garble == "nan":
        waves.output[5000] = np.nan
    elif garble == "short":
        waves.input_current = waves.input_current[:-1]
    elif garble == "text":
        waves.input = ["high"] * TIME.size
    else:
        waves.time = waves.time[::-1].copy()
    with pytest.raises(measure.BadVector):
        run(waves)


def test_missing_dc_current_fails():
    with pytest.raises(measure.BadVector, match="supply_high"):
        measure.measure_arc(synthetic(), LINE, VDD, LOAD_PF, "negative_unate",
                            measure.DC(1e-6, float("nan"), 0.0, 0.0))


# LEAKAGE

def test_leakage_against_hand_value():
    figures = measure.measure_leakage(np.array([-2e-9]), np.array([VDD * 0.995]), VDD, True)
    assert figures["leakage"] == pytest.approx(3.6)


@pytest.mark.parametrize("supply, output, error", [([-2e-9], [VDD * 0.98], measure.NotAtRail),
                                                   ([float("nan")], [VDD], measure.BadVector),
                                                   ([], [VDD], measure.BadVector)])
def test_leakage_self_checks(supply, output, error):
    with pytest.raises(error):
        measure.measure_leakage(np.array(supply), np.array(output), VDD, True)


def test_figures_are_rounded_to_fixed_digits():
    assert measure.rounded({"cell_rise": 0.123456789}) == {"cell_rise": 0.123457}
