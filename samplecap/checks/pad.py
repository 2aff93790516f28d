import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from samplecap.models import bound
from samplecap import errors
from samplecap.liberty import release
from samplecap.models import stored
from samplecap.paths import ROOT
from samplecap import corners
from samplecap.pad import deck
from samplecap.models import holdout
from samplecap import kit
from samplecap.liberty import writer as liberty
from samplecap.pad import measure
from samplecap.pad import netlist
from samplecap.pad import pins
from samplecap.engine import runner
from samplecap.models import sweep
from samplecap.pad import table
from samplecap.errors import ProjectError
from samplecap.liberty.reader import RECEIVER_TABLES, LibertyError, pin_figures, read_library
from samplecap.engine.ngspice import Ngspice, NgspiceError
from samplecap.engine.runner import Worker

ORDER_THRESHOLD = 0.015           # direct runs must differ by more than this to fix an order
REPRODUCTION_LIMIT = 0.005         # share, a rerun of a table point agrees within 0.5 percent
ALTER_LIMIT = 1e-6                # share, an altered circuit agrees with a fresh load
# CI SAMPLE, A FIXED TOTAL OVER THE PROCESSES AND CORNERS
# Nine runs, three a process, hold a core, an hv and a pad pin in each process; at about two
# core-minutes a run they take about 9 minutes of 2 cores.
# table rows rerun: process, pin and the number of its start point (the Latin hypercube follows
# the box's corners)
REPRODUCTION_SAMPLE = {"tt": (("OUT", 8),), "ss": (("ENABLE_H", 8),), "ff": (("PAD", 8),)}
# Liberty hold-out points rerun afresh: corner, pin and interval
FRESH_HOLDOUT = (("tt_025C_1v80", "PAD", "1-1.5"), ("tt_025C_1v40", "HLD_H_N", "0.01-0.03"),
                 ("ss_100C_1v40", "OUT", "0.01-0.03"), ("ss_100C_1v40", "PAD", "1-1.5"),
                 ("ff_n40C_1v95", "DM[0]", "1-1.5"), ("ff_n40C_1v95", "HLD_H_N", "0.01-0.03"))
PAD_DECK_TRANSITION = 0.1         # ns, the library's typical transition
# A table figure has seven digits and the Liberty prints six, so an expected value often lies
# exactly half a unit from the printed one; this share of the half unit covers binary rounding.
FLOAT_SLACK = 1e-6                # share of half a printed unit


class CheckFailed(ProjectError):
    pass


def sweep_table(process):
    """The header and rows of the process's committed sweep table."""
    try:
        return table.read_sweep_table(stored.sweep_table_path(process))
    except table.TableError as error:
        raise CheckFailed(f"measurement table not read: {error}") from None


def fitted_models(context, rows, process=None):
    """The surrogates of the table, each posterior recomputed with the committed
    hyperparameters, on the committed tt surrogates for a process modelled on tt."""
    from samplecap.models import surrogate
    process = process or context.corner.process
    try:
        base = stored.base_models(context, process)
        return surrogate.load_models(stored.models_path(process), rows, process, base=base)
    except (surrogate.SurrogateError, errors.BuildFailed) as error:
        raise CheckFailed(f"surrogates not loaded: {error}") from None


def written_libraries(context, models, leave_out=None, process=None):
    """The Liberty of every corner of the process but those the pending list leaves out, written
    afresh from the surrogates on the release index by the current writer to the staging folder,
    then read back with every measured pin's figures."""
    leave_out = release.listed_corners() if leave_out is None else leave_out
    process = process or context.corner.process
    generator = f"samplecap build --process {process}"
    try:
        paths = release.write_corner_libraries(models, process, holdout.RELEASE_INDEX,
                                             context.build_dir, generator, leave_out)
        parsed = {name: read_library(path) for name, path in paths.items()}
    except ProjectError as error:
        raise CheckFailed(f"Liberty not written or not read back: {error}") from None
    for name, library in parsed.items():
        measured_figures(library, paths[name])
    return paths, parsed


def measured_figures(parsed, path):
    """Every measured pin's figures from a read library; a library without the pad cell, or a
    measured pin without its figures, fails the check."""
    if pins.CELL not in parsed["cells"]:
        raise CheckFailed(f"{path}: no cell {pins.CELL} in library {parsed['name']}")
    figures, problems = {}, []
    for pin in pins.DRIVEN:
        try:
            figures[pin] = pin_figures(parsed, pin)
        except LibertyError as error:
            problems.append(str(error))
    if problems:
        raise CheckFailed(f"{path}: measured pins without their figures: " + "; ".join(problems))
    return figures


def liberty_curve(parsed, pin, figure):
    """The receiver table of a figure in fF; c_rise and c_fall as the mean of C1 and C2."""
    figures = pin_figures(parsed, pin)
    if figure in ("c_rise", "c_fall"):
        edge = figure[2:]
        first = figures[f"receiver_capacitance1_{edge}"]
        second = figures[f"receiver_capacitance2_{edge}"]
        return first["index"], [500.0 * (a + b) for a, b in zip(first["values"], second["values"])]
    table_name = {value: key for key, value in RECEIVER_TABLES.items()}[figure]
    return figures[table_name]["index"], [1000.0 * value for value in figures[table_name]["values"]]


def compare_row(parsed, row, figures):
    worst = (0.0, None)
    for figure in figures:
        index, values = liberty_curve(parsed, row["pin"], figure)
        predicted = bound.interpolate(index, values, row["tr_ns"])
        share = bound.bound_error(row[figure], predicted)
        if not math.isfinite(share):
            raise ValueError(f"{figure}: measured {row[figure]}, Liberty {predicted}")
        if share > worst[0] or worst[1] is None:
            worst = (share, (figure, row[figure], predicted))
    return worst


class Progress:
    """Lines before and after each run of a check that runs in this process, in the form of the
    runner's progress lines."""

    def __init__(self, check, total, enabled=True):
        self.check = check
        self.total = total
        self.enabled = enabled
        self.done = 0
        self.failed = 0
        self.started = time.monotonic()

    def before(self, what):
        self.line(f"run {self.done + 1}/{self.total}: {what}")

    def after(self, ok):
        self.done += 1
        self.failed += 0 if ok else 1
        self.line(f"{self.done}/{self.total} runs, {self.failed} failed, "
                  f"{time.monotonic() - self.started:.0f} s")

    def line(self, text):
        if self.enabled:
            print(f"samplecap: {self.check}: {text}", file=sys.stderr, flush=True)


# UNSEEN POINTS

def listed_holdout(kind):
    try:
        return holdout.load_holdout(kind=kind)
    except holdout.HoldoutError as error:
        raise CheckFailed(f"hold-out points not read: {error}") from None


def holdout_row(rows, pin, condition):
    for row in rows:
        if (row["role"] == "holdout" and row["pin"] == pin and row["tr_ns"] == condition.tr_ns
                and row["vccd"] == condition.vccd and row["temp"] == condition.temp):
            return row
    return None


def unseen_problems(parsed, compared):
    """Measured rows past the bound, rows that cannot be judged (a failed run, or a Liberty that
    cannot be interpolated at the row), and the worst row of each pin class as (share, label,
    figure, measured, predicted)."""
    missed, unjudged, worst_by_class = [], [], {}
    for row in compared:
        label = f"{row['pin']} at {row['tr_ns']:g} ns ({row['role']})"
        if row["status"] != "ok":
            unjudged.append(f"{label}: run failed, so it cannot be judged: {row['message']}")
            continue
        try:
            share, (figure, measured, predicted) = compare_row(parsed, row, liberty.CURVES)
        except (LibertyError, ValueError) as error:
            unjudged.append(f"{label}: not compared: {error}")
            continue
        pin_class = pins.PIN_BY_NAME[row["pin"]].pin_class
        if share > worst_by_class.get(pin_class, (-1.0,))[0]:
            worst_by_class[pin_class] = (share, label, figure, measured, predicted)
        if share > 1.0:
            missed.append(f"{label}: {figure} measured {measured:.4f} fF, "
                          f"Liberty {predicted:.4f} fF")
    return missed, worst_by_class, unjudged


def surrogate_problems(models, rows, process):
    """Every surrogate hold-out point of the process against every fitted figure: problems, the
    worst of each pin class, and the number of points compared. A missing or failed hold-out run
    cannot be judged, and is a problem."""
    from samplecap.models import surrogate
    problems, worst_by_class, compared = [], {}, 0
    for listed in listed_holdout("surrogate"):
        if listed["process"] != process:
            continue
        condition = sweep.Condition(listed["tr_ns"], listed["vccd"], listed["temp"])
        label = f"{listed['pin']} at {condition.label()}"
        row = holdout_row(rows, listed["pin"], condition)
        if row is None:
            problems.append(f"{label}: hold-out point missing from the table")
            continue
        if row["status"] != "ok":
            problems.append(f"{label}: hold-out run failed, so it cannot be judged: "
                            f"{row['message']}")
            continue
        compared += 1
        model = models[listed["pin"]]
        for figure in surrogate.FIGURES:
            predicted = float(model.predict([condition], figure)[0][0])
            share = bound.bound_error(row[figure], predicted)
            if not math.isfinite(share):
                problems.append(f"{label}: {figure} measured {row[figure]}, surrogate {predicted}")
                continue
            pin_class = pins.PIN_BY_NAME[listed["pin"]].pin_class
            if share > worst_by_class.get(pin_class, (-1.0,))[0]:
                worst_by_class[pin_class] = (share, label, figure, row[figure], predicted)
            if share > 1.0:
                problems.append(f"{label}: {figure} measured {row[figure]:.4f} fF, surrogate "
                                f"{predicted:.4f} fF")
    return problems, worst_by_class, compared


def liberty_rows(rows, corner_name):
    """The stored runs at the Liberty hold-out points of a corner, or the problems of those
    that are missing."""
    found, problems = [], []
    for listed in listed_holdout("liberty"):
        if listed["corner"] != corner_name:
            continue
        condition = sweep.corner_condition(corner_name, listed["tr_ns"])
        row = holdout_row(rows, listed["pin"], condition)
        if row is None:
            problems.append(f"{listed['pin']} at {listed['tr_ns']:g} ns: Liberty hold-out point "
                            f"of {corner_name} missing from the table")
        else:
            found.append(row)
    return found, problems


def error_text(share, measured, predicted):
    """A miss as the pending list states it: percent of the measured value and share of the
    bound, each to two decimals."""
    return f"{100 * abs(predicted - measured) / abs(measured):.2f} percent, {share:.2f} of the bound"


def print_worst(title, worst_by_class, source):
    for pin_class, (share, label, figure, measured, predicted) in sorted(worst_by_class.items()):
        print(f"  worst {pin_class}: {label} {figure}: measured {measured:.4f} fF, {source} "
              f"{predicted:.4f} fF ({error_text(share, measured, predicted)})")


@dataclass
class CornerVerdict:
    missing: list           # hold-out rows absent from the table: the gate fails, listed or not
    unjudged: list          # failed runs, which keep the corner out of the release
    missed: list            # measured points past the bound
    worst: tuple            # (share, label, figure, measured, predicted) of the worst point


def liberty_unseen(parsed_by_corner, paths, rows, extra=None):
    """Every written corner against its stored Liberty hold-out runs, and any extra rows (fresh
    runs) by corner; returns a verdict by corner."""
    verdicts = {}
    for corner_name, parsed in parsed_by_corner.items():
        stored, missing = liberty_rows(rows, corner_name)
        compared = stored + (extra or {}).get(corner_name, [])
        missed, worst_by_class, unjudged = unseen_problems(parsed, compared)
        worst = max(worst_by_class.values(), key=lambda entry: entry[0], default=None)
        verdicts[corner_name] = CornerVerdict(
            [f"{corner_name}: {line}" for line in missing],
            [f"{corner_name}: {line}" for line in unjudged],
            [f"{corner_name}: {line}" for line in missed], worst)
        judged = len(compared) - len(unjudged)
        print(f"Liberty unseen points at {corner_name}: {judged} of {len(compared)} compared with "
              f"{paths[corner_name]}, {len(unjudged)} not judged, {len(missing)} missing")
        print_worst("Liberty", worst_by_class, "Liberty")
    return verdicts


STATED_ERROR = re.compile(r"(\d+\.\d\d) percent, (\d+\.\d\d) of the bound")


def stated_error_problem(corner_name, reason, worst):
    """The pending row of a left-out corner must state the worst error that was measured."""
    stated = STATED_ERROR.findall(reason)
    measured = error_text(worst[0], worst[3], worst[4])
    if len(stated) != 1:
        return (f"{corner_name}: its pending row must state its worst measured error once, as "
                f"'{measured}', and states {len(stated)}")
    if f"{stated[0][0]} percent, {stated[0][1]} of the bound" != measured:
        return (f"{corner_name}: its pending row states {stated[0][0]} percent, {stated[0][1]} of "
                f"the bound, but the worst measured point is {worst[1]} {worst[2]} at {measured}")
    return None


def holdout_gates(models, rows, paths, process, extra=None, listed=None):
    """The surrogate and Liberty unseen-point checks from the stored hold-out rows; extra holds
    fresh runs by corner. A missing hold-out row fails at every corner. A corner whose measured
    Liberty misses, or with a run that cannot be judged, is left out of the release only where
    the pending list names it (listed maps each corner to its row's reason), and a listing must
    rest on a measured miss whose worst error the row states. Returns the corners left out."""
    problems, worst_by_class, compared = surrogate_problems(models, rows, process)
    print(f"surrogate unseen points of process {process}: {compared} compared")
    print_worst("surrogate", worst_by_class, "surrogate")
    parsed = {}
    for corner_name, path in paths.items():
        try:
            parsed[corner_name] = read_library(path)
        except LibertyError as error:
            raise CheckFailed(f"unseen-point check missed: Liberty {path} not read: {error}") \
                from None
        measured_figures(parsed[corner_name], path)
    verdicts = liberty_unseen(parsed, paths, rows, extra)
    listed = release.pending_corners() if listed is None else listed
    left_out = set()
    for corner_name, verdict in verdicts.items():
        problems += verdict.missing
        if corner_name not in listed:
            problems += verdict.missed + verdict.unjudged
        elif not verdict.missed:
            problems.append(f"{corner_name} stands on the pending list, but none of its measured "
                            f"hold-out points misses" + (
                                f" (runs that cannot be judged keep it out of the release, but "
                                f"do not make a miss: {'; '.join(verdict.unjudged)})"
                                if verdict.unjudged else ""))
        else:
            stated = stated_error_problem(corner_name, listed[corner_name], verdict.worst)
            if stated:
                problems.append(stated)
            left_out.add(corner_name)
            print(f"{corner_name} is left out of the written library, as the pending list says, "
                  f"because its Liberty misses:\n  " + "\n  ".join(verdict.missed + verdict.unjudged))
    if problems:
        raise CheckFailed("unseen-point check missed:\n  " + "\n  ".join(problems))
    print("unseen-point check passed" + (f" for {', '.join(sorted(set(paths) - left_out))}"
                                         if left_out else ""))
    return left_out


def fresh_holdout_points(context):
    """(corner, point) of the fixed subset of Liberty hold-out points of the context's process
    that is rerun afresh."""
    listed = {(row["corner"], row["pin"], row["interval"]): row for row in listed_holdout("liberty")}
    names = {corner.name for corner in corners.process_corners(context.corner.process)}
    chosen = []
    for key in FRESH_HOLDOUT:
        if key[0] not in names:
            continue
        if key not in listed:
            raise CheckFailed(f"the fresh hold-out point {key} is not in the hold-out file")
        row = listed[key]
        condition = sweep.corner_condition(row["corner"], row["tr_ns"])
        chosen.append((row["corner"], context.sweep_point(row["pin"], condition, row["corner"])))
    return chosen


def fresh_rows(chosen, outcomes):
    """Fresh runs as rows to compare, by corner."""
    extra = {}
    for (corner_name, point), outcome in zip(chosen, outcomes):
        entry = {"pin": point.pin, "tr_ns": point.tr_ns, "role": "fresh",
                 "status": "ok" if outcome.ok else "failed", "message": outcome.message}
        entry.update(outcome.figures)
        extra.setdefault(corner_name, []).append(entry)
    return extra


def check_unseen(context, fresh=False):
    _, rows = sweep_table(context.corner.process)
    models = fitted_models(context, rows)
    paths, _ = written_libraries(context, models, leave_out=())
    extra = None
    if fresh:
        chosen = fresh_holdout_points(context)
        outcomes, _ = context.run([point for _, point in chosen], use_cache=False, stage="unseen")
        extra = fresh_rows(chosen, outcomes)
    holdout_gates(models, rows, paths, context.corner.process, extra)


# RISE AND FALL ORDER

def corner_runs(rows, corner):
    """Direct runs of the Liberty's view at a corner's VCCD and temperature, in each pin's
    written state, ok or failed."""
    return [row for row in rows if row["vccd"] == corner.vccd and row["temp"] == corner.temp
            and row.get("view", netlist.LIBERTY_VIEW) == netlist.LIBERTY_VIEW
            and row["state"] == pins.state_for(row["pin"])]


def order_problems(parsed, rows):
    problems, compared = [], 0
    for row in rows:
        rise, fall = row["c_rise"], row["c_fall"]
        if abs(rise - fall) <= ORDER_THRESHOLD * 0.5 * (rise + fall):
            continue
        compared += 1
        index, rises = liberty_curve(parsed, row["pin"], "c_rise")
        _, falls = liberty_curve(parsed, row["pin"], "c_fall")
        lib_rise = bound.interpolate(index, rises, row["tr_ns"])
        lib_fall = bound.interpolate(index, falls, row["tr_ns"])
        if (rise > fall) != (lib_rise > lib_fall):
            problems.append(f"{row['pin']} at {row['tr_ns']:g} ns: runs give rise {rise:.4f} and "
                            f"fall {fall:.4f} fF, Liberty rise {lib_rise:.4f} and fall {lib_fall:.4f} fF")
        if row["tr_ns"] == liberty.TYPICAL_TRANSITION:
            figures = pin_figures(parsed, row["pin"])
            if (rise > fall) != (figures["rise_capacitance"] > figures["fall_capacitance"]):
                problems.append(f"{row['pin']}: rise_capacitance and fall_capacitance in the "
                                f"wrong order")
    return problems, compared


def direct_runs(corner):
    """Every direct run at a corner: the sweep table's, and the views table's where the corner
    has one."""
    _, rows = sweep_table(corner.process)
    found = corner_runs(rows, corner)
    views = stored.table_path(corner.name)
    if os.path.exists(views):
        try:
            found += corner_runs(table.view_rows(table.read_table(views)[1]), corner)
        except table.TableError as error:
            raise CheckFailed(f"views table not read: {error}") from None
    return found


def check_order(context):
    _, rows = sweep_table(context.corner.process)
    paths, parsed = written_libraries(context, fitted_models(context, rows))
    problems, total = [], 0
    for corner_name, library in parsed.items():
        runs = direct_runs(corners.corner(corner_name))
        # a failed run holds no figures to judge; it is named and the others are judged
        for row in runs:
            if row["status"] != "ok":
                print(f"not judged at {corner_name}: {row['pin']} at {row['tr_ns']:g} ns "
                      f"({row['role']}) failed: {row['message']}")
        ok = [row for row in runs if row["status"] == "ok"]
        corner_problems, compared = order_problems(library, ok)
        print(f"rise and fall order at {corner_name}: {compared} runs differ by more than "
              f"{100 * ORDER_THRESHOLD:g} percent, compared with {paths[corner_name]}")
        if compared == 0:
            problems.append(f"{corner_name}: no run differs enough to judge the order")
        problems += [f"{corner_name}: {line}" for line in corner_problems]
        total += compared
    if problems:
        raise CheckFailed("rise and fall order missed:\n  " + "\n  ".join(problems))
    print("rise and fall order check passed")


# CAPACITANCE ATTRIBUTES THAT OPENSTA LOADS

def printed_from(expected, written, digits=liberty.PRINT_DIGITS):
    """Whether a written number is the expected one printed to its significant digits, that is at
    most half a unit of the last printed digit away."""
    if expected == 0:
        return written == 0
    half_unit = 0.5 * 10.0 ** (math.floor(math.log10(abs(expected))) - digits + 1)
    return abs(written - expected) <= half_unit * (1 + FLOAT_SLACK)


def value_problems(parsed, index, model, corner, pin):
    """The attributes and receiver table entries of one pin against its surrogate at the corner,
    at the writer's print precision."""
    problems, compared = [], 0
    try:
        figures = pin_figures(parsed, pin)
    except LibertyError as error:
        return [str(error)], 0
    conditions = [sweep.Condition(tr, corner.vccd, corner.temp) for tr in index]
    curves = {curve: [float(value) for value in model.predict(conditions, curve)[0]]
              for curve in liberty.CURVES}
    typical = index.index(liberty.TYPICAL_TRANSITION)
    rise, fall = curves["c_rise"][typical], curves["c_fall"][typical]
    # fF from the surrogate, pF in the Liberty
    expected = {
        "rise_capacitance": (rise, figures["rise_capacitance"]),
        "fall_capacitance": (fall, figures["fall_capacitance"]),
        "capacitance": (0.5 * (rise + fall), figures["capacitance"]),
    }
    for edge in ("rise", "fall"):
        values = list(zip(curves[f"c_{edge}"], index))
        (low, low_tr), (high, high_tr) = min(values), max(values)
        written = figures[f"{edge}_capacitance_range"]
        expected[f"{edge}_capacitance_range low ({low_tr:g} ns)"] = (low, written[0])
        expected[f"{edge}_capacitance_range high ({high_tr:g} ns)"] = (high, written[1])
    for table_name, curve in RECEIVER_TABLES.items():
        written = figures[table_name]
        if len(written["index"]) != len(index) or not all(
                printed_from(tr, value) for tr, value in zip(index, written["index"])):
            problems.append(f"{pin} {table_name}: index {written['index']} is not the "
                            f"table's index {index}")
            continue
        for tr, value in zip(index, written["values"]):
            expected[f"{table_name} at {tr:g} ns"] = (curves[curve][index.index(tr)], value)
    for name, (predicted, value) in expected.items():
        compared += 1
        if not printed_from(predicted / 1000.0, value):
            problems.append(f"{pin} {name}: surrogate gives {predicted:.7g} fF, Liberty "
                            f"{1000.0 * value:.7g} fF, not the surrogate printed to "
                            f"{liberty.PRINT_DIGITS} digits")
    return problems, compared


def check_values(context):
    _, rows = sweep_table(context.corner.process)
    models = fitted_models(context, rows)
    paths, parsed = written_libraries(context, models)
    index = holdout.RELEASE_INDEX
    if liberty.TYPICAL_TRANSITION not in index:
        raise CheckFailed(f"the release index lacks the typical transition {liberty.TYPICAL_TRANSITION} ns")
    problems, compared = [], 0
    for corner_name, library in parsed.items():
        for pin in pins.DRIVEN:
            found, count = value_problems(library, index, models[pin], corners.corner(corner_name), pin)
            problems += [f"{corner_name}: {line}" for line in found]
            compared += count
        print(f"capacitance attributes at {corner_name}: compared with the surrogates, from "
              f"{paths[corner_name]}")
    print(f"capacitance attributes: {compared} values compared")
    if problems:
        raise CheckFailed("capacitance attribute check missed:\n  " + "\n  ".join(problems))
    print("capacitance attribute check passed")


# REPRODUCTION

def reproduction_rows(rows, process):
    """The table rows of the fixed reproduction sample; a row that is missing or failed fails."""
    start = sweep.start_conditions(process)
    chosen = []
    for pin, number in REPRODUCTION_SAMPLE[process]:
        condition = start[number]
        found = [row for row in rows if row["role"] == "start" and row["pin"] == pin
                 and sweep.condition_of(row) == condition]
        if not found:
            raise CheckFailed(f"reproduction missed: {pin} at {condition.label()} is not in the table")
        if found[0]["status"] != "ok":
            raise CheckFailed(f"reproduction missed: {pin} at {condition.label()} failed in the "
                              f"table: {found[0]['message']}")
        chosen.append(found[0])
    return chosen


def reproduction_problems(rows, outcomes):
    """Reruns against the stored rows: the problems past REPRODUCTION_LIMIT, and one line per
    figure."""
    problems, lines = [], []
    for row, outcome in zip(rows, outcomes):
        label = f"{row['pin']} at {sweep.condition_of(row).label()}"
        if not outcome.ok:
            problems.append(f"{label}: run failed: {outcome.message}")
            continue
        for figure in liberty.CURVES:
            stored, rerun = row[figure], outcome.figures[figure]
            if stored <= 0:
                problems.append(f"{label} {figure}: stored {stored:.4f} fF is not positive")
                continue
            error = abs(rerun - stored) / stored
            lines.append(f"  {label} {figure}: rerun {rerun:.4f} fF, stored {stored:.4f} fF "
                         f"({100 * error:.3f} percent)")
            if error > REPRODUCTION_LIMIT:
                problems.append(f"{label} {figure}: rerun {rerun:.4f} fF, stored {stored:.4f} fF")
    return problems, lines


def reproduction_points(context, rows):
    return [context.sweep_point(row["pin"], sweep.condition_of(row)) for row in rows]


def report_reproduction(rows, outcomes):
    problems, lines = reproduction_problems(rows, outcomes)
    for line in lines:
        print(line)
    if problems:
        raise CheckFailed("reproduction missed:\n  " + "\n  ".join(problems))
    print("reproduction check passed")


def check_reproduce(context):
    _, rows = sweep_table(context.corner.process)
    chosen = reproduction_rows(rows, context.corner.process)
    outcomes, _ = context.run(reproduction_points(context, chosen), use_cache=False,
                              stage="reproduce")
    report_reproduction(chosen, outcomes)


# PAD DECK

def check_pad_deck(context):
    point = context.point("PAD", PAD_DECK_TRANSITION)
    text = deck.render(point, context.netlist, context.models)
    folder = os.path.join(context.build_dir, "decks")
    os.makedirs(folder, exist_ok=True)
    # one file a corner, so that checks at two corners beside each other keep their own decks
    path = os.path.join(folder, f"pad_driver_off_{context.corner.name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    progress = Progress("pad-deck", 1, context.progress)
    progress.before(f"PAD operating point at VDDIO/2 from {path}")
    spice = Ngspice()
    try:
        spice.load(text)
        spice.run_commands(["save v_pad#branch", "op"])
        current = spice.vector("v_pad#branch")[0]
    except NgspiceError as error:
        progress.after(False)
        raise CheckFailed(f"PAD deck {path} did not run: {error}")
    progress.after(True)
    try:
        measure.driver_off(current)
    except measure.MeasurementError as error:
        raise CheckFailed(f"{path}: {error}")
    print(f"driver off: PAD draws {current:.3g} A at VDDIO/2 in {path}")


# ALTERATION AGAINST A FRESH LOAD

def alteration_problems(pairs):
    """(target, altered outcome, fresh outcome) triples: the problems past ALTER_LIMIT, and one
    line per figure."""
    problems, lines = [], []
    for target, by_alter, fresh in pairs:
        if not (by_alter.ok and fresh.ok):
            problems.append(f"{target.pin}: altered {by_alter.message or 'ok'}, "
                            f"fresh {fresh.message or 'ok'}")
            continue
        for figure in liberty.CURVES:
            a, b = by_alter.figures[figure], fresh.figures[figure]
            error = abs(a - b) / abs(b) if b else math.inf
            lines.append(f"  {target.pin} at {target.tr_ns:g} ns, VCCD {target.vccd:g} V, {figure}: "
                         f"altered {a:.6f} fF, fresh load {b:.6f} fF")
            if error > ALTER_LIMIT:
                problems.append(f"{target.pin} {figure}: altered {a:.6f}, fresh {b:.6f} fF")
    return problems, lines


def fresh_loads(context, targets):
    """Each target in a worker of its own, so that each is a freshly loaded deck."""
    return runner.run_points(context.procedure, targets, context.netlist, context.models, len(targets),
                             os.path.join(context.build_dir, "runs", "alter"), context.progress,
                             stage="alter, fresh loads")


def check_alter(context):
    """The targets reached by alter from a loaded start point, in this process, against the same
    targets freshly loaded, each in a worker of its own. The fresh loads run beside the altered
    chain, which must stay in one circuit and so runs in turn."""
    start = context.point("OUT", PAD_DECK_TRANSITION)
    corner = context.corner
    targets = [context.point("OUT", 0.3, vccd=corner.vccd - 0.1),
               context.point("DM[0]", 1.0, vccd=corner.vccd + 0.1)]
    progress = Progress("alter", 1 + len(targets), context.progress)

    def timed(worker, point, how):
        progress.before(f"{point.pin} at {point.tr_ns:g} ns, VCCD {point.vccd:g} V, {how}")
        outcome = worker.run(point)
        progress.after(outcome.ok)
        return outcome

    with ThreadPoolExecutor(max_workers=1) as beside:
        loading = beside.submit(fresh_loads, context, targets)
        altered = Worker(context.procedure, context.netlist, context.models)
        first = timed(altered, start, "loaded")
        by_alter = [timed(altered, target, "altered circuit") for target in targets] \
            if first.ok else []
        fresh = loading.result()        # an error of the fresh loads is raised here
    if not first.ok:
        raise CheckFailed(f"alteration check: start point failed: {first.message}")
    missing = [target.pin for number, target in enumerate(targets) if number not in fresh]
    if missing:
        raise CheckFailed(f"alteration check: no fresh load of {', '.join(missing)}")
    problems, lines = alteration_problems(
        [(target, by_alter[number], fresh[number]) for number, target in enumerate(targets)])
    for line in lines:
        print(line)
    if problems:
        raise CheckFailed("alteration check missed:\n  " + "\n  ".join(problems))
    print("alteration check passed: altered circuits give the figures of freshly loaded decks")


# KIT FINDING

def kit_text(corner_name, ours, theirs, source, header):
    """The kit finding page of a corner."""
    corner = corners.corner(corner_name)
    finding = kit.kit_finding({pin: ours[pin] for pin in kit.compared_pins(corner_name)}, theirs)
    view = netlist.LIBERTY_VIEW
    title = f"Kit finding at {corner_name}"
    lines = [title, "=" * len(title), "",
             f"This file is generated by ``samplecap check kit --corner {corner_name}`` from the "
             "committed", "measurement table, and is not edited. It is a finding, never a gate.", "",
             "Our ``capacitance`` (mean of rise and fall at 0.1 ns, operating state) is taken from",
             f"the Liberty of {corner_name}, written from the surrogates fitted to the runs of the "
             f"{view} view", f"of the pad recorded in ``{source}``",
             f"({view} netlist sha256 ``{header.get(table.netlist_hash_name(view), 'not recorded')}``,",
             f"{header.get('measurement_version', 'measurement version not recorded')}, "
             f"{header.get('ngspice', 'ngspice version not recorded')}), and compared with the kit's",
             f"``{os.path.basename(kit.kit_liberty_path(corner_name))}``.", ""]
    kit_vddio = kit.KIT_VDDIO[corner_name]
    if kit_vddio != corner.vddio:
        lines += [f"The kit characterises this file at VDDIO {kit_vddio:g} V against our "
                  f"{corner.vddio:g} V, so only", "the core-class pins, whose swing is VCCD, are "
                  "compared. The hv pins and PAD swing to VDDIO", "and are left out.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - pin", "     - ours (pF)", "     - kit (pF)", "     - error (percent)"]
    for pin in sorted(finding["errors"]):
        lines += [f"   * - {pin}", f"     - {ours[pin]:.5f}", f"     - {theirs[pin][0]:.5f}",
                  f"     - {100 * finding['errors'][pin]:+.1f}"]
    median = finding["median_abs_error"]
    lines += ["", f"Median absolute error: {100 * median:.1f} percent over "
                  f"{len(finding['errors'])} pins." if median is not None else "No pin compared.", ""]
    if finding["uncompared"]:
        lines += [f"Not compared: {', '.join(finding['uncompared'])}.", ""]
    return "\n".join(lines)


def kit_page(corner_name, root=None):
    return os.path.join(root or ROOT, "doc", f"kit_finding_{corner_name}.rst")


def check_kit(context):
    """Our capacitance at the context's corner against the kit's pad Liberty there, written to
    doc/kit_finding_CORNER.rst; a finding, never a gate."""
    corner_name = context.corner.name
    kit_path = kit.kit_liberty_path(corner_name)
    process = context.corner.process
    header, rows = sweep_table(process)
    paths, libraries = written_libraries(context, fitted_models(context, rows))
    if corner_name not in paths:
        raise CheckFailed(f"kit finding: {corner_name} is left out of the written library, so it "
                          f"has no capacitance to compare")
    ours = {pin: figures["capacitance"] for pin, figures
            in measured_figures(libraries[corner_name], paths[corner_name]).items()}
    try:
        theirs = kit.kit_pin_capacitances(kit_path)
    except LibertyError as error:
        raise CheckFailed(f"kit Liberty not read: {error}") from None
    source = os.path.relpath(stored.sweep_table_path(process), ROOT)
    text = kit_text(corner_name, ours, theirs, source, header)
    with open(kit_page(corner_name), "w") as handle:
        handle.write(text)
    print(text)


CHECKS = {
    "unseen": check_unseen, "order": check_order, "values": check_values,
    "reproduce": check_reproduce, "pad-deck": check_pad_deck, "alter": check_alter,
    "kit": check_kit,
}


def run_check(name, context, **options):
    """One check; a miss raises CheckFailed, which the command line prints as its last line."""
    CHECKS[name](context, **options)
    return 0
