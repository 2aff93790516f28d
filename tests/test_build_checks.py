import hashlib
import io
import json
import math
import os
import re
from types import SimpleNamespace

import numpy as np
import pytest

from samplecap.models import bound
from samplecap import build
from samplecap.liberty import release
from samplecap.models import stored as stored_files
from samplecap.engine import context as engine_context
from samplecap.checks import pad as checks
from samplecap import cli
from samplecap import corners
from samplecap.models import holdout
from samplecap.liberty import writer as liberty
from samplecap.pad import netlist
from samplecap.pad import views as pad_views
from samplecap.pad import pins
from samplecap import report
from samplecap.models import surrogate
from samplecap.models import sweep
from samplecap.pad import table
from samplecap.errors import ProjectError
from samplecap.liberty.reader import RECEIVER_TABLES, read_library
from samplecap.engine.runner import Outcome
from samplecap.models.sweep import Condition

PROCESS = "tt"
CORNER = corners.corner("tt_025C_1v80")
READ_LISTED = release.listed_corners
READ_PENDING = release.pending_corners
LOW = corners.corner("tt_025C_1v40")
CORNER_LIST = corners.process_corners(PROCESS)
CORNER_NAMES = [corner.name for corner in CORNER_LIST]
INDEX = tuple(holdout.BASE_INDEX)
VIEWS = ("extracted", "devices", "schematic")
COMMON_HASHES = ("deck_templates_sha256", "measurement_code_sha256", "ngspice", "measurement_version")
FAILURE = "ngspice: timestep too small"
THETA = [0.0] * 5                  # saved with a fake model; only their count is read
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VIEW_SCALE = {"extracted": 1.0, "devices": 0.75, "schematic": 0.5}

# shapes over INDEX: a peak inside the index, or a dip near its start
PEAK = (0.951, 0.987, 1.0, 1.026, 1.043, 1.038, 1.021)
DIP = (1.012, 0.983, 1.0, 1.019, 1.034, 1.047, 1.058)


def stored(value):
    return float(f"{value:.{table.DIGITS}g}")


@pytest.fixture(autouse=True)
def release_index(monkeypatch):
    """The figures of these tests are linear between the points of INDEX, so its refinement adds
    no middle and INDEX is their release index."""
    monkeypatch.setattr(holdout, "RELEASE_INDEX", INDEX)


# FIGURES OF THE TESTS

def scale_at(condition):
    """Figures grow with VCCD and a little with temperature, so that the corners differ; 1 at
    CORNER."""
    return (1 + 0.2 * (condition.vccd - CORNER.vccd)) * (1 + 0.001 * (condition.temp - CORNER.temp))


def rise_fall(pin, condition):
    """C_rise and C_fall of a pin in fF: rise and fall a few percent apart, either one the greater,
    with a peak or a dip over the index and linear between its points."""
    number = pins.DRIVEN.index(pin)
    size = (3.0 + 0.7 * number) * scale_at(condition)
    split = (0.02 + 0.001 * number) * (1 if number % 2 else -1)
    rise_shape, fall_shape = (PEAK, DIP) if number % 3 else (DIP, PEAK)
    return (size * (1 + split) * bound.interpolate(INDEX, rise_shape, condition.tr_ns),
            size * (1 - split) * bound.interpolate(INDEX, fall_shape, condition.tr_ns))


def figures_of(rise, fall):
    """Every sweep figure from C_rise and C_fall; C1 and C2 lie either side of them, with C_rise
    and C_fall their mean, as measured."""
    return {"c_rise": rise, "c_fall": fall, "c1_rise": 1.04 * rise, "c2_rise": 0.96 * rise,
            "c1_fall": 0.95 * fall, "c2_fall": 1.05 * fall, "c_static_low": 0.9 * rise,
            "c_static_high": 0.85 * fall, "c_whole_rise": 1.01 * rise, "c_whole_fall": 1.01 * fall,
            "i_dc_low": 1e-11, "i_dc_high": 2e-11}


SWAPPED = {"c_rise": "c_fall", "c_fall": "c_rise", "c1_rise": "c1_fall", "c1_fall": "c1_rise",
           "c2_rise": "c2_fall", "c2_fall": "c2_rise"}


def swapped(figures):
    return {name: figures[SWAPPED.get(name, name)] for name in figures}


class FakeModel:
    """A surrogate that gives a pin's figures from a formula, with no deviation anywhere."""

    def __init__(self, pin, curves=rise_fall, change=None):
        self.pin = pin
        self.curves = curves
        self.change = change or (lambda figures: figures)
        self.figures = {figure: SimpleNamespace(theta=list(THETA)) for figure in surrogate.FIGURES}

    def values(self, condition):
        return self.change(figures_of(*self.curves(self.pin, condition)))

    def predict(self, conditions, figure):
        means = np.array([self.values(condition)[figure] for condition in conditions])
        return means, np.zeros(len(means))

    def deviation(self, conditions, extra=()):
        return np.zeros(len(conditions))


def fake_models(**options):
    return {pin: FakeModel(pin, **options) for pin in pins.DRIVEN}


def use_models(monkeypatch, models=None):
    """Checks and builds take these models instead of loading or fitting them."""
    models = models or fake_models()
    monkeypatch.setattr(checks, "fitted_models", lambda context, rows, process=None: models)
    monkeypatch.setattr(surrogate, "fit_all", lambda rows, pin_names=pins.DRIVEN: models)
    monkeypatch.setattr(surrogate, "fit_pin", lambda rows, pin, thetas=None: models[pin])
    monkeypatch.setattr(surrogate, "load_models",
                        lambda path, rows, process, pin_names=pins.DRIVEN, base=None: models)
    return models


def world_outcome(point):
    """A run that gives the formula's figures at the point's conditions."""
    condition = Condition(point.tr_ns, point.vccd, point.temp)
    return Outcome(True, figures_of(*rise_fall(point.pin, condition)))


# NETLIST VIEWS AND HASHES

@pytest.fixture(autouse=True)
def views(monkeypatch):
    """The netlist views, and a preparation that writes a small file per view."""
    monkeypatch.setattr(netlist, "VIEWS", VIEWS, raising=False)
    monkeypatch.setattr(netlist, "LIBERTY_VIEW", "extracted", raising=False)
    monkeypatch.setattr(pad_views, "prepare", fake_prepare)


@pytest.fixture(autouse=True)
def listed(monkeypatch):
    """The corners that the pending list leaves out, each with its row's reason: none, unless a
    test names some."""
    names = {}
    monkeypatch.setattr(release, "pending_corners", lambda path=None: dict(names))
    return names


@pytest.fixture(autouse=True)
def tables(tmp_path, monkeypatch):
    """The sweep table and every views table under tmp_path, never the committed ones."""
    folder = tmp_path / "char"
    monkeypatch.setattr(stored_files, "sweep_table_path",
                        lambda process, root=None: str(folder / f"{process}.csv"))
    monkeypatch.setattr(stored_files, "table_path", lambda corner_name: str(folder / f"{corner_name}.csv"))
    monkeypatch.setattr(stored_files, "models_path", lambda process, root=None: str(folder / f"{process}.json"))
    monkeypatch.setattr(stored_files, "record_path",
                        lambda process, root=None: str(folder / f"{process}_build.txt"))
    return folder


def netlist_text(view):
    return f"* {view} netlist written by the tests\n"


def netlist_hash(view):
    return hashlib.sha256(netlist_text(view).encode()).hexdigest()


def summary(view):
    return [f"{view} summary line one", f"{view} summary line two"]


def fake_prepare(view, kit="sky130A", pdk_root=None, out_dir="build/netlist"):
    folder = os.path.join(out_dir, view)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{pins.CELL}.spice")
    with open(path, "w") as handle:
        handle.write(netlist_text(view))
    return SimpleNamespace(view=view, netlist_path=path, log_path=os.path.join(folder, "changes.log"),
                           changes=[], summary=summary(view))


def hashes():
    """The hashes of a views table header: every view's netlist and the common sources."""
    found = {f"netlist_sha256_{view}": netlist_hash(view) for view in VIEWS}
    found.update({name: f"{name} of the sources" for name in COMMON_HASHES})
    return found


def context_hashes(view="extracted"):
    """The hashes that a context of one view takes."""
    return {name: value for name, value in hashes().items()
            if name in COMMON_HASHES or name == f"netlist_sha256_{view}"}


class FakeContext:
    """A context that runs nothing unless given outcomes."""

    def __init__(self, tmp_path, outcomes=None, table_hashes=None, view="extracted", jobs=2):
        self.corner = CORNER
        self.view = view
        self.jobs = jobs
        self.build_dir = str(tmp_path / "build")
        self.hashes = table_hashes or context_hashes(view)
        self.netlist_summary = summary(view)
        self.progress = True
        self.netlist = "netlist.spice"
        self.models = "models.spice"
        self.procedure = "pin_cap"
        self.outcomes = outcomes
        self.stages, self.points, self.use_cache = [], [], []
        self.tally = engine_context.Tally()

    def point(self, pin, tr_ns, state=None, vccd=None):
        return SimpleNamespace(pin=pin, tr_ns=float(tr_ns), state=pins.state_for(pin, state),
                               vccd=CORNER.vccd if vccd is None else vccd, vddio=CORNER.vddio,
                               temp=CORNER.temp)

    def sweep_point(self, pin, condition, label=None):
        return SimpleNamespace(pin=pin, state=pins.state_for(pin), label=label or f"{PROCESS} sweep",
                               tr_ns=condition.tr_ns, vccd=condition.vccd, vddio=sweep.VDDIO,
                               temp=condition.temp)

    def run(self, points, use_cache=True, stage="runs", committed=None):
        keys = [fake_key(point) for point in points]
        taken = {number: (committed or {}).get(key[:table.DECK_KEY_DIGITS])
                 for number, key in enumerate(keys)}
        left = [point for number, point in enumerate(points) if taken[number] is None]
        if left and self.outcomes is None:
            raise AssertionError(f"run of {len(left)} points at stage {stage}")
        if left:
            self.stages.append(stage)
            self.use_cache.append(use_cache)
            self.points += left
        self.tally.measured += len(left)
        self.tally.committed += len(points) - len(left)
        return [taken[number] or self.outcomes(point) for number, point in enumerate(points)], keys


def fake_key(point):
    """A cache key of a fake point: its conditions, so that a committed row finds its run."""
    text = f"{point.pin} {getattr(point, 'label', '')} {point.tr_ns} {point.vccd} {point.temp}"
    return hashlib.sha256(text.encode()).hexdigest()


# VIEWS TABLE

def row(pin, tr, role="index", state=None, status="ok", rise=None, fall=None, view="extracted",
        **figures):
    """A views table row at CORNER; C_rise and C_fall from the formula unless given, and C1
    and C2 either side of them."""
    here = rise_fall(pin, sweep.corner_condition(CORNER.name, tr))
    rise = here[0] if rise is None else rise
    fall = here[1] if fall is None else fall
    values = dict(figures_of(rise, fall), miller_total_rise=0.2, miller_total_fall=0.1,
                  miller_ramp_rise=0.15, miller_ramp_fall=0.05, after_rise=0.01, after_fall=0.02,
                  q_whole_rise=1.8 * rise, q_whole_fall=-1.8 * fall)
    values = {name: stored(value) for name, value in values.items()}
    values.update(figures)
    entry = {"view": view, "pin": pin, "state": state or pins.state_for(pin), "role": role, "tr_ns": tr,
             "vccd": CORNER.vccd, "vddio": CORNER.vddio, "temp": CORNER.temp, "status": status,
             "driver_off_current": "", "deck_sha256": "0" * 64,
             "message": "" if status == "ok" else FAILURE}
    entry.update(values if status == "ok" else {name: "" for name in table.FIGURES})
    return entry


def table_of(extra=(), holdout_rows=False):
    header = dict(hashes(), corner=CORNER.name, index=" ".join(f"{tr:g}" for tr in INDEX))
    rows = [row(pin, tr) for pin in pins.DRIVEN for tr in INDEX]
    if holdout_rows:
        rows += [row(entry["pin"], entry["tr_ns"], role="holdout") for entry in listed_holdout()]
    return header, rows + list(extra)


def listed_holdout():
    return [entry for entry in holdout.load_holdout(kind="liberty") if entry["corner"] == CORNER.name]


def view_figures(view, pin, tr):
    """The figures of a run on one view: those of row(), scaled per view."""
    base = row(pin, tr)
    return {name: base[name] * VIEW_SCALE[view] for name in table.FIGURES}


def other_view_rows(view, rows, scale):
    """Rows of another view at the same points, scaled and with rise and fall exchanged, so that
    both the values and the order of the edges differ from the given rows."""
    return [row(entry["pin"], entry["tr_ns"], role=entry["role"], state=entry["state"], view=view,
                rise=scale * entry["c_fall"], fall=scale * entry["c_rise"]) for entry in rows]


def mixed_table():
    """A views table whose devices rows come before its extracted rows and its schematic rows
    after."""
    header, extracted = table_of(holdout_rows=True)
    rows = other_view_rows("devices", extracted, 0.7) + extracted \
        + other_view_rows("schematic", extracted, 0.5)
    return header, extracted, rows


# SWEEP TABLE

def surrogate_points(pin=None):
    return [(row["pin"], Condition(row["tr_ns"], row["vccd"], row["temp"]))
            for row in holdout.load_holdout(kind="surrogate")
            if row["process"] == PROCESS and pin in (None, row["pin"])]


def liberty_points():
    return [(row["pin"], sweep.corner_condition(row["corner"], row["tr_ns"]))
            for row in holdout.load_holdout(kind="liberty") if row["corner"] in CORNER_NAMES]


def liberty_point(pin, corner, interval):
    for row in holdout.load_holdout(kind="liberty"):
        if (row["pin"], row["corner"], row["interval"]) == (pin, corner.name, interval):
            return sweep.corner_condition(corner.name, row["tr_ns"])
    raise AssertionError(f"no Liberty hold-out point of {pin} at {corner.name}")


def sample_condition(pin):
    """The start point that the reproduction sample reruns for a pin."""
    return sweep.start_conditions(PROCESS)[dict(checks.REPRODUCTION_SAMPLE[PROCESS])[pin]]


def sweep_text_row(pin, condition, role, status="ok", curves=rise_fall, **changed):
    """A sweep table row as written: the formula's figures, or changed ones, for an ok run."""
    values = dict(figures_of(*curves(pin, condition)), **changed)
    ok = status == "ok"
    entry = {"pin": pin, "state": pins.state_for(pin), "role": role, "tr_ns": condition.tr_ns,
             "vccd": condition.vccd, "vddio": sweep.VDDIO, "temp": condition.temp, "status": status,
             "driver_off_current": "", "deck_key": "0" * table.DECK_KEY_DIGITS,
             "message": "" if ok else FAILURE}
    entry.update({name: f"{values[name]:.{table.DIGITS}g}" if ok else ""
                  for name in table.SWEEP_FIGURES})
    return {name: str(value) for name, value in entry.items()}


def sweep_rows(changes=None, failed=(), dropped=(), curves=rise_fall, extra=()):
    """Text rows of the sweep table: every listed hold-out point of the process, then the start
    points of every pin; changes maps (pin, condition) to changed figures."""
    specs = [(pin, condition, "holdout") for pin, condition in surrogate_points() + liberty_points()]
    specs += [(pin, condition, "start") for condition in sweep.start_conditions(PROCESS)
              for pin in pins.DRIVEN]
    return [sweep_text_row(pin, condition, role, "failed" if (pin, condition) in failed else "ok",
                           curves, **(changes or {}).get((pin, condition), {}))
            for pin, condition, role in specs if (pin, condition) not in dropped] + list(extra)


def sweep_header(**changes):
    """The header that the build writes; a change to None removes the entry."""
    entries = dict(context_hashes(), process=PROCESS, corners=" ".join(CORNER_NAMES),
                   index=" ".join(f"{tr:g}" for tr in INDEX), unchecked_intervals="none",
                   **{name: str(value) for name, value in build.TABLE_RULES})
    entries.update(changes)
    return {name: value for name, value in entries.items() if value is not None}


def write_sweep(header=None, rows=None):
    path = stored_files.sweep_table_path(PROCESS)
    table.write_table(path, header or sweep_header(), sweep_rows() if rows is None else rows,
                      table.SWEEP_COLUMNS)
    return path


def parsed(rows):
    return [table.parse_sweep_row(row, f"row {number}") for number, row in enumerate(rows)]


def direct_rows(corner=CORNER, curves=rise_fall):
    """Runs of every pin at each index transition at a corner, as read from the table."""
    return parsed([sweep_text_row(pin, sweep.corner_condition(corner.name, tr), "sampled",
                                  curves=curves) for pin in pins.DRIVEN for tr in INDEX])


def direct_row(pin, tr, corner=CORNER, role="holdout", **changed):
    return parsed([sweep_text_row(pin, sweep.corner_condition(corner.name, tr), role, **changed)])[0]


# LIBERTY FROM FAKE MODELS

def write_liberty(path, models=None, corner=CORNER, index=INDEX):
    library = release.corner_library(models or fake_models(), corner, list(index), "test")
    liberty.write_library(library, str(path))
    return path


def written(tmp_path, models=None, name="lib.lib", corner=CORNER):
    return read_library(str(write_liberty(tmp_path / name, models, corner)))


# VIEWS TABLE FILES

def test_table_round_trip_and_garbled_tables(tmp_path):
    header, rows = table_of()
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    read_header, read_rows = table.read_table(str(path))
    assert read_header["index"] == header["index"]
    assert read_rows[5]["c_rise"] == pytest.approx(rows[5]["c_rise"])
    text = path.read_text()
    (tmp_path / "short.csv").write_text(text.rsplit(",", 3)[0] + "\n")
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "short.csv"))
    (tmp_path / "status.csv").write_text(text.replace(",ok,", ",maybe,", 1))
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "status.csv"))
    first_rise = f",{rows[0]['c_rise']},"
    (tmp_path / "nan.csv").write_text(text.replace(",ok,", ",ok,nan,", 1).replace(first_rise, ",", 1))
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "nan.csv"))
    (tmp_path / "columns.csv").write_text(text.replace("c_rise", "c_up", 1))
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "columns.csv"))
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "missing.csv"))


@pytest.mark.parametrize("view", ["layout", "", "Extracted"])
def test_table_refuses_a_garbled_view(tmp_path, view):
    header, rows = table_of()
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    assert {entry["view"] for entry in table.read_table(str(path))[1]} == {"extracted"}
    text = path.read_text()
    (tmp_path / "view.csv").write_text(text.replace("\nextracted,", f"\n{view},", 1))
    with pytest.raises(table.TableError, match=re.escape(
            f"row 2: view {view!r} is not one of extracted, devices, schematic")):
        table.read_table(str(tmp_path / "view.csv"))


def test_table_refuses_a_missing_view_column(tmp_path):
    header, rows = table_of()
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    lines = path.read_text().splitlines()
    dropped = [line if line.startswith("#") else line.split(",", 1)[1] for line in lines]
    assert dropped[-1].startswith(rows[-1]["pin"] + ",")
    (tmp_path / "no_view.csv").write_text("\n".join(dropped) + "\n")
    with pytest.raises(table.TableError, match="columns are not"):
        table.read_table(str(tmp_path / "no_view.csv"))


# BOUND AND INDEX

def test_bound_is_five_percent_or_a_tenth_of_a_femtofarad():
    assert bound.within_bound(10.0, 10.49)
    assert not bound.within_bound(10.0, 10.51)
    assert bound.within_bound(1.0, 1.099)
    assert not bound.within_bound(1.0, 1.101)
    assert not bound.within_bound(1.0, 0.899)


def test_interval_miss_just_past_the_bound():
    header, rows = table_of()
    middle = round(math.sqrt(1.0 * 1.5), 4)
    left, right = row("OUT", 1.0), row("OUT", 1.5)
    predicted = bound.interpolate([1.0, 1.5], [left["c_rise"], right["c_rise"]], middle)
    inside = row("OUT", middle, role="middle", c_rise=predicted / 1.049)
    assert not [m for m in build.interval_misses(header, rows + [inside]) if m[1] == "c_rise"]
    past = row("OUT", middle, role="middle", c_rise=predicted / 1.051)
    misses = build.interval_misses(header, rows + [past])
    assert [(m[0], m[1], m[2], m[3]) for m in misses] == [("OUT", "c_rise", 1.0, 1.5)]


TENT_BASE = 10.0                   # fF, so that the share of the value sets the bound


def tent(corner, interval, share, pin="OUT"):
    """Curves flat in the transition except, for one pin at one corner, a tent over one interval
    whose top, at the interval's log middle, misses linear interpolation between the interval's
    ends by share of the refinement limit; each half of the tent is linear in the transition."""
    left, right = interval
    middle = math.sqrt(left * right)
    fraction = share * build.REFINE_SHARE * bound.BOUND_FRACTION
    height = fraction * TENT_BASE / (1 - fraction)

    def curves(name, condition):
        value = TENT_BASE
        if (name, condition.vccd, condition.temp) == (pin, corner.vccd, corner.temp) \
                and left < condition.tr_ns < right:
            if condition.tr_ns <= middle:
                value += height * (condition.tr_ns - left) / (middle - left)
            else:
                value += height * (right - condition.tr_ns) / (right - middle)
        return value, 0.8 * value
    return curves


@pytest.mark.parametrize("corner", [CORNER, LOW], ids=lambda corner: corner.name)
@pytest.mark.parametrize("interval", [INDEX[:2], INDEX[-2:]], ids=["first", "last"])
def test_refine_index_adds_a_middle_just_past_half_the_bound(corner, interval):
    inside = fake_models(curves=tent(corner, interval, 0.98))
    assert build.refine_index(inside, CORNER_LIST) == (list(INDEX), [])
    past = fake_models(curves=tent(corner, interval, 1.02))
    middle = round(math.sqrt(interval[0] * interval[1]), 4)
    assert build.refine_index(past, CORNER_LIST) == (sorted(INDEX + (middle,)), [])


def test_refine_index_names_the_intervals_that_still_miss_after_the_last_round():
    def saw(pin, condition):
        # teeth narrower than any interval that the rounds make, on PAD at LOW only
        value = TENT_BASE
        if pin == "PAD" and condition.vccd == LOW.vccd:
            value *= 1 + 0.2 * math.sin(2 * math.pi * condition.tr_ns / 2e-4)
        return value, value
    index, unchecked = build.refine_index(fake_models(curves=saw), CORNER_LIST)
    assert set(INDEX) < set(index)
    assert unchecked and unchecked == list(zip(index, index[1:]))


# LIBERTY OF EVERY CORNER FROM THE SURROGATES

def test_each_corner_liberty_holds_the_surrogates_at_its_conditions(tmp_path):
    models = fake_models()
    build_dir = str(tmp_path / "build")
    paths = release.write_corner_libraries(models, PROCESS, list(INDEX), build_dir, "test")
    assert paths == {name: release.staged_path(build_dir, name) for name in CORNER_NAMES}
    assert not os.path.exists(os.path.join(build_dir, "lib"))
    receivers = {}
    for corner in CORNER_LIST:
        figures = checks.measured_figures(read_library(paths[corner.name]), paths[corner.name])
        conditions = [Condition(tr, corner.vccd, corner.temp) for tr in INDEX]
        for pin in pins.DRIVEN:
            for table_name, curve in RECEIVER_TABLES.items():
                written_table = figures[pin][table_name]
                assert written_table["index"] == pytest.approx(INDEX)
                expected = models[pin].predict(conditions, curve)[0] / 1000.0
                assert written_table["values"] == pytest.approx(expected, rel=1e-5), (pin, table_name)
        receivers[corner.name] = figures["OUT"]["receiver_capacitance1_rise"]["values"]
    assert receivers[LOW.name][2] == pytest.approx(0.92 * receivers[CORNER.name][2], rel=1e-5)


def test_no_liberty_is_written_without_the_surrogate_of_every_pin(tmp_path):
    models = fake_models()
    del models["SLOW"]
    build_dir = str(tmp_path / "build")
    with pytest.raises(liberty.WriteError, match="measured pins without figures: SLOW"):
        release.write_corner_libraries(models, PROCESS, list(INDEX), build_dir, "test")
    assert not os.path.exists(release.staged_path(build_dir, CORNER.name))
    assert not os.path.exists(release.liberty_path(build_dir, CORNER.name))


# A FAILED HOLD-OUT RUN

WORKER_DEATH = "worker died twice (exit code -9)"
SELF_CHECK = "measurement: whole-edge charges disagree: rise 9.6401 fC, fall -9.58815 fC (0.54 percent)"


def failed_rows(failures):
    """Text rows of the sweep table in which the given (pin, condition) runs failed with the given
    messages."""
    rows = sweep_rows(failed=set(failures))
    for entry in rows:
        condition = Condition(float(entry["tr_ns"]), float(entry["vccd"]), float(entry["temp"]))
        if (entry["pin"], condition) in failures:
            entry["message"] = failures[(entry["pin"], condition)]
    return rows


@pytest.mark.parametrize("message", [WORKER_DEATH, SELF_CHECK], ids=["worker death", "self-check"])
@pytest.mark.parametrize("kind", ["Liberty", "surrogate"])
def test_a_failed_holdout_run_fails_the_gate(tmp_path, monkeypatch, capsys, kind, message):
    point = liberty_point("SLOW", LOW, "0.01-0.03") if kind == "Liberty" \
        else surrogate_points("SLOW")[1][1]
    write_sweep(rows=failed_rows({("SLOW", point): message}))
    use_models(monkeypatch)
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_unseen(FakeContext(tmp_path))
    text = str(failure.value)
    if kind == "Liberty":
        assert f"{LOW.name}: SLOW at {point.tr_ns:g} ns (holdout): run failed, so it cannot be " \
               f"judged: {message}" in text
    else:
        assert f"SLOW at {point.label()}: hold-out run failed, so it cannot be judged: " \
               f"{message}" in text
    assert "passed" not in capsys.readouterr().out


def test_a_failed_holdout_run_does_not_list_a_corner_that_misses_nowhere(tmp_path, monkeypatch,
                                                                        listed):
    point = liberty_point("SLOW", LOW, "0.01-0.03")
    write_sweep(rows=failed_rows({("SLOW", point): WORKER_DEATH}))
    use_models(monkeypatch)
    listed[LOW.name] = "model misses: 5.66 percent, 1.13 of the bound"
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_unseen(FakeContext(tmp_path))
    assert f"{LOW.name} stands on the pending list, but none of its measured hold-out points " \
           f"misses" in str(failure.value)


def test_order_check_names_a_failed_direct_run_and_judges_the_others(tmp_path, monkeypatch, capsys):
    point = liberty_point("SLOW", LOW, "0.01-0.03")
    write_sweep(rows=sweep_rows(failed={("SLOW", point)}))
    use_models(monkeypatch)
    checks.check_order(FakeContext(tmp_path))
    out = capsys.readouterr().out
    assert f"not judged at {LOW.name}: SLOW at {point.tr_ns:g} ns (holdout) failed: {FAILURE}" in out
    assert "rise and fall order check passed" in out


def test_ci_build_fails_on_a_failed_fresh_run(tmp_path, monkeypatch, capsys):
    write_sweep()
    use_models(monkeypatch)

    def fresh_fails(point):
        if point.label != f"{PROCESS} sweep":
            return Outcome(False, message=FAILURE)
        return world_outcome(point)

    context = FakeContext(tmp_path, outcomes=fresh_fails)
    with pytest.raises(build.BuildFailed) as failure:
        build.ci_process_build(context, "test", out=io.StringIO())
    assert f"(fresh): run failed, so it cannot be judged: {FAILURE}" in str(failure.value)
    assert context.stages == ["CI sample"]
    assert "unseen-point check passed" not in capsys.readouterr().out


def test_ci_build_fails_on_a_failed_reproduction_row_before_any_run(tmp_path, monkeypatch):
    condition = sample_condition("OUT")
    write_sweep(rows=sweep_rows(failed={("OUT", condition)}))
    use_models(monkeypatch)
    context = FakeContext(tmp_path, outcomes=world_outcome)
    with pytest.raises(ProjectError) as failure:
        build.ci_process_build(context, "test", out=io.StringIO())
    assert str(failure.value) == (f"reproduction missed: OUT at {condition.label()} failed in the "
                                  f"table: {FAILURE}")
    assert context.stages == []


# A BAD LIBERTY

def direction_only(text, pin):
    """Liberty text in which a pin keeps its direction and nothing else."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.strip() == f'pin ("{pin}") {{'))
    closing = lines[start][:-len(lines[start].lstrip())] + "}"
    end = next(number for number in range(start + 1, len(lines)) if lines[number] == closing)
    kept = [line for line in lines[start + 1:end] if line.strip().startswith("direction ")]
    return "\n".join(lines[:start + 1] + kept + lines[end:]) + "\n"


@pytest.mark.parametrize("case", ["OUT direction only", "no pad cell", "garbled", "empty index",
                                  "not UTF-8", "missing"])
def test_holdout_gates_reject_a_bad_liberty(tmp_path, case, capsys):
    text = write_liberty(tmp_path / "good.lib").read_text()
    path = tmp_path / "bad.lib"
    if case == "OUT direction only":
        bad = direction_only(text, "OUT")
        assert 'pin ("OUT")' in bad and "direction : input;" in bad
        path.write_text(bad)
    elif case == "no pad cell":
        path.write_text(text.replace(f'cell ("{pins.CELL}")', 'cell ("nocell")'))
    elif case == "garbled":
        path.write_text(text[:len(text) // 2])
    elif case == "empty index":
        path.write_text(text.replace('index_1 ("', 'index_1 (); unread ("', 1))
    elif case == "not UTF-8":
        path.write_bytes(b"\xff\xfe" + text.encode())
    with pytest.raises(checks.CheckFailed) as failure:
        checks.holdout_gates(fake_models(), parsed(sweep_rows()), {CORNER.name: str(path)}, PROCESS)
    assert str(path) in str(failure.value)
    if case == "OUT direction only":
        assert "pin OUT" in str(failure.value)
    if case == "no pad cell":
        assert pins.CELL in str(failure.value)
    assert "passed" not in capsys.readouterr().out


# REPRODUCTION

def test_reproduce_reruns_the_sample_rows_afresh_at_their_conditions(tmp_path, capsys):
    write_sweep()
    context = FakeContext(tmp_path, outcomes=world_outcome)
    checks.check_reproduce(context)
    assert context.stages == ["reproduce"] and context.use_cache == [False]
    assert [(point.pin, Condition(point.tr_ns, point.vccd, point.temp)) for point in context.points] \
        == [(pin, sample_condition(pin)) for pin, _ in checks.REPRODUCTION_SAMPLE[PROCESS]]
    out = capsys.readouterr().out
    assert len([line for line in out.splitlines() if " rerun " in line]) \
        == len(checks.REPRODUCTION_SAMPLE[PROCESS]) * len(liberty.CURVES)
    assert "reproduction check passed" in out


@pytest.mark.parametrize("case", ["missing", "failed"])
def test_reproduce_fails_before_any_run_on_a_missing_or_failed_sample_row(tmp_path, case):
    condition = sample_condition("OUT")
    change = {"dropped" if case == "missing" else "failed": {("OUT", condition)}}
    write_sweep(rows=sweep_rows(**change))
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_reproduce(FakeContext(tmp_path))
    expected = {"missing": "is not in the table", "failed": f"failed in the table: {FAILURE}"}[case]
    assert str(failure.value) == f"reproduction missed: OUT at {condition.label()} {expected}"


def test_reproduction_limit_just_inside_and_past():
    table_rows = parsed(sweep_rows())
    rows = checks.reproduction_rows(table_rows, PROCESS)
    assert [entry["pin"] for entry in rows] == [pin for pin, _ in
                                                checks.REPRODUCTION_SAMPLE[PROCESS]]
    # two more start rows, so that one row misses while the others pass
    rows += [next(entry for entry in table_rows if entry["role"] == "start" and entry["pin"] == pin)
             for pin in ("DM[0]", "ENABLE_H")]

    def reruns(factor=1.0):
        return [Outcome(True, {name: entry[name] * factor for name in liberty.CURVES})
                for entry in rows]
    for factor in (1.0049, 0.9951):
        problems, lines = checks.reproduction_problems(rows, reruns(factor))
        assert not problems and len(lines) == len(rows) * len(liberty.CURVES)
    label = f"{rows[2]['pin']} at {sweep.condition_of(rows[2]).label()}"
    for factor in (1.0051, 0.9949):
        outcomes = reruns()
        outcomes[2].figures["c2_fall"] *= factor
        problems, _ = checks.reproduction_problems(rows, outcomes)
        assert len(problems) == 1 and problems[0].startswith(f"{label} c2_fall: rerun")
    outcomes = reruns()
    outcomes[1] = Outcome(False, message=FAILURE)
    problems, _ = checks.reproduction_problems(rows, outcomes)
    assert problems == [f"{rows[1]['pin']} at {sweep.condition_of(rows[1]).label()}: "
                        f"run failed: {FAILURE}"]
    zero = [dict(rows[0], c1_rise=0.0)] + rows[1:]
    problems, _ = checks.reproduction_problems(zero, reruns())
    assert len(problems) == 1 and "c1_rise: stored 0.0000 fF is not positive" in problems[0]


def test_alteration_limit_just_inside_and_past():
    target = SimpleNamespace(pin="OUT", tr_ns=0.3, vccd=1.7)
    fresh = Outcome(True, {curve: 10.0 + number for number, curve in enumerate(liberty.CURVES)})
    for share in (0.9e-6, -0.9e-6):
        altered = Outcome(True, {name: value * (1 + share) for name, value in fresh.figures.items()})
        problems, lines = checks.alteration_problems([(target, altered, fresh)])
        assert not problems and len(lines) == len(liberty.CURVES)
    for share in (1.1e-6, -1.1e-6):
        altered = Outcome(True, dict(fresh.figures))
        altered.figures["c1_fall"] *= 1 + share
        problems, _ = checks.alteration_problems([(target, altered, fresh)])
        assert len(problems) == 1 and problems[0].startswith("OUT c1_fall")
    problems, _ = checks.alteration_problems([(target, Outcome(False, message="measurement: x"), fresh)])
    assert problems == ["OUT: altered measurement: x, fresh ok"]


# UNSEEN POINTS

UNSEEN_TR = 1.2                    # ns, inside the last interval of the index


def test_unseen_comparison_just_inside_and_past(tmp_path):
    parsed_library = written(tmp_path)
    index, values = checks.liberty_curve(parsed_library, "OUT", "c1_rise")
    predicted = bound.interpolate(index, values, UNSEEN_TR)
    inside = direct_row("OUT", UNSEEN_TR, c1_rise=predicted / 1.049)
    share, _ = checks.compare_row(parsed_library, inside, ["c1_rise"])
    assert share < 1.0
    past = direct_row("OUT", UNSEEN_TR, c1_rise=predicted / 1.051)
    share, (figure, _, _) = checks.compare_row(parsed_library, past, ["c1_rise"])
    assert share > 1.0 and figure == "c1_rise"


def test_compare_row_reports_the_worst_figure_in_either_order(tmp_path):
    parsed_library = written(tmp_path)
    predicted = {figure: bound.interpolate(*checks.liberty_curve(parsed_library, "OUT", figure),
                                           UNSEEN_TR) for figure in ("c1_rise", "c2_fall")}
    small, large = 1.02, 1.04
    first = direct_row("OUT", UNSEEN_TR, c1_rise=predicted["c1_rise"] * large,
                       c2_fall=predicted["c2_fall"] * small)
    last = direct_row("OUT", UNSEEN_TR, c1_rise=predicted["c1_rise"] * small,
                      c2_fall=predicted["c2_fall"] * large)
    assert checks.compare_row(parsed_library, first, ["c1_rise", "c2_fall"])[1][0] == "c1_rise"
    assert checks.compare_row(parsed_library, last, ["c1_rise", "c2_fall"])[1][0] == "c2_fall"


def test_unseen_reports_the_worst_row_of_a_class_in_either_order(tmp_path):
    parsed_library = written(tmp_path)
    plain = {pin: direct_row(pin, UNSEEN_TR) for pin in ("OUT", "OE_N")}
    near = direct_row("OUT", UNSEEN_TR, c1_rise=plain["OUT"]["c1_rise"] * 1.01)
    far = direct_row("OE_N", UNSEEN_TR, c1_rise=plain["OE_N"]["c1_rise"] * 1.03)
    for compared in ([near, far], [far, near]):
        problems, worst, unjudged = checks.unseen_problems(parsed_library, compared)
        assert not problems and not unjudged
        assert worst["core"][1].startswith(f"OE_N at {UNSEEN_TR:g} ns")


def test_surrogate_unseen_just_inside_and_past():
    models = fake_models()
    _, condition = surrogate_points("OUT")[0]
    predicted = models["OUT"].values(condition)["c_static_low"]
    for factor, missed in ((1.049, False), (1.051, True)):
        rows = parsed(sweep_rows(changes={("OUT", condition): {"c_static_low": predicted / factor}}))
        problems, _, compared = checks.surrogate_problems(models, rows, PROCESS)
        assert compared == len(surrogate_points())
        assert [problem.startswith(f"OUT at {condition.label()}: c_static_low measured ")
                for problem in problems] == ([True] if missed else [])


@pytest.mark.parametrize("worse", ["OUT", "OE_N"])
def test_surrogate_unseen_reports_the_worst_point_of_a_class_in_either_order(worse):
    models = fake_models()
    points = {pin: surrogate_points(pin)[0][1] for pin in ("OUT", "OE_N")}
    changes = {(pin, condition): {"c_whole_fall": models[pin].values(condition)["c_whole_fall"]
                                  * (1.03 if pin == worse else 1.01)}
               for pin, condition in points.items()}
    problems, worst, _ = checks.surrogate_problems(models, parsed(sweep_rows(changes)), PROCESS)
    assert not problems
    assert worst["core"][1:3] == (f"{worse} at {points[worse].label()}", "c_whole_fall")


@pytest.mark.parametrize("kind", ["liberty", "surrogate"])
def test_unseen_check_fails_when_a_holdout_point_is_missing(tmp_path, monkeypatch, capsys, kind):
    use_models(monkeypatch)
    write_sweep()
    checks.check_unseen(FakeContext(tmp_path))
    out = capsys.readouterr().out
    assert "unseen-point check passed" in out
    assert f"surrogate unseen points of process {PROCESS}: {len(surrogate_points())} compared" in out
    for name in CORNER_NAMES:
        count = len(liberty_points()) // 2
        assert f"Liberty unseen points at {name}: {count} of {count} compared" in out

    if kind == "liberty":
        dropped = liberty_point("DM[0]", LOW, "1-1.5")
        expected = (f"{LOW.name}: DM[0] at {dropped.tr_ns:g} ns: Liberty hold-out point of "
                    f"{LOW.name} missing from the table")
    else:
        dropped = surrogate_points("DM[0]")[1][1]
        expected = f"DM[0] at {dropped.label()}: hold-out point missing from the table"
    write_sweep(rows=sweep_rows(dropped={("DM[0]", dropped)}))
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_unseen(FakeContext(tmp_path))
    assert str(failure.value).splitlines()[1:] == [f"  {expected}"]


def fresh_points():
    """(corner name, pin, condition) of the fixed fresh hold-out points of the process."""
    found = []
    for corner_name, pin, interval in checks.FRESH_HOLDOUT:
        if corner_name in CORNER_NAMES:
            found.append((corner_name, pin,
                          liberty_point(pin, corners.corner(corner_name), interval)))
    return found


def test_the_ci_sample_is_three_runs_a_process_and_nine_in_all():
    for process in corners.PROCESSES:
        names = {corner.name for corner in corners.process_corners(process)}
        fresh = [entry for entry in checks.FRESH_HOLDOUT if entry[0] in names]
        sampled = [pin for pin, _ in checks.REPRODUCTION_SAMPLE[process]] \
            + [pin for _, pin, _ in fresh]
        assert len(sampled) == 3, process
        assert {pins.PIN_BY_NAME[pin].pin_class for pin in sampled} == {"core", "hv", "pad"}
    assert set(checks.REPRODUCTION_SAMPLE) == set(corners.PROCESSES)
    assert {entry[0] for entry in checks.FRESH_HOLDOUT} == set(corners.CORNERS)


def test_unseen_fresh_reruns_the_fixed_subset_afresh(tmp_path, monkeypatch, capsys):
    use_models(monkeypatch)
    write_sweep()
    context = FakeContext(tmp_path, outcomes=world_outcome)
    checks.check_unseen(context, fresh=True)
    assert context.stages == ["unseen"] and context.use_cache == [False]
    assert [(point.label, point.pin, Condition(point.tr_ns, point.vccd, point.temp))
            for point in context.points] == fresh_points()
    assert "unseen-point check passed" in capsys.readouterr().out

    corner_name, pin, condition = fresh_points()[1]

    def off(point):
        outcome = world_outcome(point)
        if (point.label, point.pin) == (corner_name, pin):
            outcome.figures["c_rise"] *= 1.06
        return outcome
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_unseen(FakeContext(tmp_path, outcomes=off), fresh=True)
    assert str(failure.value).splitlines()[1].startswith(
        f"  {corner_name}: {pin} at {condition.tr_ns:g} ns (fresh): c_rise measured")


# RISE AND FALL ORDER

def test_order_check_catches_a_swap_in_both_orders(tmp_path):
    parsed_library = written(tmp_path)
    rows = direct_rows()
    problems, compared = checks.order_problems(parsed_library, rows)
    assert compared > 0 and not problems
    # the runs with rise and fall exchanged, against the same library
    exchanged = [dict(entry, c_rise=entry["c_fall"], c_fall=entry["c_rise"]) for entry in rows]
    problems, _ = checks.order_problems(parsed_library, exchanged)
    assert problems
    # a library written from surrogates with the edges exchanged, against the runs
    parsed_swapped = written(tmp_path, fake_models(change=swapped), "swapped.lib")
    problems, _ = checks.order_problems(parsed_swapped, rows)
    assert problems


def split_curves(share):
    """Curves whose rise and fall differ by a share of their mean, rise the greater on half of
    the pins and fall on the other half."""
    def curves(pin, condition):
        mean = rise_fall(pin, condition)[0]
        sign = 1 if pins.DRIVEN.index(pin) % 2 else -1
        return mean * (1 + sign * share / 2), mean * (1 - sign * share / 2)
    return curves


def test_order_threshold_just_inside_and_past(tmp_path):
    for share, name in ((0.014, "inside.lib"), (0.016, "past.lib")):
        curves = split_curves(share)
        rows = direct_rows(curves=curves)
        parsed_library = written(tmp_path, fake_models(curves=curves), name)
        problems, compared = checks.order_problems(parsed_library, rows)
        assert not problems
        assert compared == (0 if share < checks.ORDER_THRESHOLD else len(rows))


def test_order_check_compares_every_corner_with_its_liberty(tmp_path, monkeypatch, capsys):
    use_models(monkeypatch)
    write_sweep()
    checks.check_order(FakeContext(tmp_path))
    out = capsys.readouterr().out
    for name in CORNER_NAMES:
        assert f"rise and fall order at {name}: " in out
        assert release.staged_path(str(tmp_path / "build"), name) in out
    assert "rise and fall order check passed" in out


def test_order_check_fails_at_a_corner_where_no_run_differs_enough(tmp_path, monkeypatch, capsys):
    def equal_at_low(pin, condition):
        rise, fall = rise_fall(pin, condition)
        return (rise, rise) if condition.vccd == LOW.vccd else (rise, fall)
    use_models(monkeypatch, fake_models(curves=equal_at_low))
    write_sweep(rows=sweep_rows(curves=equal_at_low))
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_order(FakeContext(tmp_path))
    assert str(failure.value).splitlines()[1:] \
        == [f"  {LOW.name}: no run differs enough to judge the order"]
    assert f"rise and fall order at {LOW.name}: 0 runs differ" in capsys.readouterr().out


def test_order_check_takes_the_extracted_rows_of_a_views_table(tmp_path, monkeypatch, capsys):
    header, extracted, rows = mixed_table()
    table.write_table(stored_files.table_path(CORNER.name), header, rows)
    write_sweep()
    found = checks.direct_runs(CORNER)
    sweep_at_corner = [entry for entry in parsed(sweep_rows())
                       if (entry["vccd"], entry["temp"]) == (CORNER.vccd, CORNER.temp)]
    assert len(found) == len(sweep_at_corner) + len(extracted)
    assert {entry.get("view", "extracted") for entry in found} == {"extracted"}
    # the Liberty hold-out points at LOW and the start points at both ends of its index
    assert len(checks.direct_runs(LOW)) == len(liberty_points()) // 2 \
        + len(sweep.CORNER_ENDS) * len(pins.DRIVEN)

    use_models(monkeypatch)
    checks.check_order(FakeContext(tmp_path))
    assert "rise and fall order check passed" in capsys.readouterr().out

    # the other views' middles leave the views build's refinement alone
    middle = round(math.sqrt(1.0 * 1.5), 4)
    far = [row("OUT", middle, role="middle", view=view, rise=100.0) for view in ("devices", "schematic")]
    assert build.interval_misses(header, far + rows) == []
    assert build.interval_misses(header, far + rows + [row("OUT", middle, role="middle", rise=100.0)])


# CAPACITANCE ATTRIBUTES AGAINST THE SURROGATES

def value_check(parsed_library, models=None, corner=CORNER):
    models = models or fake_models()
    problems, compared = [], 0
    for pin in pins.DRIVEN:
        found, count = checks.value_problems(parsed_library, list(INDEX), models[pin], corner, pin)
        problems += found
        compared += count
    return problems, compared


def test_value_check_catches_ranges_from_the_wrong_figure(tmp_path):
    problems, compared = value_check(written(tmp_path))
    assert compared == (7 + 4 * len(INDEX)) * len(pins.DRIVEN) and not problems
    # a library whose ramp figures were built from C1: its ranges no longer match the surrogates
    wrong = fake_models(change=lambda figures: dict(figures, c_rise=2 * figures["c1_rise"],
                                                    c_fall=2 * figures["c1_fall"]))
    problems, _ = value_check(written(tmp_path, wrong, "wrong.lib"))
    assert any("range" in problem for problem in problems)


def test_value_check_catches_c_rise_written_as_capacitance(tmp_path):
    text = write_liberty(tmp_path / "good.lib").read_text()
    pattern = re.compile(r"(\tcapacitance : )[^;]+(;\n\t+rise_capacitance : )([^;]+);")
    bad, count = pattern.subn(r"\g<1>\g<3>\g<2>\g<3>;", text)
    assert count == len(pins.DRIVEN)
    (tmp_path / "bad.lib").write_text(bad)
    problems, _ = value_check(read_library(str(tmp_path / "bad.lib")))
    assert sorted(problem.split()[0] for problem in problems) == sorted(pins.DRIVEN)
    assert all(" capacitance:" in problem for problem in problems)


def test_value_check_catches_receiver_halves_exchanged(tmp_path):
    exchanged = fake_models(change=lambda figures: dict(figures, c1_rise=figures["c2_rise"],
                                                        c2_rise=figures["c1_rise"]))
    problems, _ = value_check(written(tmp_path, exchanged, "swapped.lib"))
    assert {problem.split()[0] for problem in problems} == set(pins.DRIVEN)
    assert all("receiver_capacitance" in problem for problem in problems)


def test_value_check_catches_a_receiver_index_that_is_not_the_tables(tmp_path):
    text = write_liberty(tmp_path / "good.lib").read_text()
    start = text.index("receiver_capacitance1_rise")
    bad = text[:start] + text[start:].replace('index_1 ("0.01, 0.03,', 'index_1 ("0.01, 0.031,', 1)
    assert bad != text
    (tmp_path / "bad.lib").write_text(bad)
    problems, _ = value_check(read_library(str(tmp_path / "bad.lib")))
    assert len(problems) == 1 and "index" in problems[0]


def test_value_check_catches_ranges_from_the_second_index_point(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "min", lambda values: values[1], raising=False)
    monkeypatch.setattr(liberty, "max", lambda values: values[1], raising=False)
    problems, _ = value_check(written(tmp_path))
    assert {problem.split()[0] for problem in problems} == set(pins.DRIVEN)
    assert all("range" in problem for problem in problems)


def extremes_inside(pin, condition):
    """OUT's C_rise has its greatest before its least, OE_N's C_fall its least before its
    greatest, both inside the index."""
    rise, fall = rise_fall(pin, condition)
    scale = scale_at(condition)
    if pin == "OUT":
        rise = scale * bound.interpolate(INDEX, (10.2, 10.51, 10.3, 9.92, 10.05, 10.21, 10.1),
                                         condition.tr_ns)
    elif pin == "OE_N":
        fall = scale * bound.interpolate(INDEX, (7.71, 7.52, 7.65, 7.83, 7.98, 7.80, 7.9),
                                         condition.tr_ns)
    return rise, fall


def test_value_check_takes_the_least_and_greatest_value_in_either_order(tmp_path, monkeypatch):
    models = fake_models(curves=extremes_inside)
    parsed_library = written(tmp_path, models)
    problems, _ = value_check(parsed_library, models)
    assert not problems
    figures = checks.measured_figures(parsed_library, "lib.lib")
    assert figures["OUT"]["rise_capacitance_range"] == (0.00992, 0.01051)
    assert figures["OE_N"]["fall_capacitance_range"] == (0.00752, 0.00798)

    # a writer that takes the first and the last value
    monkeypatch.setattr(liberty, "min", lambda values: values[0], raising=False)
    monkeypatch.setattr(liberty, "max", lambda values: values[-1], raising=False)
    problems, _ = value_check(written(tmp_path, models, "first_last.lib"), models)
    named = {tuple(problem.split()[:3]) for problem in problems}
    assert ("OUT", "rise_capacitance_range", "low") in named
    assert ("OUT", "rise_capacitance_range", "high") in named
    assert ("OE_N", "fall_capacitance_range", "low") in named
    assert ("OE_N", "fall_capacitance_range", "high") in named


def test_printed_value_just_inside_and_past_half_a_unit():
    expected = 0.0104693
    unit = 1e-7
    assert checks.printed_from(expected, 0.0104693)
    assert checks.printed_from(expected, expected + 0.49 * unit)
    assert not checks.printed_from(expected, expected + 0.51 * unit)
    assert not checks.printed_from(expected, expected - 0.51 * unit)
    assert checks.printed_from(0.01046935, float(liberty.number(0.01046935)))


def test_value_check_compares_every_corner_with_the_surrogates(tmp_path, monkeypatch, capsys):
    use_models(monkeypatch)
    write_sweep()
    checks.check_values(FakeContext(tmp_path))
    out = capsys.readouterr().out
    per_corner = (7 + 4 * len(INDEX)) * len(pins.DRIVEN)
    assert f"capacitance attributes: {len(CORNER_NAMES) * per_corner} values compared" in out
    assert "capacitance attribute check passed" in out

    # the writer's ranges from the second index point, at every corner
    monkeypatch.setattr(liberty, "min", lambda values: values[1], raising=False)
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_values(FakeContext(tmp_path))
    named = {line.split()[0] for line in str(failure.value).splitlines()[1:]}
    assert named == {f"{name}:" for name in CORNER_NAMES}


def test_value_check_fails_without_the_typical_transition(tmp_path, monkeypatch):
    use_models(monkeypatch)
    write_sweep()
    # the Liberty is written on the release index, so a release index without 0.1 ns
    monkeypatch.setattr(holdout, "RELEASE_INDEX", tuple(tr for tr in INDEX if tr != 0.1))
    with pytest.raises(checks.CheckFailed, match="typical transition 0.1 ns"):
        checks.check_values(FakeContext(tmp_path))


# PROCESS BUILD

def test_process_build_writes_the_table_models_and_every_corner_liberty(tmp_path, monkeypatch,
                                                                         capsys):
    models = use_models(monkeypatch)
    monkeypatch.setattr(surrogate, "fit_pin", lambda rows, pin, thetas=None: models[pin])
    out = io.StringIO()
    printed_at_first_run = []

    def outcome(point):
        if not printed_at_first_run:
            printed_at_first_run.append(out.getvalue())
        return world_outcome(point)
    context = FakeContext(tmp_path, outcomes=outcome)
    path, libraries = build.process_build(context, "test", out=out)

    plan = printed_at_first_run[0]
    assert f"samplecap: plan for process {PROCESS} on 2 workers, corners {', '.join(CORNER_NAMES)}" \
        in plan
    assert f"samplecap: plan: hold-out {len(surrogate_points()) + len(liberty_points())} runs, " \
           f"start {len(sweep.start_conditions(PROCESS)) * len(pins.DRIVEN)} runs" in plan
    assert context.stages == ["start", "hold-out"]

    assert path == stored_files.sweep_table_path(PROCESS)
    header, rows = table.read_sweep_table(path)
    assert header["process"] == PROCESS and header["corners"] == " ".join(CORNER_NAMES)
    assert header["index"] == " ".join(f"{tr:g}" for tr in INDEX)
    assert header["unchecked_intervals"] == "none"
    assert all(header[name] == value for name, value in context_hashes().items())
    assert build.rule_problems(header) == []
    for pin in pins.DRIVEN:
        reason, attempts, failed, deviation = header[f"sampling_{pin}"].split()
        assert (reason, attempts, failed, float(deviation)) == \
            ("deviation", str(len(sweep.start_conditions(PROCESS))), "0", 0.0)
    roles = [entry["role"] for entry in rows]
    assert roles.count("holdout") == len(surrogate_points()) + len(liberty_points())
    assert roles.count("start") == len(sweep.start_conditions(PROCESS)) * len(pins.DRIVEN)
    assert len(roles) == len(rows)

    # the hyperparameters are committed beside the table
    with open(stored_files.models_path(PROCESS)) as handle:
        saved = json.load(handle)
    assert saved["process"] == PROCESS and saved["training_sha256"] == surrogate.rows_hash(rows)
    assert libraries == {name: release.liberty_path(context.build_dir, name) for name in CORNER_NAMES}
    assert all(os.path.exists(library) for library in libraries.values())
    assert not any(os.path.exists(release.staged_path(context.build_dir, name))
                   for name in CORNER_NAMES)
    assert "unseen-point check passed" in capsys.readouterr().out


def test_process_build_fails_when_a_liberty_misses_a_holdout_run(tmp_path, monkeypatch):
    outcome = missing_pad_at_low(monkeypatch)
    point = liberty_point("PAD", LOW, "1-1.5")
    with pytest.raises(checks.CheckFailed) as failure:
        build.process_build(FakeContext(tmp_path, outcomes=outcome), "test", out=io.StringIO())
    lines = str(failure.value).splitlines()
    assert len(lines) == 2 and lines[1].startswith(
        f"  {LOW.name}: PAD at {point.tr_ns:g} ns (holdout): c_rise measured")


def test_a_failed_gate_leaves_no_liberty_in_build_lib(tmp_path, monkeypatch):
    outcome = missing_pad_at_low(monkeypatch)
    context = FakeContext(tmp_path, outcomes=outcome)
    # Liberty of an earlier build that passed
    for name in CORNER_NAMES:
        os.makedirs(os.path.dirname(release.liberty_path(context.build_dir, name)))
        write_liberty(release.liberty_path(context.build_dir, name), corner=corners.corner(name))
    with pytest.raises(checks.CheckFailed):
        build.process_build(context, "test", out=io.StringIO())
    assert not any(os.path.exists(release.liberty_path(context.build_dir, name))
                   for name in CORNER_NAMES)
    assert os.path.exists(release.staged_path(context.build_dir, LOW.name))


def missing_pad_at_low(monkeypatch, factor=1.06):
    models = use_models(monkeypatch)
    monkeypatch.setattr(surrogate, "fit_pin", lambda rows, pin, thetas=None: models[pin])
    point = liberty_point("PAD", LOW, "1-1.5")

    def outcome(found):
        result = world_outcome(found)
        if (found.label, found.pin, found.tr_ns) == (LOW.name, "PAD", point.tr_ns):
            result.figures["c_rise"] *= factor
        return result
    return outcome


# A measured C_rise 1.06 times the written one: 0.06 / 1.06 of the measured value, which is 5.66
# percent, and 1.13 of the 5 percent bound
PAD_MISS = "5.66 percent, 1.13 of the bound"


def test_a_listed_corner_that_misses_is_left_out(tmp_path, monkeypatch, listed, capsys):
    listed[LOW.name] = f"model misses: PAD at 1.2 ns ({PAD_MISS}) in samplecap build"
    outcome = missing_pad_at_low(monkeypatch)
    context = FakeContext(tmp_path, outcomes=outcome)
    _, libraries = build.process_build(context, "test", out=io.StringIO())
    assert list(libraries) == [CORNER.name]
    assert os.path.exists(release.liberty_path(context.build_dir, CORNER.name))
    assert not os.path.exists(release.liberty_path(context.build_dir, LOW.name))
    out = capsys.readouterr().out
    assert f"{LOW.name} is left out of the written library" in out
    assert f"unseen-point check passed for {CORNER.name}" in out


@pytest.mark.parametrize("reason", ["model misses: 5.67 percent, 1.13 of the bound",
                                    "model misses: 5.66 percent, 1.14 of the bound",
                                    "model misses: 1.13 of the bound",
                                    f"model misses: {PAD_MISS}, and before {PAD_MISS}"],
                         ids=["percent", "share", "none", "twice"])
def test_the_pending_row_of_a_left_out_corner_states_its_measured_error(tmp_path, monkeypatch,
                                                                        listed, reason):
    listed[LOW.name] = reason
    outcome = missing_pad_at_low(monkeypatch)
    context = FakeContext(tmp_path, outcomes=outcome)
    with pytest.raises(checks.CheckFailed) as failure:
        build.process_build(context, "test", out=io.StringIO())
    text = str(failure.value)
    assert f"{LOW.name}: its pending row " in text and PAD_MISS in text
    assert not os.path.exists(release.liberty_path(context.build_dir, CORNER.name))


def test_a_listed_corner_that_no_longer_misses_fails(tmp_path, monkeypatch, listed):
    listed[LOW.name] = f"model misses: {PAD_MISS}"
    models = use_models(monkeypatch)
    monkeypatch.setattr(surrogate, "fit_pin", lambda rows, pin, thetas=None: models[pin])
    with pytest.raises(checks.CheckFailed, match=f"{LOW.name} stands on the pending list, but none "
                                                 f"of its measured hold-out points misses"):
        build.process_build(FakeContext(tmp_path, outcomes=world_outcome), "test",
                            out=io.StringIO())


def test_listed_corners_are_read_from_the_pending_list(tmp_path, monkeypatch):
    monkeypatch.setattr(release, "pending_corners", READ_PENDING)
    path = tmp_path / "pending"
    path.write_text("# rows\n\ngpiov2:liberty:nokit_025C_1v40/present    misses: 1.00 percent\n"
                    "gpiov2:liberty:nokit_100C_1v40    no item\n"
                    "gpiov2:logic:nokit_n40C_1v95/present    another check\n"
                    "gpiov2:liberty:nokit_n40C_1v95/present\n"
                    "samplecap:sram    not built yet\n")
    assert READ_LISTED(str(path)) == {"nokit_025C_1v40", "nokit_n40C_1v95"}
    assert READ_PENDING(str(path)) == {"nokit_025C_1v40": "misses: 1.00 percent",
                                       "nokit_n40C_1v95": ""}
    with pytest.raises(build.BuildFailed, match="pending list .* not read"):
        READ_LISTED(str(tmp_path / "missing"))


# A LISTED CORNER NEEDS A MEASURED MISS WITH COMPLETE DATA

def low_fresh(share_factor=1.0, failed=False):
    """A fresh run at LOW's first fresh point: as the formula, scaled, or failed."""
    corner_name, pin, condition = next(entry for entry in fresh_points() if entry[0] == LOW.name)
    entry = {"pin": pin, "tr_ns": condition.tr_ns, "role": "fresh",
             "status": "failed" if failed else "ok", "message": FAILURE if failed else ""}
    if not failed:
        entry.update({name: value * share_factor for name, value in
                      figures_of(*rise_fall(pin, condition)).items()})
    return {corner_name: [entry]}


def staged_liberty(tmp_path):
    paths = {}
    for corner in CORNER_LIST:
        paths[corner.name] = str(write_liberty(tmp_path / f"{corner.name}.lib", corner=corner))
    return paths


def test_deleted_holdout_rows_fail_at_a_listed_corner(tmp_path, listed):
    listed[LOW.name] = f"model misses: {PAD_MISS}"
    dropped = {(pin, condition) for pin, condition in liberty_points()
               if condition.vccd == LOW.vccd}
    rows = parsed(sweep_rows(dropped=dropped))
    with pytest.raises(checks.CheckFailed) as failure:
        checks.holdout_gates(fake_models(), rows, staged_liberty(tmp_path), PROCESS,
                             low_fresh(1.06), listed)
    text = str(failure.value)
    assert text.count(f"Liberty hold-out point of {LOW.name} missing from the table") \
        == len(dropped)


def test_a_listed_corner_whose_only_problem_is_a_failed_fresh_run_fails(tmp_path, listed):
    listed[LOW.name] = f"model misses: {PAD_MISS}"
    with pytest.raises(checks.CheckFailed) as failure:
        checks.holdout_gates(fake_models(), parsed(sweep_rows()), staged_liberty(tmp_path),
                             PROCESS, low_fresh(failed=True), listed)
    text = str(failure.value)
    assert f"{LOW.name} stands on the pending list, but none of its measured hold-out points " \
           f"misses" in text
    assert f"(fresh): run failed, so it cannot be judged: {FAILURE}" in text


def test_a_listed_corner_with_a_measured_miss_and_complete_data_is_left_out(tmp_path, listed,
                                                                          capsys):
    _, pin, condition = next(entry for entry in fresh_points() if entry[0] == LOW.name)
    measured = low_fresh(1.06)[LOW.name][0]
    written_value = figures_of(*rise_fall(pin, condition))["c1_rise"]
    error = checks.error_text(bound.bound_error(measured["c1_rise"], written_value),
                              measured["c1_rise"], written_value)
    assert error == PAD_MISS
    listed[LOW.name] = f"model misses: {error}"
    left_out = checks.holdout_gates(fake_models(), parsed(sweep_rows()), staged_liberty(tmp_path),
                                    PROCESS, low_fresh(1.06), listed)
    assert left_out == {LOW.name}
    assert f"unseen-point check passed for {CORNER.name}" in capsys.readouterr().out


# CI BUILD

def test_ci_build_recomputes_the_posteriors_writes_every_corner_and_runs_the_ci_sample(
        tmp_path, monkeypatch, capsys):
    models = use_models(monkeypatch)
    loaded = []
    monkeypatch.setattr(surrogate, "load_models",
                        lambda path, rows, process, pin_names=None, base=None:
                        loaded.append(path) or models)
    monkeypatch.setattr(surrogate, "fit_all", lambda *args, **kwargs: pytest.fail("optimised"))
    monkeypatch.setattr(surrogate, "fit_pin", lambda *args, **kwargs: pytest.fail("optimised"))
    write_sweep()
    context = FakeContext(tmp_path, outcomes=world_outcome)
    out = io.StringIO()
    paths = build.ci_process_build(context, "test", out=out)

    assert loaded == [stored_files.models_path(PROCESS)]
    assert paths == {name: release.liberty_path(context.build_dir, name) for name in CORNER_NAMES}
    assert all(os.path.exists(library) for library in paths.values())

    # one pool of the reproduction rows and the fresh points, never from the cache
    assert context.stages == ["CI sample"] and context.use_cache == [False]
    sample = len(checks.REPRODUCTION_SAMPLE[PROCESS])
    assert [(point.pin, Condition(point.tr_ns, point.vccd, point.temp))
            for point in context.points[:sample]] \
        == [(pin, sample_condition(pin)) for pin, _ in checks.REPRODUCTION_SAMPLE[PROCESS]]
    assert [(point.label, point.pin, Condition(point.tr_ns, point.vccd, point.temp))
            for point in context.points[sample:]] == fresh_points()
    assert f"CI sample of {sample + len(fresh_points())} runs: {sample} reproduction rows " \
           f"and {len(fresh_points())} fresh Liberty hold-out points" in out.getvalue()
    printed = capsys.readouterr().out
    assert "reproduction check passed" in printed and "unseen-point check passed" in printed


def test_ci_build_names_a_reproduction_miss_and_a_fresh_miss(tmp_path, monkeypatch):
    use_models(monkeypatch)
    write_sweep()
    corner_name, pin, condition = fresh_points()[1]

    def outcome(point):
        result = world_outcome(point)
        if (point.label, point.pin) == (f"{PROCESS} sweep", "OUT"):
            result.figures["c1_fall"] *= 1.006
        if (point.label, point.pin) == (corner_name, pin):
            result.figures["c2_rise"] *= 1.06
        return result
    context = FakeContext(tmp_path, outcomes=outcome)
    with pytest.raises(build.BuildFailed) as failure:
        build.ci_process_build(context, "test", out=io.StringIO())
    text = str(failure.value)
    assert f"reproduction missed:\n  OUT at {sample_condition('OUT').label()} c1_fall: " \
           f"rerun" in text
    assert f"unseen-point check missed:\n  {corner_name}: {pin} at {condition.tr_ns:g} ns (fresh): " \
           f"c2_rise measured" in text
    assert not os.path.exists(os.path.join(context.build_dir, "lib"))


def test_ci_build_fails_on_a_measurement_code_hash_mismatch(tmp_path, monkeypatch):
    use_models(monkeypatch)
    write_sweep(header=sweep_header(measurement_code_sha256="0" * 64))
    context = FakeContext(tmp_path, outcomes=world_outcome)
    with pytest.raises(build.BuildFailed) as failure:
        build.ci_process_build(context, "test", out=io.StringIO())
    assert "measurement_code_sha256 (table " + "0" * 64 + ", now measurement_code_sha256 of the " \
           "sources)" in str(failure.value)
    assert context.stages == []
    assert not os.path.exists(os.path.join(context.build_dir, "staging"))


@pytest.mark.parametrize("name, value", [("attempt_limit", "39"), ("attempt_limit", "41"),
                                         ("deviation_limit", "0.21"), ("batch", "three"),
                                         ("start_seed", "8"), ("corner_ends", "0.01 1"),
                                         ("corner_ends", None), ("holdout_seed", None)])
def test_ci_build_fails_when_the_tables_sampling_rules_are_not_the_samplers(tmp_path, monkeypatch,
                                                                           name, value):
    use_models(monkeypatch)
    write_sweep(header=sweep_header(**{name: value}))
    context = FakeContext(tmp_path, outcomes=world_outcome)
    with pytest.raises(build.BuildFailed) as failure:
        build.ci_process_build(context, "test", out=io.StringIO())
    expected = dict(build.TABLE_RULES)[name]
    assert str(failure.value) == f"the table's sampling rules differ from the sampler's: " \
                                 f"{name} (table {value}, sampler {expected})"
    assert context.stages == []


def test_ci_build_fails_when_the_tables_index_is_not_the_refinement_of_its_models(tmp_path,
                                                                                 monkeypatch):
    use_models(monkeypatch)
    refined = INDEX[:3] + (0.1732,) + INDEX[3:]
    for index, unchecked in ((refined, "none"), (INDEX, "0.01-0.03")):
        write_sweep(header=sweep_header(index=" ".join(f"{tr:g}" for tr in index),
                                        unchecked_intervals=unchecked))
        context = FakeContext(tmp_path, outcomes=world_outcome)
        with pytest.raises(build.BuildFailed) as failure:
            build.ci_process_build(context, "test", out=io.StringIO())
        text = str(failure.value)
        assert text.startswith("the table's index is not the refinement of its models: ")
        assert ("index (table 0.01 0.03 0.1 0.1732" in text) == (index == refined)
        assert ("unchecked_intervals (table 0.01-0.03, refinement none)" in text) \
            == (unchecked != "none")
        assert context.stages == []


def test_ci_build_checks_the_netlist_hash_of_the_sweep_table(tmp_path, monkeypatch):
    use_models(monkeypatch)
    name = "netlist_sha256_extracted"
    for changed in (sweep_header(**{name: "0" * 64}), sweep_header(**{name: None})):
        write_sweep(header=changed)
        with pytest.raises(build.BuildFailed) as failure:
            build.ci_process_build(FakeContext(tmp_path, outcomes=world_outcome), "test",
                                   out=io.StringIO())
        text = str(failure.value)
        assert f"{name} (table {changed.get(name)}, now {netlist_hash('extracted')})" in text
        assert text.count("netlist_sha256") == 1


def test_ci_build_checks_the_netlist_hash_of_every_view_of_a_views_table(tmp_path, monkeypatch):
    use_models(monkeypatch)
    write_sweep()
    header, rows = table_of()
    views_path = stored_files.table_path(CORNER.name)
    table.write_table(views_path, header, rows)
    build.ci_process_build(FakeContext(tmp_path, outcomes=world_outcome), "test", out=io.StringIO())

    for view in VIEWS:
        name = f"netlist_sha256_{view}"
        for changed in (dict(header, **{name: "0" * 64}),
                        {key: value for key, value in header.items() if key != name}):
            table.write_table(views_path, changed, rows)
            context = FakeContext(tmp_path, outcomes=world_outcome)
            with pytest.raises(build.BuildFailed) as failure:
                build.ci_process_build(context, "test", out=io.StringIO())
            text = str(failure.value)
            assert f"{CORNER.name}.csv: {name} (table {changed.get(name)}, now {netlist_hash(view)})" \
                in text
            assert text.count("netlist_sha256") == 1
            assert context.stages == []


# THE COMMITTED TABLE'S RUNS

def test_a_build_takes_the_runs_of_a_committed_table_made_by_the_current_sources(tmp_path,
                                                                                monkeypatch):
    models = use_models(monkeypatch)
    monkeypatch.setattr(surrogate, "fit_pin", lambda rows, pin, thetas=None: models[pin])
    first = FakeContext(tmp_path, outcomes=world_outcome)
    path, _ = build.process_build(first, "test", out=io.StringIO())
    with open(path) as handle:
        made = handle.read()

    # every run is taken from the table, and the table is written again unchanged
    again = FakeContext(tmp_path)
    out = io.StringIO()
    build.process_build(again, "test", out=out)
    assert again.stages == [] and again.points == []
    with open(path) as handle:
        assert handle.read() == made
    assert f"its {len(table.read_sweep_table(path)[1])} runs are taken" in out.getvalue()

    with open(stored_files.record_path(PROCESS)) as handle:
        record = handle.read().splitlines()
    assert record[1] == f"jobs = {again.jobs}"
    start = len(sweep.start_conditions(PROCESS)) * len(pins.DRIVEN)
    assert f"stage start points = 0 s, 0 runs measured, {start} taken from the committed table, " \
           f"0 from the cache" in record

    # --fresh measures every run again
    fresh = FakeContext(tmp_path, outcomes=world_outcome)
    build.process_build(fresh, "test", out=io.StringIO(), fresh=True)
    assert fresh.stages == ["start", "hold-out"]
    with open(stored_files.record_path(PROCESS)) as handle:
        record = handle.read()
    assert f"stage start points = 0 s, {start} runs measured, 0 taken from the committed table, " \
           f"0 from the cache" in record
    assert record.startswith("# written by test beside char/tt.csv")

    # a table made by other sources is not taken
    current = context_hashes()["measurement_code_sha256"]
    with open(path, "w") as handle:
        handle.write(made.replace(f"measurement_code_sha256 = {current}",
                                  "measurement_code_sha256 = " + "0" * 64))
    other = FakeContext(tmp_path, outcomes=world_outcome)
    out = io.StringIO()
    build.process_build(other, "test", out=out)
    assert other.stages == ["start", "hold-out"]
    assert "was made by other sources (measurement_code_sha256" in out.getvalue()


def test_a_committed_failed_run_is_taken_as_a_failure(tmp_path, monkeypatch):
    models = use_models(monkeypatch)
    monkeypatch.setattr(surrogate, "fit_pin", lambda rows, pin, thetas=None: models[pin])
    point = surrogate_points("SLOW")[0][1]

    def one_fails(found):
        if found.pin == "SLOW" and Condition(found.tr_ns, found.vccd, found.temp) == point:
            return Outcome(False, message=WORKER_DEATH)
        return world_outcome(found)
    with pytest.raises(checks.CheckFailed):
        build.process_build(FakeContext(tmp_path, outcomes=one_fails), "test", out=io.StringIO())
    again = FakeContext(tmp_path)
    with pytest.raises(checks.CheckFailed) as failure:
        build.process_build(again, "test", out=io.StringIO())
    assert again.stages == []
    assert f"SLOW at {point.label()}: hold-out run failed, so it cannot be judged: " \
           f"{WORKER_DEATH}" in str(failure.value)


def test_a_context_takes_a_committed_run_by_its_deck_key_before_the_cache(tmp_path, monkeypatch):
    monkeypatch.setattr(engine_context, "Ngspice", lambda: SimpleNamespace(version="ngspice-test"))
    monkeypatch.setattr(engine_context.runner, "run_points",
                        lambda *args, **kwargs: pytest.fail("a committed run was measured"))
    context = build.Context(CORNER.name, 1, str(tmp_path / "build"), False)
    point = context.sweep_point("OUT", sweep.start_conditions(PROCESS)[0])
    key = context.key(point)[0]
    taken = Outcome(True, {"c_rise": 1.0})
    outcomes, keys = context.run([point], committed={key[:table.DECK_KEY_DIGITS]: taken})
    assert outcomes == [taken] and keys == [key]
    other = {("f" if key[0] != "f" else "e") + key[1:table.DECK_KEY_DIGITS]: taken}
    with pytest.raises(pytest.fail.Exception):
        context.run([point], committed=other)


# MISSING OR GARBLED INPUTS

ALL_TABLE_CHECKS = (checks.check_values, checks.check_order, checks.check_unseen, checks.check_kit,
                    checks.check_reproduce)


def test_a_missing_table_fails_cleanly(tmp_path, monkeypatch):
    use_models(monkeypatch)
    path = stored_files.sweep_table_path(PROCESS)
    with pytest.raises(ProjectError) as failure:
        build.ci_process_build(FakeContext(tmp_path, outcomes=world_outcome), "test",
                               out=io.StringIO())
    assert path in str(failure.value) and "missing" in str(failure.value)
    for check in ALL_TABLE_CHECKS:
        with pytest.raises(checks.CheckFailed) as failure:
            check(FakeContext(tmp_path))
        assert str(failure.value) == f"measurement table not read: sweep table {path} is missing " \
                                     "(samplecap build writes it)"


@pytest.mark.parametrize("garble", ["nan", "status", "role", "no process"])
def test_a_garbled_table_fails_the_checks_cleanly(tmp_path, monkeypatch, garble):
    use_models(monkeypatch)
    path = write_sweep(header=sweep_header(process=None) if garble == "no process" else None)
    with open(path) as handle:
        text = handle.read()
    first = sweep_rows()[0]
    garbled = {"nan": text.replace(f",ok,{first['c_rise']},", ",ok,nan,", 1),
               "status": text.replace(",ok,", ",maybe,", 1),
               "role": text.replace(",holdout,", ",held,", 1), "no process": text}[garble]
    assert (garbled != text) == (garble != "no process")
    with open(path, "w") as handle:
        handle.write(garbled)
    for check in ALL_TABLE_CHECKS:
        with pytest.raises(checks.CheckFailed, match="measurement table not read: .*tt.csv"):
            check(FakeContext(tmp_path))


def test_unreadable_holdout_points_fail_the_checks_and_the_build(tmp_path, monkeypatch):
    def unreadable(path=None, kind="liberty"):
        raise holdout.HoldoutError("holdout.toml: no [[liberty]] rows")
    use_models(monkeypatch)
    write_sweep()
    monkeypatch.setattr(holdout, "load_holdout", unreadable)
    with pytest.raises(checks.CheckFailed, match="hold-out points not read: holdout.toml: no"):
        checks.check_unseen(FakeContext(tmp_path))
    context = FakeContext(tmp_path, outcomes=world_outcome)
    with pytest.raises(build.BuildFailed, match="hold-out points not read: holdout.toml: no"):
        build.process_build(context, "test", out=io.StringIO())
    assert context.stages == []


@pytest.mark.parametrize("case", ["missing", "not JSON", "other rows", "other scikit-learn"])
def test_checks_and_ci_build_fail_clearly_without_the_committed_models(tmp_path, case):
    write_sweep()
    context = FakeContext(tmp_path)
    path = stored_files.models_path(PROCESS)
    if case == "not JSON":
        with open(path, "w") as handle:
            handle.write('{"process": "tt", ')
    elif case == "other rows":
        condition = sweep.start_conditions(PROCESS)[0]
        other = parsed(sweep_rows(changes={("OUT", condition): {"c_rise": 1.0}}))
        surrogate.save_models(fake_models(), other, path, PROCESS)
    elif case == "other scikit-learn":
        surrogate.save_models(fake_models(), parsed(sweep_rows()), path, PROCESS)
        with open(path) as handle:
            data = json.load(handle)
        data["scikit_learn"] = "0.0.1"
        with open(path, "w") as handle:
            json.dump(data, handle)
    expected = {"missing": "are missing", "not JSON": "cannot be read",
                "other rows": "fitted to other rows than the table's",
                "other scikit-learn": "fitted with scikit-learn 0.0.1"}[case]
    for check in (checks.check_unseen, checks.check_order, checks.check_values, checks.check_kit):
        with pytest.raises(checks.CheckFailed) as failure:
            check(context)
        text = str(failure.value)
        assert text.startswith("surrogates not loaded: ") and path in text and expected in text
    with pytest.raises(build.BuildFailed) as failure:
        build.ci_process_build(context, "test", out=io.StringIO())
    assert str(failure.value).startswith("surrogates not loaded: ") and expected in str(failure.value)
    assert not os.path.exists(os.path.join(context.build_dir, "lib"))
    assert not os.path.exists(os.path.join(context.build_dir, "staging"))


def test_a_garbled_views_table_fails_the_order_check(tmp_path, monkeypatch):
    use_models(monkeypatch)
    write_sweep()
    header, rows = table_of()
    path = stored_files.table_path(CORNER.name)
    table.write_table(path, header, rows)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace(",ok,", ",maybe,", 1))
    with pytest.raises(checks.CheckFailed, match=f"views table not read: {re.escape(path)}"):
        checks.check_order(FakeContext(tmp_path))


# PROGRESS

class FakeWorker:
    def __init__(self, procedure, netlist, models):
        pass

    def run(self, point):
        return Outcome(True, {curve: 10.0 + number for number, curve in enumerate(liberty.CURVES)})


def fresh_outcomes(shift=0.0):
    """A stand-in for the fresh loads: the FakeWorker's figures, moved by a share."""
    def loads(context, targets):
        figures = FakeWorker(None, None, None).run(None).figures
        moved = {name: value * (1 + shift) for name, value in figures.items()}
        return {number: Outcome(True, dict(moved)) for number in range(len(targets))}
    return loads


def test_alter_prints_progress_before_and_after_each_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(checks, "Worker", FakeWorker)
    monkeypatch.setattr(checks, "fresh_loads", fresh_outcomes())
    checks.check_alter(FakeContext(tmp_path))
    captured = capsys.readouterr()
    progress = [line for line in captured.err.splitlines() if line.startswith("samplecap: alter: ")]
    assert len(progress) == 6
    assert progress[0].startswith("samplecap: alter: run 1/3: OUT at 0.1 ns")
    assert progress[2].startswith("samplecap: alter: run 2/3: OUT at 0.3 ns, VCCD 1.7 V, altered")
    assert re.fullmatch(r"samplecap: alter: 3/3 runs, 0 failed, \d+ s", progress[-1])
    assert "alteration check passed" in captured.out


def test_alter_loads_each_target_in_a_worker_of_its_own(tmp_path, monkeypatch):
    seen = []

    def run_points(procedure, points, netlist, models, jobs, run_root, progress=True, stage="runs"):
        seen.append((len(points), jobs, stage))
        return {number: Outcome(True, {}) for number in range(len(points))}

    monkeypatch.setattr(checks.runner, "run_points", run_points)
    context = FakeContext(tmp_path)
    targets = [context.point("OUT", 0.3), context.point("DM[0]", 1.0)]
    assert set(checks.fresh_loads(context, targets)) == {0, 1}
    assert seen == [(2, 2, "alter, fresh loads")]


@pytest.mark.parametrize("shift, passes", ((0.9e-6, True), (1.1e-6, False)))
def test_alter_compares_the_altered_chain_with_the_fresh_loads(tmp_path, monkeypatch, capsys,
                                                               shift, passes):
    monkeypatch.setattr(checks, "Worker", FakeWorker)
    monkeypatch.setattr(checks, "fresh_loads", fresh_outcomes(shift))
    if passes:
        checks.check_alter(FakeContext(tmp_path))
        assert "alteration check passed" in capsys.readouterr().out
    else:
        with pytest.raises(checks.CheckFailed, match="alteration check missed"):
            checks.check_alter(FakeContext(tmp_path))


def test_alter_fails_without_a_fresh_load_or_when_the_loads_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(checks, "Worker", FakeWorker)
    monkeypatch.setattr(checks, "fresh_loads",
                        lambda context, targets: {0: FakeWorker(None, None, None).run(None)})
    missing = re.escape("alteration check: no fresh load of DM[0]")
    with pytest.raises(checks.CheckFailed, match=missing):
        checks.check_alter(FakeContext(tmp_path))

    def broken(context, targets):
        raise OSError("no run folder")

    monkeypatch.setattr(checks, "fresh_loads", broken)
    with pytest.raises(OSError, match="no run folder"):
        checks.check_alter(FakeContext(tmp_path))


class FakeSpice:
    def load(self, text):
        self.text = text

    def run_commands(self, commands):
        self.commands = commands

    def vector(self, name):
        return [2e-12]


def test_pad_deck_prints_progress_before_and_after_its_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(checks, "Ngspice", FakeSpice)
    monkeypatch.setattr(checks.deck, "render", lambda point, netlist, models: "* PAD deck\n.end\n")
    checks.check_pad_deck(FakeContext(tmp_path))
    captured = capsys.readouterr()
    progress = [line for line in captured.err.splitlines() if line.startswith("samplecap: pad-deck: ")]
    assert len(progress) == 2 and progress[0].startswith("samplecap: pad-deck: run 1/1: PAD")
    assert re.fullmatch(r"samplecap: pad-deck: 1/1 runs, 0 failed, \d+ s", progress[1])
    assert "driver off: PAD draws 2e-12 A" in captured.out
    # the deck is kept under the corner's name, so two corners checked beside each other keep
    # their own files
    path = tmp_path / "build" / "decks" / f"pad_driver_off_{CORNER.name}.sp"
    assert path.read_text() == "* PAD deck\n.end\n" and str(path) in captured.out


# NETLIST VIEWS

def test_context_prepares_the_liberty_view_unless_told(tmp_path, monkeypatch):
    monkeypatch.setattr(engine_context, "Ngspice", lambda: SimpleNamespace(version="ngspice-test"))
    folder = tmp_path / "build"
    for view in (None, "devices"):
        context = build.Context(CORNER.name, 1, str(folder), False, view=view)
        named = view or "extracted"
        assert context.view == named
        assert context.netlist == str(folder / "netlist" / named / f"{pins.CELL}.spice")
        assert context.netlist_summary == summary(named)
        netlist_names = [name for name in context.hashes if name.startswith("netlist_sha256")]
        assert netlist_names == [f"netlist_sha256_{named}"]
        assert context.hashes[netlist_names[0]] == netlist_hash(named)


def test_views_build_measures_every_view_and_writes_their_rows(tmp_path, monkeypatch):
    out = io.StringIO()
    printed_at_first_run, made = [], []

    def outcomes_of(view):
        def outcome(point):
            if not printed_at_first_run:
                printed_at_first_run.append(out.getvalue())
            return Outcome(True, view_figures(view, point.pin, point.tr_ns))
        return outcome

    def make_context(corner_name, jobs, build_dir, progress, view):
        made.append((corner_name, jobs, build_dir, view))
        context = FakeContext(tmp_path, outcomes=outcomes_of(view), view=view, jobs=jobs)
        contexts[view] = context
        return context

    monkeypatch.setattr(build, "Context", make_context)
    context = FakeContext(tmp_path, outcomes=outcomes_of("extracted"), jobs=3)
    contexts = {"extracted": context}
    path, header, rows = build.views_build(context, out=out)

    # the plan of every view and every preparation summary, before the first run
    plan = printed_at_first_run[0]
    for view in VIEWS:
        assert f"samplecap: plan, {view} view: " in plan
        for line in summary(view):
            assert f"netlist {view}: {line}" in plan
    assert made == [(CORNER.name, 3, context.build_dir, "devices"),
                    (CORNER.name, 3, context.build_dir, "schematic")]

    # stages named by view
    assert context.stages[0] == "extracted, index"
    assert context.stages[1] == "extracted, middles, round 1"
    assert context.stages[-2:] == ["extracted, side states", "extracted, hold-out"]
    assert contexts["devices"].stages == ["devices, index"]
    assert contexts["schematic"].stages == ["schematic, index"]

    # the views table holds every view, the other views on the final index
    assert path == stored_files.table_path(CORNER.name)
    index = table.index_of(header)
    assert set(build.VIEWS_BASE_INDEX) <= set(index)
    read_header, read_rows = table.read_table(path)
    assert read_header == header
    for view in VIEWS:
        assert header[f"netlist_sha256_{view}"] == netlist_hash(view)
        for number, line in enumerate(summary(view), 1):
            assert header[f"netlist_note_{view}_{number}"] == line
    assert {entry["view"] for entry in read_rows} == set(VIEWS)
    for view in ("devices", "schematic"):
        chosen = [entry for entry in read_rows if entry["view"] == view]
        assert sorted((entry["pin"], entry["tr_ns"]) for entry in chosen) \
            == sorted((pin, tr) for pin in pins.DRIVEN for tr in index)
        assert {entry["role"] for entry in chosen} == {"index"}
        assert chosen[0]["c_rise"] == pytest.approx(
            view_figures(view, chosen[0]["pin"], chosen[0]["tr_ns"])["c_rise"], rel=1e-6)

    # the Liberty hold-out points of the corner, and no Liberty
    held = [entry for entry in read_rows if entry["role"] == "holdout"]
    assert sorted((entry["pin"], entry["tr_ns"]) for entry in held) \
        == sorted((entry["pin"], entry["tr_ns"]) for entry in listed_holdout())
    typical = next(entry for entry in read_rows if (entry["view"], entry["pin"], entry["tr_ns"],
                                                    entry["role"]) == ("extracted", "OUT", 0.1, "index"))
    assert typical["c_rise"] == pytest.approx(view_figures("extracted", "OUT", 0.1)["c_rise"], rel=1e-6)
    assert not os.path.exists(os.path.join(context.build_dir, "lib"))


def test_views_build_refuses_code_hashes_that_differ_between_views(tmp_path):
    contexts = {view: FakeContext(tmp_path, view=view) for view in VIEWS}
    assert build.view_hashes(contexts) == hashes()
    contexts["schematic"].hashes = dict(contexts["schematic"].hashes, measurement_code_sha256="0" * 64)
    with pytest.raises(build.BuildFailed, match="measurement_code_sha256 changed .* for the schematic view"):
        build.view_hashes(contexts)


def test_report_refuses_a_views_table_without_extracted_rows():
    header, extracted, rows = mixed_table()
    others = [entry for entry in rows if entry["view"] != "extracted"]
    with pytest.raises(table.TableError, match="no rows of the extracted view"):
        report.results_text(CORNER.name, header, others, "test")


def test_order_check_refuses_a_views_table_without_extracted_rows(tmp_path, monkeypatch, capsys):
    header, extracted, rows = mixed_table()
    others = [entry for entry in rows if entry["view"] != "extracted"]
    table.write_table(stored_files.table_path(CORNER.name), header, others)
    write_sweep()
    use_models(monkeypatch)
    with pytest.raises(checks.CheckFailed, match="no rows of the extracted view"):
        checks.check_order(FakeContext(tmp_path))
    assert "passed" not in capsys.readouterr().out


def list_tables(text):
    """The list-tables of a page as rows of cells."""
    tables, current = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            current = []
            tables.append(current)
        elif current is not None and line.startswith("   * - "):
            current.append([line[len("   * - "):]])
        elif current is not None and line.startswith("     - "):
            current[-1].append(line[len("     - "):])
        elif current is not None and line and not line.startswith("   "):
            current = None
    return tables


def table_headed(text, first_cells):
    found = [rows for rows in list_tables(text) if rows and rows[0][:len(first_cells)] == first_cells]
    assert len(found) == 1, first_cells
    return {tuple(cells[:2]) if first_cells[1] == "view" else cells[0]: cells for cells in found[0][1:]}


def view_table():
    """Rows of every view with unequal values: each view scaled, rise and fall apart, the
    Miller totals of the two edges apart. OUT lacks its devices rows and PAD its schematic run
    at 1.5 ns; the devices rows come first."""
    header, extracted = table_of()
    rows = []
    for view in ("devices", "extracted", "schematic"):
        for entry in extracted:
            if view == "devices" and entry["pin"] == "OUT":
                continue
            if view == "schematic" and entry["pin"] == "PAD" and entry["tr_ns"] == 1.5:
                rows.append(row("PAD", 1.5, view=view, status="failed"))
                continue
            figures = view_figures(view, entry["pin"], entry["tr_ns"])
            figures.update(miller_total_rise=0.3 * VIEW_SCALE[view] + 0.01 * INDEX.index(entry["tr_ns"]),
                           miller_total_fall=0.2 * VIEW_SCALE[view] - 0.01 * INDEX.index(entry["tr_ns"]))
            rows.append(dict(entry, view=view, **figures))
    return header, rows


def test_report_splits_each_pin_into_devices_and_wiring():
    header, rows = view_table()
    text = report.results_text(CORNER.name, header, rows, "samplecap report")
    by_key = {(entry["view"], entry["pin"], entry["tr_ns"]): entry for entry in rows}

    # today's sections from the extracted view
    liberty_rows = table_headed(text, ["pin", "class", "C_rise 0.1 ns"])
    assert liberty_rows["OUT"][2] == f"{by_key[('extracted', 'OUT', 0.1)]['c_rise']:.3f}"
    assert liberty_rows["OUT"][3] == f"{by_key[('extracted', 'OUT', 0.1)]['c_fall']:.3f}"

    # every view
    figures = [("c_rise", 0.1), ("c_fall", 0.1), ("c_rise", 1.5), ("c_fall", 1.5),
               ("c_static_low", 0.1), ("c_static_high", 0.1), ("miller_total_rise", 0.1),
               ("miller_total_fall", 0.1)]
    each = table_headed(text, ["pin", "view", "C_rise 0.1 ns", "C_fall 0.1 ns", "C_rise 1.5 ns",
                               "C_fall 1.5 ns", "static low 0.1 ns", "static high 0.1 ns",
                               "Miller total rise 0.1 ns", "Miller total fall 0.1 ns"])
    assert len(each) == len(pins.DRIVEN) * len(VIEWS)
    for pin in pins.DRIVEN:
        for view in VIEWS:
            cells = each[(pin, view)]
            if (pin, view) in (("OUT", "devices"), ("PAD", "schematic")):
                continue
            assert cells[2:] == [f"{by_key[(view, pin, tr)][name]:.3f}" for name, tr in figures], (pin, view)
    assert each[("OUT", "devices")][2:] == ["lacks the devices view (no ok run at 0.1, 1.5 ns)"] + [""] * 7
    assert each[("PAD", "schematic")][2:] == ["lacks the schematic view (no ok run at 1.5 ns)"] + [""] * 7

    # wiring share at 0.1 ns
    wiring = table_headed(text, ["pin", "wiring C_rise", "wiring C_rise (percent)", "wiring C_fall",
                                 "wiring C_fall (percent)"])
    for pin in pins.DRIVEN:
        if pin == "OUT":
            assert wiring[pin][1:] == ["lacks the devices view (no ok run at 0.1, 1.5 ns)", "", "", ""]
            continue
        cells = []
        for name in ("c_rise", "c_fall"):
            whole = by_key[("extracted", pin, 0.1)][name]
            share = whole - by_key[("devices", pin, 0.1)][name]
            cells += [f"{share:+.3f}", f"{100 * share / whole:+.1f}"]
        assert wiring[pin][1:] == cells, pin
    assert wiring["OE_N"][2] == "+25.0" and wiring["OE_N"][4] == "+25.0"
    assert "Pins lacking a view: OUT (devices), PAD (schematic)." in text

    # runs of each view, failures named with their view
    assert f"Runs of each view: extracted {len(pins.DRIVEN) * len(INDEX)} (0 failed)" in text
    assert f"- schematic, PAD (index, driver_off) at 1.5 ns: {FAILURE}" in text


def test_kit_page_names_the_liberty_the_view_and_the_runs(tmp_path, monkeypatch, capsys):
    use_models(monkeypatch)
    write_sweep()
    monkeypatch.setattr(checks, "ROOT", str(tmp_path))
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(checks.kit, "kit_liberty_path",
                        lambda corner: os.path.join(CASES, "liberty_kit_small.lib"))
    checks.check_kit(FakeContext(tmp_path))
    page = (tmp_path / "doc" / "kit_finding_tt_025C_1v80.rst").read_text()
    joined = " ".join(page.split())
    assert f"is taken from the Liberty of {CORNER.name}, written from the surrogates fitted to the " \
           "runs of the extracted view of the pad recorded in ``char/tt.csv``" in joined
    assert f"(extracted netlist sha256 ``{netlist_hash('extracted')}``, " \
           f"measurement_version of the sources, ngspice of the sources)" in joined
    rise, fall = rise_fall("OUT", sweep.corner_condition(CORNER.name, 0.1))
    out_row = table_headed(page, ["pin", "ours (pF)"])["OUT"]
    assert out_row[1] == f"{(rise + fall) / 2000.0:.5f}"


# COMMAND LINE

def test_check_command_prints_a_miss_as_one_line_and_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "Context", lambda corner, jobs: FakeContext(tmp_path))
    assert cli.main(["check", "values"]) == 1
    out = capsys.readouterr().out
    assert out == f"samplecap: measurement table not read: sweep table " \
                  f"{stored_files.sweep_table_path(PROCESS)} is missing (samplecap build writes it)\n"

    write_sweep()
    assert cli.main(["check", "unseen"]) == 1
    out = capsys.readouterr().out
    assert out.startswith("samplecap: surrogates not loaded: fitted models ")
    assert out.count("\n") == 1


def test_check_options_go_with_their_own_check(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "Context", lambda corner, jobs: FakeContext(tmp_path))
    with pytest.raises(SystemExit) as exit_status:
        cli.main(["check", "reproduce", "--liberty", "x.lib"])
    assert exit_status.value.code == 2
    assert "unrecognized arguments: --liberty x.lib" in capsys.readouterr().err
    assert cli.main(["check", "values", "--fresh"]) == 2
    assert "--fresh goes with the unseen check only" in capsys.readouterr().err

    called = []
    monkeypatch.setitem(checks.CHECKS, "unseen", lambda context, **options: called.append(options))
    assert cli.main(["check", "unseen", "--fresh"]) == 0
    assert cli.main(["check", "unseen"]) == 0
    assert called == [{"fresh": True}, {}]


def test_build_command_chooses_the_flow(tmp_path, monkeypatch, capsys):
    made, called = [], []

    def make_context(corner, jobs):
        made.append(corner)
        context = FakeContext(tmp_path)
        context.corner = corners.corner(corner)
        return context

    def process_build(context, generator, fresh=False):
        called.append(("process", generator, fresh))
        return "tt.csv", {name: f"{name}.lib" for name in CORNER_NAMES}

    def views_build(context):
        called.append(("views", context.corner.name))
        header, rows = table_of()
        return "views.csv", header, rows
    monkeypatch.setattr(build, "Context", make_context)
    monkeypatch.setattr(build, "process_build", process_build)
    monkeypatch.setattr(build, "ci_process_build", lambda context, generator: called.append(("ci", generator)))
    monkeypatch.setattr(build, "views_build", views_build)
    # the whole job ends with the cells build, which is stood in for here
    monkeypatch.setattr(cli, "command_build_cells",
                        lambda arguments: called.append(("cells", arguments.corner, arguments.ci)) or 0)

    first = [corners.process_corners(process)[0].name for process in corners.PROCESSES]
    assert cli.main(["build"]) == 0
    assert cli.main(["build", "--ci", "--process", "tt"]) == 0
    assert cli.main(["build", "--views", "--corner", LOW.name]) == 0
    assert cli.main(["build", "--fresh", "--process", "ss"]) == 0
    assert made == first + [CORNER.name, LOW.name, "ss_100C_1v40"]
    assert called == [("process", f"samplecap build --process {process}", False)
                      for process in corners.PROCESSES] + [("cells", None, False)] + [
                      ("ci", "samplecap build --process tt"), ("views", LOW.name),
                      ("process", "samplecap build --process ss", True)]
    assert cli.main(["build", "--ci", "--fresh"]) == 2
    assert cli.main(["build", "--views", "--fresh"]) == 2
    assert len(called) == 7 and len(made) == 6
    out = capsys.readouterr().out
    assert all(f"liberty: {name}.lib" in out for name in CORNER_NAMES)
    assert "table: views.csv" in out
