import math
import re
from pathlib import Path

import pytest

from samplecap.pad import deck
from samplecap import kit
from samplecap.engine import runner

SMALL_PAD = str(Path(__file__).parent / "cases" / "small_pad.spice")
TMAX = 20.0

EPSILON_OX = 3.9 * 8.854e-3     # fF/um, silicon dioxide
OVERLAP = 0.25                  # fF per um of width and side, about nfet_01v8's cgso


@pytest.fixture(scope="module")
def models():
    return kit.models_path()


def point(pin, tr):
    return deck.Point(pin, "operating", "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, tr, TMAX)


def gate_sizes(pin):
    """(w, l) in um of each stand-in transistor whose gate is the pin."""
    sizes = []
    for line in Path(SMALL_PAD).read_text().splitlines():
        fields = line.split()
        if len(fields) > 6 and fields[0].upper().startswith("X") and fields[2] == pin:
            values = dict(field.split("=") for field in fields[6:])
            sizes.append((float(values["w"]), float(values["l"])))
    return sizes


def thin_oxide_cox():
    """Cox in fF/um2 from the kit's nominal thin-oxide thickness."""
    path = kit.kit_path("libs.tech", "combined", "continuous", "models_global.spice")
    found = re.search(r"sw_tox_lv_nom\s*=\s*(\S+)", Path(path).read_text())
    assert found, f"no sw_tox_lv_nom in {path}"
    return EPSILON_OX / (float(found.group(1)) * 1e6)


def test_static_capacitance_against_ac_analysis(models):
    worker = runner.Worker("pin_cap", SMALL_PAD, models)
    outcome = worker.run(point("OUT", 1.5))
    assert outcome.ok, outcome.message

    # hand estimate, Cox W L with the kit's tox plus overlap
    sizes = gate_sizes("OUT")
    assert len(sizes) == 2 and sizes[0][0] * sizes[0][1] == sizes[1][0] * sizes[1][1], sizes
    whole_gate = sum(thin_oxide_cox() * w * l + 2 * OVERLAP * w for w, l in sizes)

    # small signal at the middle of each rail's 20 mV step, 1 MHz
    swing = point("OUT", 1.5).swing
    for rail, bias in (("low", 0.01), ("high", swing - 0.01)):
        worker.spice.run_commands([f"alter V_WAVE dc = {bias:.9g}", "alter V_WAVE acmag = 1",
                                   "save v_out#branch", "ac lin 1 1e6 1e6"])
        current = worker.spice.complex_vector("v_out#branch")[0]
        worker.spice.destroy_plots()
        c_ac = current.imag / (2 * math.pi * 1e6) * 1e15
        c_static = outcome.figures[f"c_static_{rail}"]
        assert c_ac == pytest.approx(c_static, rel=0.01), rail

        # At either rail one transistor is on and the other off, and both have the same gate
        # area, so the capacitance lies between half and all of the whole gate's. The window
        # is a factor of 2 wide, so a figure twice or half the true one falls outside it.
        assert 0.5 * whole_gate < c_static < whole_gate, (rail, c_static, whole_gate)


def test_same_results_with_one_and_two_workers(models, tmp_path):
    pins = ("OUT", "OE_N", "DM[0]")
    points = [point(pin, tr) for pin in pins for tr in (0.6, 1.5)]
    one = runner.run_points("pin_cap", points, SMALL_PAD, models, 1, str(tmp_path / "one"), progress=False)
    two = runner.run_points("pin_cap", points, SMALL_PAD, models, 2, str(tmp_path / "two"), progress=False)
    for number, item in enumerate(points):
        assert one[number].ok and two[number].ok, (item, one[number].message, two[number].message)
        assert one[number].figures == two[number].figures, item

    # every point has its own figures, OUT has the largest load and DM[0] the smallest, and
    # the slower transition takes more time steps, so a point given another's result shows
    figures = [one[number].figures for number in range(len(points))]
    assert len({item["c_rise"] for item in figures}) == len(points)
    statics = [item["c_static_low"] for item in figures]
    assert statics[0] > statics[2] > statics[4], statics
    for number in range(0, len(points), 2):
        assert figures[number]["points"] < figures[number + 1]["points"], points[number].pin
