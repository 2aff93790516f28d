import math

import pytest

from samplecap import deck, kit, netlist, runner

TR = 1.5
TMAX = 20.0


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return netlist.prepare(out_dir=str(folder)).netlist_path, kit.models_path()


def point(pin, tr=TR):
    return deck.Point(pin, "operating", "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, tr, TMAX)


def test_static_capacitance_against_ac_analysis(prepared):
    path, models = prepared
    worker = runner.Worker(path, models)
    outcome = worker.run(point("OUT"))
    assert outcome.ok, outcome.message
    # small signal at the middle of each rail's 20 mV step, 1 MHz
    swing = point("OUT").swing
    for rail, bias in (("low", 0.01), ("high", swing - 0.01)):
        worker.spice.run_commands([f"alter V_WAVE dc = {bias:.9g}", "alter V_WAVE acmag = 1",
                                   "save v_out#branch", "ac lin 1 1e6 1e6"])
        current = worker.spice.complex_vector("v_out#branch")[0]
        worker.spice.destroy_plots()
        c_ac = current.imag / (2 * math.pi * 1e6) * 1e15
        assert c_ac == pytest.approx(outcome.figures[f"c_static_{rail}"], rel=0.01), rail
        assert 1.0 < c_ac < 100.0, rail


def test_same_results_with_one_and_two_workers(prepared, tmp_path):
    path, models = prepared
    points = [point("OUT"), point("OE_N"), point("DM[0]", 0.6)]
    one = runner.run_points(points, path, models, 1, str(tmp_path / "one"), progress=False)
    two = runner.run_points(points, path, models, 2, str(tmp_path / "two"), progress=False)
    for number in range(len(points)):
        assert one[number].ok and two[number].ok
        assert one[number].figures == two[number].figures
