import hashlib
import json
import math
import warnings

import numpy as np
import sklearn
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel

from . import bound, pins, sweep
from .errors import ProjectError

# every figure that the Liberty or the report needs; the split figures follow from these
FIGURES = ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
           "c_static_low", "c_static_high", "c_whole_rise", "c_whole_fall")
RANDOM_STATE = 0
RESTARTS = 4                       # optimiser restarts from random hyperparameters
LEAST_POINTS = 4                   # ok runs a pin needs before it is fitted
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


def optima(rows, pin, figure, starts=OPTIMA_STARTS, seed=OPTIMA_SEED):
    """Distinct local optima of the log marginal likelihood of one pin and figure, each found by
    the optimiser from one start, best first, as (log likelihood, model)."""
    chosen = training_rows(rows, pin)
    units = np.array([sweep.to_unit(condition_of(row)) for row in chosen])
    values = [row[figure] for row in chosen]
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


def save_models(models, rows, path, process):
    """The fitted hyperparameters of every pin and figure, with the hash of the rows they fit and
    the scikit-learn that fitted them."""
    data = {"comment": f"hyperparameters of the Gaussian processes of process {process}, written "
                       f"by samplecap build --process {process} from the table beside this file",
            "process": process, "training_sha256": rows_hash(rows),
            "scikit_learn": sklearn.__version__,
            "figures": list(FIGURES),
            "pins": {pin: {figure: model.figures[figure].theta for figure in FIGURES}
                     for pin, model in models.items()}}
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1, sort_keys=True)
        handle.write("\n")


def load_models(path, rows, process, pin_names=pins.DRIVEN):
    """Every posterior recomputed from the table with the stored hyperparameters, without the
    optimiser, whose result depends on the machine's floating point; a missing, garbled or stale
    file fails, and so does another scikit-learn than the one that fitted them."""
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
    length = len(kernel().theta)
    models = {}
    for pin in pin_names:
        thetas = stored[pin]
        for figure in FIGURES:
            theta = thetas.get(figure) if isinstance(thetas, dict) else None
            if (not isinstance(theta, list) or len(theta) != length
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                            and math.isfinite(value)
                               for value in theta)):
                raise SurrogateError(f"{path}: {pin} {figure}: hyperparameters {theta!r} are not "
                                     f"{length} finite numbers")
        models[pin] = fit_pin(rows, pin, thetas)
    return models
