import json
import math
import random

import numpy as np
import pytest

from samplecap.models import bound
from samplecap.models import surrogate
from samplecap.models import sweep
from samplecap.models.surrogate import SurrogateError
from samplecap.models.sweep import Condition

TWO_PINS = ("OUT", "OE_N")
# three figures keep each fit near a second; every figure is fitted by the same code
FIGURES = ("c_rise", "c_static_low", "c_whole_fall")
EXTRA_SEED = 3                     # Latin hypercube of the extra training points
EXTRA_POINTS = 10
TOLERANCE = 0.05                   # largest error as a share of the bound, 0.25 percent of a figure
BASE = Condition(0.2, 1.65, 30.0)  # off the candidate grid in every axis
OFF_GRID = [BASE, Condition(0.0456, 1.65, 30.0), Condition(0.2, 1.77, 30.0),
            Condition(0.2, 1.65, 71.3), Condition(1.23, 1.65, 30.0)]


def value(pin, figure, condition):
    """A smooth figure in fF, not separable: products of the log transition with VCCD and with
    the temperature."""
    x = math.log(condition.tr_ns / 0.01)
    order = FIGURES.index(figure)
    offset = 0.3 * order + 0.5 * TWO_PINS.index(pin)
    return (2.0 + offset + (0.6 - 0.04 * order) * x * (condition.vccd - 1.1)
            + 0.004 * condition.temp + 0.8 * (condition.vccd - 1.35) ** 2
            + (0.002 + 0.0002 * order) * condition.temp * x)


def row(pin, condition, role, status="ok"):
    entry = {"pin": pin, "state": "operating", "role": role, "tr_ns": condition.tr_ns,
             "vccd": condition.vccd, "temp": condition.temp, "status": status, "message": ""}
    if status == "ok":
        entry.update({figure: value(pin, figure, condition) for figure in FIGURES})
    return entry


def table_rows():
    rows = []
    for pin in TWO_PINS:
        rows += [row(pin, condition, "start") for condition in sweep.start_conditions("tt")]
        rows += [row(pin, condition, "sampled")
                 for condition in sweep.latin_hypercube(EXTRA_POINTS, seed=EXTRA_SEED)]
        rows.append(row(pin, Condition(0.1, 1.8, 25.0), "sampled", status="failed"))
        rows += [row(pin, condition, "holdout") for condition in OFF_GRID[1:3]]
    return rows


@pytest.fixture(scope="module", autouse=True)
def three_figures():
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(surrogate, "FIGURES", FIGURES)
        yield


@pytest.fixture(scope="module")
def fitted(three_figures):
    rows = table_rows()
    return rows, surrogate.fit_all(rows, TWO_PINS)


def predictions(models):
    return {(pin, figure): model.predict(OFF_GRID, figure)
            for pin, model in models.items() for figure in FIGURES}


def same_predictions(first, second):
    return all(np.array_equal(first[key][0], second[key][0])
               and np.array_equal(first[key][1], second[key][1]) for key in first)


# ACCURACY

def test_the_function_differs_at_every_box_corner():
    assert len({value("OUT", "c_rise", corner) for corner in sweep.box_corners()}) == 8


@pytest.mark.parametrize("condition", OFF_GRID,
                         ids=["base", "transition", "vccd", "temperature", "last_interval"])
def test_prediction_off_the_grid_is_within_tolerance(fitted, condition):
    _, models = fitted
    for pin, model in models.items():
        for figure in FIGURES:
            predicted = model.predict([condition], figure)[0][0]
            measured = value(pin, figure, condition)
            assert bound.bound_error(measured, predicted) <= TOLERANCE, (pin, figure)


def test_deviation_is_smaller_at_a_training_point_than_far_from_it(fitted):
    _, models = fitted
    model = models["OUT"]
    trained = sweep.start_conditions("tt")[10]
    assert model.deviation([trained])[0] < model.deviation(sweep.candidate_grid()).max()


def test_added_point_lowers_the_deviation_at_that_point(fitted):
    _, models = fitted
    model = models["OUT"]
    figure = model.figures["c_rise"]
    unit = sweep.to_unit(BASE).reshape(1, 3)
    before = figure.predict(unit)[1][0]
    assert figure.conditioned_std(unit, unit)[0] < before
    assert model.deviation([BASE], extra=[BASE])[0] < model.deviation([BASE])[0]


# TRAINING ROWS

def test_training_rows_hold_only_ok_start_and_sampled_rows_in_a_fixed_order(fitted):
    rows, _ = fitted
    chosen = surrogate.training_rows(rows, "OUT")
    assert len(chosen) == len(sweep.start_conditions("tt")) + EXTRA_POINTS
    assert all(row["status"] == "ok" and row["role"] in ("start", "sampled") for row in chosen)
    shuffled = list(rows)
    random.Random(5).shuffle(shuffled)
    assert surrogate.training_rows(shuffled, "OUT") == chosen


def test_changed_holdout_row_leaves_every_model_unchanged(fitted):
    rows, models = fitted
    changed = [dict(entry) for entry in rows]
    held = next(entry for entry in changed if entry["role"] == "holdout" and entry["pin"] == "OUT")
    held["c_rise"] += 1.0
    refitted = surrogate.fit_all(changed, TWO_PINS)
    assert same_predictions(predictions(models), predictions(refitted))
    assert surrogate.rows_hash(changed) == surrogate.rows_hash(rows)


def test_fit_needs_four_ok_runs(monkeypatch):
    monkeypatch.setattr(surrogate, "FIGURES", ("c_rise",))
    rows = [row("OUT", condition, "start") for condition in sweep.start_conditions("tt")[:4]]
    rows.append(row("OUT", sweep.start_conditions("tt")[4], "start", status="failed"))
    surrogate.fit_pin(rows, "OUT")
    with pytest.raises(SurrogateError, match="3 ok runs, at least 4"):
        surrogate.fit_pin(rows[1:], "OUT")


def test_non_finite_training_value_fails():
    units = [sweep.to_unit(condition) for condition in sweep.start_conditions("tt")[:4]]
    with pytest.raises(SurrogateError, match="not finite"):
        surrogate.FigureModel(units, [1.0, 2.0, math.nan, 3.0])


# MODELS ON DISK

def test_saved_models_load_with_identical_predictions(fitted, tmp_path):
    rows, models = fitted
    path = tmp_path / "tt.json"
    surrogate.save_models(models, rows, path, "tt")
    loaded = surrogate.load_models(path, rows, "tt", TWO_PINS)
    assert set(loaded) == set(TWO_PINS)
    assert same_predictions(predictions(models), predictions(loaded))


def test_loaded_models_keep_the_stored_hyperparameters_without_optimising(fitted, tmp_path,
                                                                          monkeypatch):
    rows, models = fitted
    path = tmp_path / "tt.json"
    surrogate.save_models(models, rows, path, "tt")
    stored = json.loads(path.read_text())["pins"]

    def no_optimiser(*args, **kwargs):
        raise AssertionError("the optimiser ran")
    monkeypatch.setattr(surrogate.GaussianProcessRegressor, "_constrained_optimization",
                        no_optimiser)
    loaded = surrogate.load_models(path, rows, "tt", TWO_PINS)
    for pin in TWO_PINS:
        for figure in surrogate.FIGURES:
            assert loaded[pin].figures[figure].theta == stored[pin][figure]


def test_optima_are_distinct_best_first_and_hold_the_kernels_own_start(fitted, monkeypatch):
    rows, models = fitted
    found = surrogate.optima(rows, "OUT", "c_rise")
    likelihoods = [likelihood for likelihood, _ in found]
    assert likelihoods == sorted(likelihoods, reverse=True)
    thetas = [model.regressor.kernel_.theta for _, model in found]
    for number, first in enumerate(thetas):
        for second in thetas[number + 1:]:
            assert not np.allclose(first, second, atol=surrogate.OPTIMA_SAME)
    # the optimiser's run from the kernel's own start is one of them
    starts = []
    original = surrogate.GaussianProcessRegressor.fit

    def recorded(self, units, targets):
        starts.append(self.kernel.theta)
        return original(self, units, targets)
    monkeypatch.setattr(surrogate.GaussianProcessRegressor, "fit", recorded)
    surrogate.optima(rows, "OUT", "c_rise", starts=3)
    assert np.array_equal(starts[0], surrogate.kernel().theta)
    assert not np.array_equal(starts[1], starts[2])
    # a model of the list predicts as a fit with its hyperparameters
    likelihood, model = found[0]
    assert likelihood == pytest.approx(float(model.regressor.log_marginal_likelihood_value_))


def test_saved_models_load_after_a_holdout_row_changes(fitted, tmp_path):
    rows, models = fitted
    path = tmp_path / "tt.json"
    surrogate.save_models(models, rows, path, "tt")
    changed = [dict(entry) for entry in rows]
    next(entry for entry in changed if entry["role"] == "holdout")["c_static_low"] += 1.0
    surrogate.load_models(path, changed, "tt", TWO_PINS)


def wrong_process(data):
    data["process"] = "nokit"


def short_figures(data):
    data["figures"] = data["figures"][:-1]


def swapped_figures(data):
    data["figures"][0], data["figures"][1] = data["figures"][1], data["figures"][0]


def short_theta(data):
    data["pins"]["OUT"]["c_rise"] = data["pins"]["OUT"]["c_rise"][:-1]


def long_theta(data):
    data["pins"]["OUT"]["c_rise"].append(0.0)


def text_theta(data):
    data["pins"]["OUT"]["c_static_low"][2] = "x"


def null_theta(data):
    data["pins"]["OUT"]["c_static_low"][2] = None


def boolean_theta(data):
    data["pins"]["OE_N"]["c_whole_fall"][0] = True


def nan_theta(data):
    data["pins"]["OE_N"]["c_whole_fall"][0] = math.nan


def missing_figure(data):
    del data["pins"]["OE_N"]["c_whole_fall"]


def missing_pin(data):
    del data["pins"]["OE_N"]


def extra_pin(data):
    data["pins"]["PAD"] = data["pins"]["OUT"]


def missing_hash(data):
    del data["training_sha256"]


def other_scikit_learn(data):
    data["scikit_learn"] = "0.0.1"


def missing_scikit_learn(data):
    del data["scikit_learn"]


@pytest.mark.parametrize("change", [wrong_process, short_figures, swapped_figures, short_theta,
                                    long_theta, text_theta, null_theta, boolean_theta, nan_theta,
                                    missing_figure, missing_pin, extra_pin, missing_hash,
                                    other_scikit_learn, missing_scikit_learn])
def test_garbled_model_file_fails(fitted, tmp_path, change):
    rows, models = fitted
    path = tmp_path / "tt.json"
    surrogate.save_models(models, rows, path, "tt")
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(SurrogateError):
        surrogate.load_models(path, rows, "tt", TWO_PINS)


def test_missing_model_file_fails(fitted, tmp_path):
    rows, _ = fitted
    with pytest.raises(SurrogateError, match="missing"):
        surrogate.load_models(tmp_path / "tt.json", rows, "tt", TWO_PINS)


@pytest.mark.parametrize("text", ["{\"process\": \"tt\", ", "", "[1, 2]"])
def test_unparsable_model_file_fails(fitted, tmp_path, text):
    rows, _ = fitted
    path = tmp_path / "tt.json"
    path.write_text(text)
    with pytest.raises(SurrogateError):
        surrogate.load_models(path, rows, "tt", TWO_PINS)


@pytest.mark.parametrize("name", ["c_rise", "tr_ns"])
def test_models_of_other_training_rows_fail(fitted, tmp_path, name):
    rows, models = fitted
    path = tmp_path / "tt.json"
    surrogate.save_models(models, rows, path, "tt")
    changed = [dict(entry) for entry in rows]
    trained = next(entry for entry in changed if entry["role"] == "sampled"
                   and entry["status"] == "ok" and entry["pin"] == "OE_N")
    trained[name] *= 1.001
    with pytest.raises(SurrogateError, match="other rows"):
        surrogate.load_models(path, changed, "tt", TWO_PINS)
