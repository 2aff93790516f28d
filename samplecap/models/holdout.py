import math
import os
import tomllib

import numpy as np

from samplecap import corners
from samplecap.pad import pins
from samplecap.models import sweep
from samplecap.pad.deck import ROOT
from samplecap.errors import ProjectError

SEED = 11
# transition index of every corner of the release before any refinement
BASE_INDEX = (0.01, 0.03, 0.1, 0.3, 0.6, 1.0, 1.5)
# tt's refinement of BASE_INDEX as the tt sweep table's header records it (the middle 0.1732
# added); the refinement of ss and ff starts from it, and the first draw of Liberty points lies
# in its intervals
TT_INDEX = (0.01, 0.03, 0.1, 0.1732, 0.3, 0.6, 1.0, 1.5)
# index of this release, on which every corner is written: the union of the three processes'
# refinements as their sweep tables' headers record them (ff_n40C_1v95 added the middle 0.4243)
RELEASE_INDEX = (0.01, 0.03, 0.1, 0.1732, 0.3, 0.4243, 0.6, 1.0, 1.5)
MARGIN_SHARE = 0.1  # of the interval's log width, off its ends and the middle refinement adds
SURROGATE_PER_PIN = 2
PROCESSES = corners.PROCESSES
HOLDOUT_FILE = os.path.join(ROOT, "tests", "cases", "holdout.toml")


class HoldoutError(ProjectError):
    pass


def draw_surrogate(generator, processes=PROCESSES):
    """Points anywhere in the sweep box, off the candidate grid, per pin and process."""
    grid = set(sweep.candidate_grid())
    rows = []
    for process in processes:
        for pin in pins.DRIVEN:
            drawn = 0
            while drawn < SURROGATE_PER_PIN:
                condition = sweep.from_unit(generator.uniform(size=3))
                if condition in grid:
                    continue
                rows.append({"process": process, "pin": pin, "tr_ns": condition.tr_ns,
                             "vccd": condition.vccd, "temp": condition.temp})
                drawn += 1
    return rows


def index_text(index):
    return " ".join(f"{tr:g}" for tr in index)


def interval_name(low, high):
    return f"{low:g}-{high:g}"


def intervals(index=RELEASE_INDEX):
    """The ends of every interval of the index by name, in order."""
    return {interval_name(low, high): (low, high) for low, high in zip(index, index[1:])}


# the intervals that a Liberty point may name: those of tt's index, on which the first draw
# lies, and those of the release index, on which the split points lie
NAMED_INTERVALS = {**intervals(TT_INDEX), **intervals(RELEASE_INDEX)}


def clear_of_margins(tr_ns, low, high):
    """Whether a transition keeps MARGIN_SHARE of the interval's log width away from both ends and
    from the log middle."""
    margin = MARGIN_SHARE * math.log(high / low)
    middle = math.sqrt(low * high)
    return all(abs(math.log(tr_ns / mark)) > margin for mark in (low, high, middle))


def draw_liberty(generator, corner_names, index=TT_INDEX):
    """One off-index transition per pin, corner and interval of the index, clear of the margins."""
    rows = []
    for corner in corner_names:
        for pin in pins.DRIVEN:
            for interval, (low, high) in intervals(index).items():
                while True:
                    value = float(np.exp(generator.uniform(math.log(low), math.log(high))))
                    value = round(value, 4)
                    if clear_of_margins(value, low, high):
                        break
                rows.append({"corner": corner, "pin": pin, "tr_ns": value, "interval": interval})
    return rows


def draw_split(generator, liberty, index=RELEASE_INDEX):
    """One more point per pin and corner in every interval of the index that holds none of the
    given rows' transitions: where the release index splits an interval of the index that the
    points were drawn on, the part that lacks a point gains one, clear of its margins."""
    rows = []
    for corner in dict.fromkeys(row["corner"] for row in liberty):
        for pin in pins.DRIVEN:
            drawn = [row["tr_ns"] for row in liberty if row["corner"] == corner and row["pin"] == pin]
            for interval, (low, high) in intervals(index).items():
                if any(low < tr_ns < high for tr_ns in drawn):
                    continue
                while True:
                    value = round(float(np.exp(generator.uniform(math.log(low), math.log(high)))), 4)
                    if clear_of_margins(value, low, high):
                        break
                rows.append({"corner": corner, "pin": pin, "tr_ns": value, "interval": interval})
    return rows


def draw(seed=SEED, processes=PROCESSES):
    """Both kinds of hold-out point from one generator, process by process in the given order:
    its surrogate points, then the Liberty points of its corners on tt's index. A process added
    at the end leaves the points of the others as they were drawn. The points that the release
    index's split intervals need follow all the others, so they leave those as drawn too."""
    generator = np.random.default_rng(seed)
    surrogate, liberty = [], []
    for process in processes:
        surrogate += draw_surrogate(generator, (process,))
        liberty += draw_liberty(generator, [corner.name for corner in corners.process_corners(process)])
    return surrogate, liberty + draw_split(generator, liberty)


def render(drawn, seed=SEED):
    surrogate, liberty = drawn
    lines = [f"# Hold-out points, written by samplecap holdout (numpy default_rng, seed {seed}).",
             "# Surrogate points lie anywhere in the sweep box, off the candidate grid. Liberty",
             "# points lie at each written corner, one per pin in every interval of tt's index",
             f"# ({index_text(TT_INDEX)} ns), and then one per pin and corner in each",
             f"# interval of the release index ({index_text(RELEASE_INDEX)} ns) that",
             f"# holds none, each more than {MARGIN_SHARE:g} of its interval's log width away from the",
             "# interval's ends and log middle. No fit, index refinement or sampling step reads them.",
             ""]
    for row in surrogate:
        lines += ["[[surrogate]]", f'process = "{row["process"]}"', f'pin = "{row["pin"]}"',
                  f'tr_ns = {row["tr_ns"]}', f'vccd = {row["vccd"]}', f'temp = {row["temp"]}', ""]
    for row in liberty:
        lines += ["[[liberty]]", f'corner = "{row["corner"]}"', f'pin = "{row["pin"]}"',
                  f'tr_ns = {row["tr_ns"]}', f'interval = "{row["interval"]}"', ""]
    return "\n".join(lines)


def load_holdout(path=HOLDOUT_FILE, kind="liberty"):
    """The rows of one kind, surrogate or liberty, checked field by field."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise HoldoutError(f"hold-out file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise HoldoutError(f"{path}: {error}") from None
    unknown = set(data) - {"surrogate", "liberty"}
    if unknown:
        raise HoldoutError(f"{path}: unknown tables {sorted(unknown)}")
    rows = data.get(kind)
    if not rows:
        raise HoldoutError(f"{path}: no [[{kind}]] rows")
    fields = {"surrogate": {"process", "pin", "tr_ns", "vccd", "temp"},
              "liberty": {"corner", "pin", "tr_ns", "interval"}}[kind]
    for row in rows:
        if set(row) != fields:
            raise HoldoutError(f"{path}: bad row {row}")
        if row["pin"] not in pins.PIN_BY_NAME:
            raise HoldoutError(f"{path}: unknown pin {row['pin']}")
        if not isinstance(row["tr_ns"], float) or not row["tr_ns"] > 0:
            raise HoldoutError(f"{path}: bad transition in {row}")
        if kind == "liberty":
            if row["corner"] not in corners.CORNERS:
                raise HoldoutError(f"{path}: unknown corner in {row}")
            ends = NAMED_INTERVALS.get(row["interval"]) if isinstance(row["interval"], str) else None
            if ends is None:
                raise HoldoutError(f"{path}: bad interval in {row}")
            if not ends[0] < row["tr_ns"] < ends[1]:
                raise HoldoutError(f"{path}: {row['tr_ns']} ns is not inside the {row['interval']} "
                                   f"interval {ends[0]} to {ends[1]} ns")
            if not clear_of_margins(row["tr_ns"], *ends):
                raise HoldoutError(f"{path}: {row['tr_ns']} ns lies in a margin of the "
                                   f"{row['interval']} interval")
        if kind == "surrogate":
            if row["process"] not in PROCESSES:
                raise HoldoutError(f"{path}: unknown process in {row}")
            if not all(isinstance(row[name], float) for name in ("vccd", "temp")):
                raise HoldoutError(f"{path}: bad VCCD or temperature in {row}")
            if not sweep.in_box(sweep.Condition(row["tr_ns"], row["vccd"], row["temp"])):
                raise HoldoutError(f"{path}: {row} lies outside the sweep box")
    return rows
