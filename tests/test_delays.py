import math
import os
import string
from pathlib import Path

import numpy as np
import pytest

from samplecap import corners
from samplecap.pad import delays
from samplecap.engine.ngspice import Ngspice, NgspiceError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
TAU = 1e-9                      # s, 1 kOhm into 1 pF
RISE = 1e-9                     # s, the input's rise in the inverter runs
FALL = 11e-9                    # s, its fall
STOP = 21e-9                    # s
TMAX = 1e-12                    # s, so that ngspice's own error stays near 0.1 ps
CLOSE = 0.5e-12                 # s, agreement with the closed form


@pytest.fixture(scope="module")
def spice():
    return Ngspice()


def inverter_deck(tau=TAU):
    ramp = delays.RAMP
    wave = [(0, 0), (RISE, 0), (RISE + ramp / 2, VDD / 2), (RISE + ramp, VDD),
            (FALL, VDD), (FALL + ramp / 2, VDD / 2), (FALL + ramp, 0), (STOP, 0)]
    text = (CASES / "delay_inverter.sp").read_text()
    return string.Template(text).substitute(wave=delays.wave_text(wave), vdd=VDD,
                                            r=f"{tau / 1e-12:.9g}", c="1p")


def inverter_run(spice, tau=TAU, names=("time", "a", "y")):
    return delays.simulate(spice, inverter_deck(tau), names, STOP, tmax=TMAX)


def edge(vectors, start, end, input_rising):
    return delays.measure_edge(vectors["time"], vectors["a"], vectors["y"], start, end, VDD, VDD,
                               input_rising, not input_rising)


class FakeSpice:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        if name not in self.vectors:
            raise NgspiceError(f"no such vector: {name}")
        return self.vectors[name]


# CROSSINGS BETWEEN SAMPLES

def test_crossing_between_samples_off_the_grid():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    rising = np.array([0.0, 0.1, 0.7, 1.0])
    # 0.5 lies 0.4 of the way up the step from 0.1 to 0.7, whose height is 0.6
    assert delays.crossing(times, rising, 0.5, True, 0.0, 3.0) == pytest.approx(1 + 0.4 / 0.6)
    assert delays.crossing(times, 1 - rising, 0.5, False, 0.0, 3.0) == pytest.approx(1 + 0.4 / 0.6)


def test_crossing_searches_from_the_start_of_its_span():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert delays.crossing(times, values, 0.5, True, 0.0, 4.0) == pytest.approx(0.5)
    assert delays.crossing(times, values, 0.5, True, 1.5, 4.0) == pytest.approx(2.5)


# BOTH EDGES OF AN INVERTER BEHIND AN RC

def test_both_edges_against_the_closed_form(spice):
    vectors = inverter_run(spice)
    for start, end, input_rising in ((RISE, FALL, True), (FALL, STOP, False)):
        delay, settle = edge(vectors, start, end, input_rising)
        assert delay == pytest.approx(TAU * math.log(2), abs=CLOSE)
        assert settle == pytest.approx(TAU * math.log(10), abs=CLOSE)


def test_window_just_past_and_just_short_of_the_settle_time(spice):
    vectors = inverter_run(spice)
    middle = RISE + delays.RAMP / 2
    settled = middle + TAU * math.log(10)
    delay, settle = edge(vectors, RISE, settled + 5e-12, True)
    assert settle == pytest.approx(TAU * math.log(10), abs=CLOSE)
    with pytest.raises(delays.NotSettled, match="not within"):
        edge(vectors, RISE, settled - 5e-12, True)


def test_output_that_never_settles_in_its_window(spice):
    # 5 ns crosses half the supply at 3.5 ns and reaches 10 percent only at 11.5 ns
    vectors = inverter_run(spice, tau=5e-9)
    with pytest.raises(delays.NotSettled, match="y is"):
        delays.measure_edge(vectors["time"], vectors["a"], vectors["y"], RISE, FALL, VDD, VDD,
                            True, False, ("a", "y"))


def test_missing_vector(spice):
    with pytest.raises(delays.MissingVector, match="vector nothing is missing"):
        inverter_run(spice, names=("time", "a", "y", "nothing"))


def test_run_that_ngspice_fails(spice):
    text = inverter_deck().replace(".end", "X_MISSING a y missing_subcircuit\n.end")
    with pytest.raises(delays.RunFailed, match="ngspice"):
        delays.simulate(spice, text, ("time", "y"), STOP)


# SETTLE LIMIT ON SYNTHETIC ARRAYS

def test_settle_just_inside_and_just_past_the_band():
    times = np.array([0.0, 1.0, 2.0])
    inside = np.array([1.0, 0.5, 0.0999])
    moment = delays.settle_moment(times, inside, 0.0, 0.1, 0.0, 2.0)
    assert moment == pytest.approx(1 + 0.4 / 0.4001)
    with pytest.raises(delays.NotSettled):
        delays.settle_moment(times, np.array([1.0, 0.5, 0.1001]), 0.0, 0.1, 0.0, 2.0)


def test_settle_just_inside_and_just_past_the_window():
    # a straight fall from 1 V at 0 s to 0 V at 10 s enters the 0.1 V band at 9 s
    times = np.linspace(0.0, 10.0, 11)
    values = 1 - times / 10
    assert delays.settle_moment(times, values, 0.0, 0.1, 0.0, 9.001) == pytest.approx(9.0)
    with pytest.raises(delays.NotSettled):
        delays.settle_moment(times, values, 0.0, 0.1, 0.0, 8.999)


def test_settle_of_an_overshoot_counts_from_its_last_return():
    times = np.arange(6.0)
    values = np.array([0.0, 1.3, 0.95, 1.2, 1.0, 1.0])
    # it leaves the band above 1.1 V last at 3 s and returns at 3.5 s
    assert delays.settle_moment(times, values, 1.0, 0.1, 0.0, 5.0) == pytest.approx(3.5)


def test_output_inside_the_band_from_the_start_is_no_settle_time():
    times = np.arange(4.0)
    with pytest.raises(delays.NotSettled, match="did not switch"):
        delays.settle_moment(times, np.full(4, 0.02), 0.0, 0.1, 0.0, 3.0)


def test_output_that_never_crosses():
    times = np.linspace(0.0, 10.0, 101)
    source = np.clip(times - 1.0, 0.0, 1.0)
    with pytest.raises(delays.NoCrossing, match="y does not cross 0.5 V falling"):
        delays.measure_edge(times, source, np.full(101, 0.8), 0.0, 10.0, 1.0, 1.0, True, False,
                            ("a", "y"))
    with pytest.raises(delays.NoCrossing, match="a does not cross"):
        delays.measure_edge(times, np.zeros(101), 1 - source, 0.0, 10.0, 1.0, 1.0, True, False,
                            ("a", "y"))


# VECTORS

def test_non_finite_values_are_refused():
    time = np.linspace(0.0, 1.0, 5)
    for bad in (np.nan, np.inf):
        values = np.zeros(5)
        values[3] = bad
        with pytest.raises(delays.NonFiniteVector, match="point 3"):
            delays.read_vectors(FakeSpice({"time": time, "y": values}), ("time", "y"), 1.0)


def test_vectors_of_another_length_and_a_short_run_are_refused():
    time = np.linspace(0.0, 1.0, 5)
    with pytest.raises(delays.MissingVector, match="4 points against 5"):
        delays.read_vectors(FakeSpice({"time": time, "y": np.zeros(4)}), ("time", "y"), 1.0)
    with pytest.raises(delays.RunFailed, match="before its stop"):
        delays.read_vectors(FakeSpice({"time": time, "y": np.zeros(5)}), ("time", "y"), 2.0)


# THE PAD'S TIMELINE ON IDEAL OUTPUTS

def ideal_pad_vectors(corner, pad_delay, in_delay):
    """OUT and INP_DIS as the deck drives them, PAD a copy of OUT scaled to VDDIO, and IN a copy
    of PAD scaled to VCCD and held low while INP_DIS is high, each late by its delay."""
    time = np.arange(0.0, delays.stop_time(), 1e-12)
    waves = {}
    for pin in delays.WAVE_PINS:
        points = np.array(delays.wave_points(pin, corner))
        waves[pin] = np.interp(time, points[:, 0], points[:, 1])
    out_late = np.interp(time - pad_delay, time, waves["OUT"])
    disable_late = np.interp(time - in_delay, time, waves["INP_DIS"])
    pad = out_late * corner.vddio / corner.vccd
    held = np.minimum(np.interp(time - in_delay, time, pad) * corner.vccd / corner.vddio,
                      corner.vccd - disable_late)
    return {"time": time, "out": waves["OUT"], "inp_dis": waves["INP_DIS"], "pad": pad, "in": held}


def test_pad_edges_each_read_on_its_own_rail():
    corner = corners.corner("ss_100C_1v40")
    results = delays.measure_run(ideal_pad_vectors(corner, 2e-9, 3e-9), corner)
    found = {(result.arc, result.edge): result for result in results}
    assert sorted(found) == [("INP_DIS to IN", "fall"), ("INP_DIS to IN", "rise"),
                             ("OUT to PAD", "fall"), ("OUT to PAD", "rise")]
    # a copy of a straight ramp, late by d, is 10 percent from its end 0.4 ramp after d
    for (arc, _), result in found.items():
        late = 2.0 if arc == "OUT to PAD" else 3.0
        assert result.ok, result.message
        assert result.delay_ns == pytest.approx(late, abs=1e-6)
        assert result.settle_ns == pytest.approx(late + 0.4 * delays.RAMP * 1e9, abs=1e-6)


def test_edges_must_change_their_pin():
    corner = corners.corner("tt_025C_1v40")
    twice = (delays.EDGES[0], delays.EDGES[0])
    with pytest.raises(ValueError, match="does not change"):
        delays.wave_points("OUT", corner, twice)


# SLOWEST EDGE

def result(settle, arc="OUT to PAD"):
    return delays.EdgeResult("tt_025C_1v40", arc, "rise", delay_ns=settle / 2, settle_ns=settle)


def test_slowest_in_either_order():
    fast, slow = result(3.0), result(5.0, "INP_DIS to IN")
    assert delays.slowest([fast, slow]) is slow
    assert delays.slowest([slow, fast]) is slow


def test_no_slowest_while_an_edge_failed():
    failed = delays.EdgeResult("tt_025C_1v40", "INP_DIS to IN", "fall", failure="NotSettled",
                               message="IN is 0.7 V at 201.8 ns")
    with pytest.raises(delays.DelayError, match="1 of 2"):
        delays.slowest([result(9.0), failed])
    with pytest.raises(delays.DelayError, match="1 of 2"):
        delays.slowest([failed, result(9.0)])


# TEMPLATE

def test_template_key_that_is_missing(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text(Path(delays.TEMPLATE).read_text() + "R_EXTRA in 0 $r_extra\n")
    corner = corners.corner("tt_025C_1v40")
    with pytest.raises(KeyError, match="r_extra"):
        delays.render(corner, "netlist.spice", "models.lib", template=str(template))


def test_shipped_template_is_filled_throughout():
    text = delays.render(corners.corner("ff_n40C_1v95"), "netlist.spice", "models.lib")
    assert "$" not in text
    assert text.splitlines()[0].startswith("samplecap delays")
    assert ".tran 1p 2.01833333e-07 0 4e-11" in text


# WORKERS

def dying_worker(name, folder, netlist_path, models_path, connection):
    os._exit(3)


def test_a_dead_worker_fails_its_corner(tmp_path):
    runs = delays.run_corners(["tt_025C_1v40"], "netlist", "models", run_root=str(tmp_path),
                              target=dying_worker)
    assert runs[0].message == "the worker died (exit code 3)"
    assert len(runs[0].edges) == 4
    assert all(edge.failure == "RunFailed" and edge.delay_ns is None for edge in runs[0].edges)
