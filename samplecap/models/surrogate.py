import hashlib
import json
import math
import warnings

import numpy as np
import sklearn
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel

from samplecap.models import bound
from samplecap import corners
from samplecap.pad import pins
from samplecap.models import sweep
from samplecap.errors import ProjectError

# every figure that the Liberty or the report needs; the split figures follow from these
FIGURES = ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
           "c_static_low", "c_static_high", "c_whole_rise", "c_whole_fall")
RANDOM_STATE = 0
RESTARTS = 4                       # optimiser restarts from random hyperparameters
LEAST_POINTS = 4                   # ok runs a pin needs before it is fitted
# a difference model whose leave-one-out error passes this share of the pin class bound is
# replaced by a plain model of the process
LOO_LIMIT = 0.5
# OTHER OPTIMA, FOR THE SURROGATE PAGE
OPTIMA_STARTS = 8                  # optimiser runs: the kernel's own start, then fixed random ones
OPTIMA_SEED = 0
OPTIMA_SAME = 0.1                  # log hyperparameters this close name one optimum
OPTIMA_GAP = 3.0                   # log likelihood within which a second optimum is reported


class SurrogateError(ProjectError):
    pass


def kernel():
    """Anisotropic RBF over the unit cube plus white noise, for normalised targets."""
    return (ConstantKernel(1.0, (1e-2, 1e2)) * RBF([0.5, 0.5, 0.5], (1e-2, 1e2))
            + WhiteKernel(1e-4, (1e-10, 1e-1)))


def deviation_share(mean, std):
    """Predictive deviation as a share of the pin class bound at the predicted value."""
    return std / np.maximum(bound.BOUND_FRACTION * np.abs(mean), bound.BOUND_FF)


class FigureModel:
    """One figure of one pin: a Gaussian process over the unit cube, on targets normalised by
    their mean and deviation."""

    def __init__(self, units, values, theta=None):
        units = np.asarray(units, dtype=float)
        values = np.asarray(values, dtype=float)
        if units.ndim != 2 or units.shape[1] != 3 or len(units) != len(values):
            raise SurrogateError(f"{len(values)} values for training points of shape {units.shape}")
        if not np.all(np.isfinite(values)):
            raise SurrogateError("a training value is not finite")
        self.units = units
        self.mean = float(np.mean(values))
        self.scale = float(np.std(values)) or 1.0
        targets = (values - self.mean) / self.scale
        if theta is None:
            regressor = GaussianProcessRegressor(kernel(), normalize_y=False,
                                                 n_restarts_optimizer=RESTARTS,
                                                 random_state=RANDOM_STATE)
        else:
            regressor = GaussianProcessRegressor(kernel().clone_with_theta(np.asarray(theta)),
                                                 normalize_y=False, optimizer=None,
                                                 random_state=RANDOM_STATE)
        with warnings.catch_warnings():
            # hyperparameters at a bound are expected for the flatter figures
            warnings.simplefilter("ignore", ConvergenceWarning)
            regressor.fit(units, targets)
        self.regressor = regressor

    @property
    def theta(self):
        return [float(value) for value in self.regressor.kernel_.theta]

    def predict(self, units):
        mean, std = self.regressor.predict(np.asarray(units, dtype=float), return_std=True)
        return self.mean + self.scale * mean, self.scale * std

    def leave_one_out(self):
        """The prediction at each training point from all the others, with the fitted
        hyperparameters held, in the units of the values. With K the kernel matrix of the
        training points and y the normalised targets, the mean at point i without it is
        y_i - [K^-1 y]_i / [K^-1]_ii."""
        fitted = self.regressor.kernel_
        covariance = fitted(self.units) + self.regressor.alpha * np.eye(len(self.units))
        inverse = np.linalg.inv(covariance)
        targets = np.asarray(self.regressor.y_train_, dtype=float)
        left_out = targets - (inverse @ targets) / np.diag(inverse)
        return self.mean + self.scale * left_out

    def conditioned_std(self, units, extra):
        """Predictive deviation once the points extra are added with any values; a Gaussian
        process's deviation does not depend on the values, so a batch can be chosen before it
        runs."""
        fitted = self.regressor.kernel_
        train = np.vstack([self.units, np.asarray(extra, dtype=float).reshape(-1, 3)])
        units = np.asarray(units, dtype=float)
        covariance = fitted(train)
        cross = fitted(units, train)
        solved = np.linalg.solve(covariance, cross.T)
        variance = fitted.diag(units) - np.sum(cross * solved.T, axis=1)
        return self.scale * np.sqrt(np.maximum(variance, 0.0))


class PinModel:
    """Every figure of one pin, fitted from its ok runs."""

    kind = "plain"
    to_limit = False               # a fallback model samples on to the attempt limit

    def __init__(self, pin, conditions, values_by_figure, thetas=None):
        if len(conditions) < LEAST_POINTS:
            raise SurrogateError(f"{pin}: {len(conditions)} ok runs, at least {LEAST_POINTS} "
                                 f"are needed for a fit")
        self.pin = pin
        self.conditions = list(conditions)
        units = np.array([sweep.to_unit(condition) for condition in self.conditions])
        self.figures = {}
        for figure in FIGURES:
            theta = None if thetas is None else thetas[figure]
            self.figures[figure] = FigureModel(units, values_by_figure[figure], theta)

    def predict(self, conditions, figure):
        units = np.array([sweep.to_unit(condition) for condition in conditions])
        return self.figures[figure].predict(units)

    def deviation(self, conditions, extra=()):
        """The largest relative deviation over the figures at each condition, after adding the
        conditions extra."""
        units = np.array([sweep.to_unit(condition) for condition in conditions])
        added = np.array([sweep.to_unit(condition) for condition in extra]).reshape(-1, 3)
        worst = np.zeros(len(units))
        for model in self.figures.values():
            mean, std = model.predict(units)
            if len(added):
                std = model.conditioned_std(units, added)
            worst = np.maximum(worst, deviation_share(mean, std))
        return worst


class DifferenceModel:
    """Every figure of one pin of the ss or ff process: the frozen tt surrogate's prediction
    plus a Gaussian process on the difference of the runs from it. The predictive deviation is
    the difference model's, because the tt surrogate is held as it stands."""

    kind = "difference"
    to_limit = False

    def __init__(self, pin, base, conditions, values_by_figure, thetas=None):
        if len(conditions) < LEAST_POINTS:
            raise SurrogateError(f"{pin}: {len(conditions)} ok runs, at least {LEAST_POINTS} "
                                 f"are needed for a fit")
        self.pin = pin
        self.base = base
        self.conditions = list(conditions)
        self.values = {figure: np.asarray(values_by_figure[figure], dtype=float)
                       for figure in FIGURES}
        self.differences = {figure: self.values[figure] - base.predict(self.conditions, figure)[0]
                            for figure in FIGURES}
        self.difference = PinModel(pin, self.conditions, self.differences, thetas)
        self.figures = self.difference.figures

    def predict(self, conditions, figure):
        base_mean, _ = self.base.predict(conditions, figure)
        mean, std = self.difference.predict(conditions, figure)
        return base_mean + mean, std

    def deviation(self, conditions, extra=()):
        """The largest relative deviation over the figures at each condition, after adding the
        conditions extra, against the bound at the predicted value."""
        units = np.array([sweep.to_unit(condition) for condition in conditions])
        added = np.array([sweep.to_unit(condition) for condition in extra]).reshape(-1, 3)
        worst = np.zeros(len(units))
        for figure, model in self.figures.items():
            mean, std = self.predict(conditions, figure)
            if len(added):
                std = model.conditioned_std(units, added)
            worst = np.maximum(worst, deviation_share(mean, std))
        return worst

    def leave_one_out(self):
        """The worst leave-one-out error of the difference model as a share of the pin class
        bound at the measured value, as (share, figure, condition)."""
        worst = (0.0, None, None)
        for figure, model in self.figures.items():
            predicted = model.leave_one_out()
            errors = np.abs(predicted - self.differences[figure])
            shares = errors / np.maximum(bound.BOUND_FRACTION * np.abs(self.values[figure]),
                                         bound.BOUND_FF)
            number = int(np.argmax(shares))
            if worst[1] is None or shares[number] > worst[0]:
                worst = (float(shares[number]), figure, self.conditions[number])
        return worst


# FROM THE TABLE

def training_rows(rows, pin):
    """The ok runs of a pin that a fit may read: start and sampled points only, in a fixed order,
    so that the fit does not depend on the order in which runs finished."""
    chosen = [row for row in rows if row["pin"] == pin and row["role"] in ("start", "sampled")
              and row["status"] == "ok"]
    return sorted(chosen, key=lambda row: (row["tr_ns"], row["vccd"], row["temp"]))


def condition_of(row):
    return sweep.Condition(row["tr_ns"], row["vccd"], row["temp"])


def fit_pin(rows, pin, thetas=None):
    chosen = training_rows(rows, pin)
    values = {figure: [row[figure] for row in chosen] for figure in FIGURES}
    return PinModel(pin, [condition_of(row) for row in chosen], values, thetas)


def fit_all(rows, pin_names=pins.DRIVEN):
    return {pin: fit_pin(rows, pin) for pin in pin_names}


def fit_process_pin(rows, pin, base, thetas=None):
    """A pin of a process modelled on tt: the difference model on the tt surrogate base[pin],
    or, where its leave-one-out error passes LOO_LIMIT, a plain model of the process's runs,
    which then samples on to the attempt limit. thetas holds the stored hyperparameters of the
    difference model and, for a plain pin, of the plain model. The model keeps the difference
    model's leave-one-out error, from which its kind follows."""
    chosen = training_rows(rows, pin)
    conditions = [condition_of(row) for row in chosen]
    values = {figure: [row[figure] for row in chosen] for figure in FIGURES}
    stored = thetas or {}
    difference = DifferenceModel(pin, base[pin], conditions, values, stored.get("difference"))
    left_out = difference.leave_one_out()
    if left_out[0] <= LOO_LIMIT:
        difference.left_out = left_out
        return difference
    if thetas is not None and stored.get("plain") is None:
        raise SurrogateError(f"{pin}: the difference model's leave-one-out error is "
                             f"{left_out[0]:.3f} of the bound, so the pin is a plain model, but "
                             f"no plain hyperparameters are stored")
    plain = PinModel(pin, conditions, values, stored.get("plain"))
    plain.to_limit = True
    plain.left_out = left_out
    plain.difference = difference
    return plain


def process_fit(process, base=None):
    """The fit of one pin from the rows, as the sampler calls it: plain for tt, on the tt
    surrogates base for another process."""
    if process == corners.BASE_PROCESS:
        return fit_pin
    if base is None:
        raise SurrogateError(f"process {process} is modelled on the {corners.BASE_PROCESS} "
                             f"surrogates, which were not given")
    return lambda rows, pin: fit_process_pin(rows, pin, base)


def optima(rows, pin, figure, starts=OPTIMA_STARTS, seed=OPTIMA_SEED, base=None):
    """Distinct local optima of the log marginal likelihood of one pin and figure, each found by
    the optimiser from one start, best first, as (log likelihood, model). Given base, the tt
    surrogate of a difference model, the targets are the runs less its prediction, as that model
    fits them, and each model predicts the difference."""
    chosen = training_rows(rows, pin)
    units = np.array([sweep.to_unit(condition_of(row)) for row in chosen])
    values = [row[figure] for row in chosen]
    if base is not None:
        values = (np.asarray(values, dtype=float)
                  - base.predict([condition_of(row) for row in chosen], figure)[0])
    bounds = kernel().bounds
    generator = np.random.default_rng(seed)
    found = []
    for number in range(starts):
        start = kernel().theta if number == 0 else generator.uniform(bounds[:, 0], bounds[:, 1])
        targets = (np.asarray(values) - np.mean(values)) / (np.std(values) or 1.0)
        regressor = GaussianProcessRegressor(kernel().clone_with_theta(start), normalize_y=False,
                                             n_restarts_optimizer=0, random_state=RANDOM_STATE)
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", ConvergenceWarning)
            regressor.fit(units, targets)
        theta = regressor.kernel_.theta
        if any(np.allclose(theta, model.regressor.kernel_.theta, atol=OPTIMA_SAME)
               for _, model in found):
            continue
        found.append((float(regressor.log_marginal_likelihood_value_),
                      FigureModel(units, values, theta)))
    return sorted(found, key=lambda entry: -entry[0])


# FITTED MODELS ON DISK

def rows_hash(rows):
    """Hash of the training rows of every pin, so that a stored model names the data it fits."""
    digest = hashlib.sha256()
    for pin in sorted({row["pin"] for row in rows}):
        for row in training_rows(rows, pin):
            digest.update(json.dumps([pin, row["tr_ns"], row["vccd"], row["temp"]]
                                     + [row[figure] for figure in FIGURES]).encode())
    return digest.hexdigest()


def figure_thetas(model):
    return {figure: model.figures[figure].theta for figure in FIGURES}


def stored_pin(model):
    """A pin's entry in the stored models: its hyperparameters, and for a process modelled on
    tt its kind, the difference model's leave-one-out error and that model's hyperparameters."""
    if not hasattr(model, "left_out"):
        return figure_thetas(model)
    difference = model if model.kind == "difference" else model.difference
    entry = {"model": model.kind, "leave_one_out": model.left_out[0],
             "difference": figure_thetas(difference)}
    if model.kind == "plain":
        entry["plain"] = figure_thetas(model)
    return entry


def save_models(models, rows, path, process):
    """The fitted hyperparameters of every pin and figure, with the hash of the rows they fit and
    the scikit-learn that fitted them."""
    data = {"comment": f"hyperparameters of the Gaussian processes of process {process}, written "
                       f"by samplecap build --process {process} from the table beside this file",
            "process": process, "training_sha256": rows_hash(rows),
            "scikit_learn": sklearn.__version__,
            "figures": list(FIGURES),
            "pins": {pin: stored_pin(model) for pin, model in models.items()}}
    if process != corners.BASE_PROCESS:
        data["base_process"] = corners.BASE_PROCESS
        data["loo_limit"] = LOO_LIMIT
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1, sort_keys=True)
        handle.write("\n")


def checked_thetas(path, pin, name, thetas):
    """Every figure's stored hyperparameters, which must be finite numbers of the kernel's
    length."""
    length = len(kernel().theta)
    for figure in FIGURES:
        theta = thetas.get(figure) if isinstance(thetas, dict) else None
        if (not isinstance(theta, list) or len(theta) != length
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) for value in theta)):
            raise SurrogateError(f"{path}: {pin} {name}{figure}: hyperparameters {theta!r} are "
                                 f"not {length} finite numbers")
    return thetas


def load_models(path, rows, process, pin_names=pins.DRIVEN, base=None):
    """Every posterior recomputed from the table with the stored hyperparameters, without the
    optimiser, whose result depends on the machine's floating point; a missing, garbled or stale
    file fails, and so does another scikit-learn than the one that fitted them. A process
    modelled on tt takes the tt surrogates as base, and each pin's kind must be the one that its
    difference model's leave-one-out error gives."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise SurrogateError(f"fitted models {path} are missing (samplecap build writes them)") \
            from None
    except (OSError, ValueError) as error:
        raise SurrogateError(f"fitted models {path} cannot be read: {error}") from None
    if not isinstance(data, dict) or data.get("process") != process:
        raise SurrogateError(f"{path}: not the fitted models of process {process}")
    if data.get("scikit_learn") != sklearn.__version__:
        raise SurrogateError(f"{path}: fitted with scikit-learn {data.get('scikit_learn')}, but "
                             f"{sklearn.__version__} is installed (pyproject.toml pins the version "
                             f"that made the table)")
    if data.get("figures") != list(FIGURES):
        raise SurrogateError(f"{path}: figures {data.get('figures')} are not {list(FIGURES)}")
    if data.get("training_sha256") != rows_hash(rows):
        raise SurrogateError(f"{path}: fitted to other rows than the table's")
    stored = data.get("pins")
    if not isinstance(stored, dict) or set(stored) != set(pin_names):
        raise SurrogateError(f"{path}: the pins are not {', '.join(pin_names)}")
    if process == corners.BASE_PROCESS:
        return {pin: fit_pin(rows, pin, checked_thetas(path, pin, "", stored[pin]))
                for pin in pin_names}

    if data.get("base_process") != corners.BASE_PROCESS or data.get("loo_limit") != LOO_LIMIT:
        raise SurrogateError(f"{path}: not modelled on {corners.BASE_PROCESS} with a "
                             f"leave-one-out limit of {LOO_LIMIT:g}")
    if base is None:
        raise SurrogateError(f"{path}: the {corners.BASE_PROCESS} surrogates were not given")
    models = {}
    for pin in pin_names:
        entry = stored[pin]
        if not isinstance(entry, dict) or entry.get("model") not in ("difference", "plain"):
            raise SurrogateError(f"{path}: {pin}: no model kind, difference or plain")
        thetas = {"difference": checked_thetas(path, pin, "difference ", entry.get("difference"))}
        if entry["model"] == "plain":
            thetas["plain"] = checked_thetas(path, pin, "plain ", entry.get("plain"))
        model = fit_process_pin(rows, pin, base, thetas)
        if model.kind != entry["model"]:
            raise SurrogateError(f"{path}: {pin} is stored as a {entry['model']} model, but its "
                                 f"difference model's leave-one-out error, "
                                 f"{model.left_out[0]:.3f} of the bound, makes it a {model.kind} "
                                 f"model")
        models[pin] = model
    return models
