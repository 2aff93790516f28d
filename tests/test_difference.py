import json
import math

import numpy as np
import pytest
from sklearn.gaussian_process import GaussianProcessRegressor

from samplecap.models import bound
from samplecap import build
from samplecap.models import stored
from samplecap import corners
from samplecap.models import holdout
from samplecap.models import surrogate
from samplecap.models import sweep
from samplecap.models.surrogate import SurrogateError
from samplecap.models.sweep import Condition

TWO_PINS = ("OUT", "OE_N")
# three figures keep each fit near a second; every figure is fitted by the same code
FIGURES = ("c_rise", "c_static_low", "c_whole_fall")
OFF_GRID = [Condition(0.2, 1.65, 30.0), Condition(0.0456, 1.41, 91.0), Condition(1.23, 1.9, -31.0)]


def tt_value(pin, figure, condition):
    """A smooth figure in fF, not separable in the log transition, VCCD and temperature."""
    x = math.log(condition.tr_ns / 0.01)
    order = FIGURES.index(figure)
    offset = 0.3 * order + 0.5 * TWO_PINS.index(pin)
    return (2.0 + offset + (0.6 - 0.04 * order) * x * (condition.vccd - 1.1)
            + 0.004 * condition.temp + 0.8 * (condition.vccd - 1.35) ** 2
            + (0.002 + 0.0002 * order) * condition.temp * x)


def smooth_value(pin, figure, condition):
    """The slow process: a few percent above tt, more so when hot and at low VCCD."""
    return (tt_value(pin, figure, condition) * (1.04 + 0.0002 * condition.temp)
            + 0.05 * (1.95 - condition.vccd))


def rough_value(pin, figure, condition):
    """A process whose difference from tt swings fast in transition, which a difference model
    on twelve points cannot follow."""
    x = math.log(condition.tr_ns / 0.01)
    return tt_value(pin, figure, condition) + 1.5 * math.sin(7.0 * x) * (condition.vccd - 1.2)


def row(pin, condition, role, value, status="ok"):
    entry = {"pin": pin, "state": "operating", "role": role, "tr_ns": condition.tr_ns,
             "vccd": condition.vccd, "temp": condition.temp, "status": status, "message": ""}
    if status == "ok":
        entry.update({figure: value(pin, figure, condition) for figure in FIGURES})
    return entry


def rows_of(process, value, extra=()):
    rows = []
    for pin in TWO_PINS:
        rows += [row(pin, condition, "start", value) for condition in sweep.start_conditions(process)]
        rows += [row(pin, condition, "sampled", value) for condition in extra]
    return rows


@pytest.fixture(scope="module", autouse=True)
def three_figures():
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(surrogate, "FIGURES", FIGURES)
        yield


@pytest.fixture(scope="module")
def base(three_figures):
    rows = rows_of("tt", tt_value, sweep.latin_hypercube(10, seed=3))
    return surrogate.fit_all(rows, TWO_PINS)


@pytest.fixture(scope="module")
def smooth(base):
    rows = rows_of("ss", smooth_value)
    return rows, {pin: surrogate.fit_process_pin(rows, pin, base) for pin in TWO_PINS}


@pytest.fixture(scope="module")
def rough(base):
    rows = rows_of("ff", rough_value)
    return rows, {pin: surrogate.fit_process_pin(rows, pin, base) for pin in TWO_PINS}


# START POINTS

def test_a_process_on_tt_starts_from_the_box_corners_four_hypercube_points_and_its_corner():
    start = sweep.start_conditions("ss")
    assert start[:12] == sweep.box_corners() + sweep.latin_hypercube(4, seed=sweep.START_SEED)
    assert start[12:] == [Condition(0.01, 1.4, 100.0), Condition(1.5, 1.4, 100.0)]
    # the ends of the index at ff_n40C_1v95 are corners of the box, so they are not run twice
    assert sweep.start_conditions("ff") == start[:12]
    assert set(sweep.corner_ends("ff")) <= set(sweep.box_corners())
    assert len(set(start)) == 14
    assert len(sweep.start_conditions("tt")) == 24


def test_an_unknown_process_has_no_start_points():
    with pytest.raises(sweep.SweepError, match="unknown process nokit"):
        sweep.start_conditions("nokit")


# DIFFERENCE MODEL

def test_smooth_difference_is_modelled_as_a_difference_within_the_bound(smooth):
    _, models = smooth
    for pin, model in models.items():
        assert model.kind == "difference" and not model.to_limit
        assert model.left_out[0] <= surrogate.LOO_LIMIT
        for figure in FIGURES:
            predicted = model.predict(OFF_GRID, figure)[0]
            for condition, value in zip(OFF_GRID, predicted):
                assert bound.bound_error(smooth_value(pin, figure, condition), value) < 0.2


def test_prediction_is_the_tt_prediction_plus_the_difference(smooth, base):
    _, models = smooth
    model = models["OUT"]
    total, std = model.predict(OFF_GRID, "c_rise")
    tt_mean, tt_std = base["OUT"].predict(OFF_GRID, "c_rise")
    difference, difference_std = model.difference.predict(OFF_GRID, "c_rise")
    assert np.allclose(total, tt_mean + difference, rtol=0, atol=1e-12)
    assert np.array_equal(std, difference_std)
    assert not np.allclose(std, tt_std)


def test_difference_deviation_is_the_difference_deviation_over_the_bound_of_the_total(smooth):
    _, models = smooth
    model = models["OE_N"]
    shares = model.deviation(OFF_GRID)
    expected = np.zeros(len(OFF_GRID))
    for figure in FIGURES:
        mean, std = model.predict(OFF_GRID, figure)
        expected = np.maximum(expected, std / np.maximum(0.05 * np.abs(mean), 0.1))
    assert np.allclose(shares, expected, rtol=1e-12, atol=0)
    added = model.deviation(OFF_GRID, extra=OFF_GRID[:1])
    assert added[0] < shares[0]


def test_leave_one_out_matches_a_refit_without_the_point(smooth):
    _, models = smooth
    figure_model = models["OUT"].figures["c_rise"]
    fast = figure_model.leave_one_out()
    targets = figure_model.regressor.y_train_
    for number in (0, 5, len(targets) - 1):
        keep = np.arange(len(targets)) != number
        regressor = GaussianProcessRegressor(figure_model.regressor.kernel_, optimizer=None,
                                             normalize_y=False)
        regressor.fit(figure_model.units[keep], targets[keep])
        slow = regressor.predict(figure_model.units[number:number + 1])[0]
        assert fast[number] == pytest.approx(figure_model.mean + figure_model.scale * slow,
                                             rel=1e-7, abs=1e-9)


def test_leave_one_out_share_by_hand(smooth):
    _, models = smooth
    model = models["OUT"]
    worst = 0.0
    for figure in FIGURES:
        predicted = model.figures[figure].leave_one_out()
        for number, condition in enumerate(model.conditions):
            measured = smooth_value("OUT", figure, condition)
            error = abs(predicted[number] - model.differences[figure][number])
            worst = max(worst, error / max(0.05 * abs(measured), 0.1))
    assert model.left_out[0] == pytest.approx(worst, rel=1e-12)


def test_rough_difference_falls_back_to_a_plain_model_that_samples_to_the_limit(rough):
    _, models = rough
    for model in models.values():
        assert model.kind == "plain" and model.to_limit
        assert model.left_out[0] > surrogate.LOO_LIMIT
        assert model.difference.kind == "difference"


@pytest.mark.parametrize("step, kind", [(-1e-9, "plain"), (1e-9, "difference")])
def test_fallback_at_a_limit_just_inside_and_just_past_the_error(smooth, base, monkeypatch,
                                                                 step, kind):
    rows, models = smooth
    share = models["OUT"].left_out[0]
    monkeypatch.setattr(surrogate, "LOO_LIMIT", share + step)
    assert surrogate.fit_process_pin(rows, "OUT", base).kind == kind


def test_a_process_on_tt_needs_its_base():
    with pytest.raises(SurrogateError, match="modelled on the tt surrogates"):
        surrogate.process_fit("ss")
    assert surrogate.process_fit("tt") is surrogate.fit_pin


# SAMPLING

class Flat:
    """A model with the same small deviation everywhere."""

    def __init__(self, to_limit):
        self.to_limit = to_limit

    def deviation(self, conditions, extra=()):
        return np.full(len(conditions), 0.05)


@pytest.mark.parametrize("to_limit, chosen", [(False, 0), (True, 3)])
def test_a_fallback_model_samples_on_below_the_deviation_limit(to_limit, chosen):
    rows = [row("OUT", condition, "start", tt_value) for condition in sweep.start_conditions("ff")]
    points, stop = sweep.next_points(rows, "OUT", lambda rows, pin: Flat(to_limit))
    assert len(points) == chosen
    assert (stop is None) == to_limit
    if stop is not None:
        assert stop.reason == "deviation"


def test_a_fallback_model_stops_at_the_attempt_limit():
    extra = [condition for condition in sweep.candidate_grid()][:sweep.ATTEMPT_LIMIT - 12]
    rows = rows_of("ff", tt_value, extra)
    points, stop = sweep.next_points(rows, "OUT", lambda rows, pin: Flat(True))
    assert points == [] and stop.reason == "attempts"


# STORED MODELS

def saved(tmp_path, rows, models, process="ss"):
    path = tmp_path / f"{process}.json"
    surrogate.save_models(models, rows, path, process)
    return path


def test_stored_models_load_back_with_their_kinds(tmp_path, smooth, rough, base):
    for process, (rows, models) in (("ss", smooth), ("ff", rough)):
        path = saved(tmp_path, rows, models, process)
        data = json.loads(path.read_text())
        assert data["base_process"] == "tt" and data["loo_limit"] == surrogate.LOO_LIMIT
        loaded = surrogate.load_models(path, rows, process, TWO_PINS, base=base)
        for pin in TWO_PINS:
            assert loaded[pin].kind == models[pin].kind
            for figure in FIGURES:
                assert np.allclose(loaded[pin].predict(OFF_GRID, figure)[0],
                                   models[pin].predict(OFF_GRID, figure)[0], rtol=1e-9, atol=0)


def test_stored_kind_that_the_error_does_not_give_fails(tmp_path, smooth, base):
    rows, models = smooth
    path = saved(tmp_path, rows, models)
    data = json.loads(path.read_text())
    data["pins"]["OUT"]["model"] = "plain"
    data["pins"]["OUT"]["plain"] = data["pins"]["OUT"]["difference"]
    path.write_text(json.dumps(data))
    with pytest.raises(SurrogateError, match="OUT is stored as a plain model, but"):
        surrogate.load_models(path, rows, "ss", TWO_PINS, base=base)


def test_plain_pin_without_plain_hyperparameters_fails(tmp_path, rough, base):
    rows, models = rough
    path = saved(tmp_path, rows, models, "ff")
    data = json.loads(path.read_text())
    del data["pins"]["OE_N"]["plain"]
    path.write_text(json.dumps(data))
    with pytest.raises(SurrogateError, match=r"OE_N plain c_rise: hyperparameters None"):
        surrogate.load_models(path, rows, "ff", TWO_PINS, base=base)


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("base_process"), "not modelled on tt"),
    (lambda data: data.update(loo_limit=0.4), "not modelled on tt"),
    (lambda data: data["pins"]["OUT"].pop("model"), "OUT: no model kind"),
    (lambda data: data["pins"]["OUT"]["difference"].update(c_rise=[1.0, "x", 0, 0, 0]),
     "OUT difference c_rise"),
])
def test_garbled_stored_models_fail(tmp_path, smooth, base, change, words):
    rows, models = smooth
    path = saved(tmp_path, rows, models)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(SurrogateError, match=words):
        surrogate.load_models(path, rows, "ss", TWO_PINS, base=base)


def test_stored_models_without_their_base_fail(tmp_path, smooth):
    rows, models = smooth
    path = saved(tmp_path, rows, models)
    with pytest.raises(SurrogateError, match="the tt surrogates were not given"):
        surrogate.load_models(path, rows, "ss", TWO_PINS)


# TABLE RULES AND BASE HASHES

def test_a_process_on_tt_records_its_own_rules():
    header = {name: str(value) for name, value in build.table_rules("ss")}
    assert build.rule_problems(header, "ss") == []
    assert header["start_interior"] == "4" and header["base_process"] == "tt"
    assert build.rule_problems(header, "tt") != []
    header["loo_limit"] = "0.6"
    assert build.rule_problems(header, "ss") == ["loo_limit (table 0.6, sampler 0.5)"]


def test_base_hashes_follow_the_tt_table_and_models(tmp_path):
    (tmp_path / "char").mkdir()
    table_file, models_file = tmp_path / "char" / "tt.csv", tmp_path / "char" / "tt.json"
    assert stored.base_hashes("tt", tmp_path) == {}
    with pytest.raises(build.BuildFailed, match="modelled on the tt surrogates, but .* missing"):
        stored.base_hashes("ss", tmp_path)
    table_file.write_text("rows\n")
    models_file.write_text("{}\n")
    first = stored.base_hashes("ss", tmp_path)
    assert set(first) == {"base_table_sha256", "base_models_sha256"}
    table_file.write_text("rows rebuilt\n")
    second = stored.base_hashes("ff", tmp_path)
    assert second["base_table_sha256"] != first["base_table_sha256"]
    assert second["base_models_sha256"] == first["base_models_sha256"]


def test_a_refinement_within_the_release_index_is_written():
    assert build.release_problems(list(build.holdout.RELEASE_INDEX), []) == []
    # a process's own refinement, such as tt's or the base index, may lack an entry of the
    # release index, because its corners are written on the release index
    assert build.release_problems(list(build.holdout.TT_INDEX), []) == []
    assert build.release_problems(list(build.holdout.BASE_INDEX), []) == []


@pytest.mark.parametrize("index, unchecked", [
    (sorted(holdout.RELEASE_INDEX + (0.2121,)), []),     # a middle the release index lacks
    (sorted(holdout.TT_INDEX + (0.7746,)), []),
    (list(holdout.RELEASE_INDEX), [(1.0, 1.5)]),          # an interval still missing
    (list(holdout.TT_INDEX), [(0.3, 0.6)])])
def test_a_refinement_past_the_release_index_is_not_written(index, unchecked):
    problems = build.release_problems(index, unchecked)
    assert len(problems) == 1 and "is not within the release index" in problems[0]


def test_refinement_of_a_process_on_tt_starts_from_tt_index():
    assert build.index_base("tt") == build.holdout.BASE_INDEX
    for process in corners.PROCESSES[1:]:
        assert build.index_base(process) == build.holdout.TT_INDEX
