import math
import os
import sys
import time

from . import bound, build, deck, holdout, kit, liberty, measure, netlist, pins, table
from .errors import ProjectError
from .liberty_reader import RECEIVER_TABLES, LibertyError, pin_figures, read_library
from .ngspice import Ngspice, NgspiceError
from .runner import Worker

ORDER_THRESHOLD = 0.015           # direct runs must differ by more than this to fix an order
REPRODUCTION_LIMIT = 0.005
ALTER_LIMIT = 1e-6
REPRODUCTION_SAMPLE = ("OUT", "OE_N", "DM[0]", "ENABLE_H", "PAD")
REPRODUCTION_TRANSITION = 0.1
FRESH_HOLDOUT = (("OUT", "first"), ("DM[0]", "last"), ("ENABLE_H", "first"),
                 ("HLD_H_N", "last"), ("PAD", "first"), ("PAD", "last"))
# A table figure has seven digits and the Liberty prints six, so an expected value often lies
# exactly half a unit from the printed one; this share of the half unit covers binary rounding.
FLOAT_SLACK = 1e-6                # share of half a printed unit


class CheckFailed(ProjectError):
    pass


def committed_table(context):
    """The header and the rows of the Liberty's view of the committed table."""
    try:
        header, rows = table.read_table(build.table_path(context.corner.name))
        return header, table.view_rows(rows)
    except table.TableError as error:
        raise CheckFailed(f"measurement table not read: {error}") from None


def written_library(context, header, rows):
    """Liberty written afresh from the committed table by the current writer, then read back,
    with every measured pin's figures."""
    generator = f"samplecap build --corner {context.corner.name}"
    try:
        path, _ = build.write_liberty(context, header, rows, generator)
        parsed = read_library(path)
    except ProjectError as error:
        raise CheckFailed(f"Liberty not written or not read back: {error}") from None
    measured_figures(parsed, path)
    return path, parsed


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

def listed_holdout(corner_name):
    try:
        return [row for row in holdout.load_holdout() if row["corner"] == corner_name]
    except holdout.HoldoutError as error:
        raise CheckFailed(f"hold-out points not read: {error}") from None


def unseen_problems(parsed, compared):
    """Rows past the bound, and the worst row of each pin class as (share, label, figure,
    measured, predicted)."""
    problems, worst_by_class = [], {}
    for row in compared:
        label = f"{row['pin']} at {row['tr_ns']:g} ns ({row['role']})"
        if row["status"] != "ok":
            problems.append(f"{label}: run failed: {row['message']}")
            continue
        try:
            share, (figure, measured, predicted) = compare_row(parsed, row, build.LIBERTY_CURVES)
        except (LibertyError, ValueError) as error:
            problems.append(f"{label}: not compared: {error}")
            continue
        pin_class = pins.PIN_BY_NAME[row["pin"]].pin_class
        if share > worst_by_class.get(pin_class, (-1.0,))[0]:
            worst_by_class[pin_class] = (share, label, figure, measured, predicted)
        if share > 1.0:
            problems.append(f"{label}: {figure} measured {measured:.4f} fF, "
                            f"Liberty {predicted:.4f} fF")
    return problems, worst_by_class


def check_unseen(context, fresh=False):
    header, rows = committed_table(context)
    path, parsed = written_library(context, header, rows)
    listed = listed_holdout(context.corner.name)
    stored = [row for row in table.view_rows(rows) if row["role"] == "holdout"]
    expected = {(row["pin"], row["tr_ns"]) for row in listed}
    found = {(row["pin"], row["tr_ns"]) for row in stored}
    problems = []
    if expected - found:
        problems.append(f"hold-out points missing from the table: {sorted(expected - found)}")
    compared = list(stored)
    if fresh:
        subset = [row for row in listed if (row["pin"], row["interval"]) in FRESH_HOLDOUT]
        points = [context.point(row["pin"], row["tr_ns"]) for row in subset]
        outcomes, _ = context.run(points, use_cache=False, stage="unseen")
        for row, outcome in zip(subset, outcomes):
            entry = {"pin": row["pin"], "tr_ns": row["tr_ns"], "role": "fresh",
                     "status": "ok" if outcome.ok else "failed", "message": outcome.message}
            entry.update(outcome.figures)
            compared.append(entry)
    missed, worst_by_class = unseen_problems(parsed, compared)
    problems += missed
    print(f"Liberty unseen points: {len(compared)} compared with {path}")
    for pin_class, (share, label, figure, measured, predicted) in sorted(worst_by_class.items()):
        error = 100 * abs(predicted - measured) / measured
        print(f"  worst {pin_class}: {label} {figure}: measured {measured:.4f} fF, Liberty "
              f"{predicted:.4f} fF ({error:.2f} percent, {share:.2f} of the bound)")
    if problems:
        raise CheckFailed("unseen-point check missed:\n  " + "\n  ".join(problems))
    print("unseen-point check passed")


# RISE AND FALL ORDER

def order_problems(parsed, rows):
    problems, compared = [], 0
    for row in table.view_rows(rows):
        if row["role"] not in ("index", "holdout") or row["status"] != "ok":
            continue
        if row["state"] != pins.state_for(row["pin"]):
            continue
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


def check_order(context):
    header, rows = committed_table(context)
    path, parsed = written_library(context, header, rows)
    problems, compared = order_problems(parsed, rows)
    print(f"rise and fall order: {compared} runs differ by more than "
          f"{100 * ORDER_THRESHOLD:g} percent, compared with {path}")
    if compared == 0:
        raise CheckFailed("rise and fall order missed: no run differs enough to judge the order")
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


def value_problems(parsed, header, rows):
    """The attributes and receiver table entries that copy a table row, against the runs at the
    writer's print precision."""
    index = table.index_of(header)
    by_pin = build.operating_rows(rows)
    problems, compared = [], 0
    for pin in pins.DRIVEN:
        try:
            figures = pin_figures(parsed, pin)
        except LibertyError as error:
            problems.append(str(error))
            continue
        entries = by_pin.get(pin, {})
        needed = sorted(set(index) | {liberty.TYPICAL_TRANSITION})
        lacking = [tr for tr in needed if tr not in entries or entries[tr]["status"] != "ok"]
        if lacking:
            problems.append(f"{pin}: no ok run at {', '.join(f'{tr:g}' for tr in lacking)} ns")
            continue
        typical = entries[liberty.TYPICAL_TRANSITION]
        # fF from the runs, pF in the Liberty
        expected = {
            "rise_capacitance": (typical["c_rise"], figures["rise_capacitance"]),
            "fall_capacitance": (typical["c_fall"], figures["fall_capacitance"]),
            "capacitance": (0.5 * (typical["c_rise"] + typical["c_fall"]), figures["capacitance"]),
        }
        for edge in ("rise", "fall"):
            values = [(entries[tr][f"c_{edge}"], tr) for tr in index]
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
                expected[f"{table_name} at {tr:g} ns"] = (entries[tr][curve], value)
        for name, (measured, value) in expected.items():
            compared += 1
            if not printed_from(measured / 1000.0, value):
                problems.append(f"{pin} {name}: runs give {measured:.7g} fF, Liberty "
                                f"{1000.0 * value:.7g} fF, not the run printed to "
                                f"{liberty.PRINT_DIGITS} digits")
    return problems, compared


def check_values(context):
    header, rows = committed_table(context)
    path, parsed = written_library(context, header, rows)
    problems, compared = value_problems(parsed, header, rows)
    print(f"capacitance attributes: {compared} values compared with the runs, from {path}")
    if problems:
        raise CheckFailed("capacitance attribute check missed:\n  " + "\n  ".join(problems))
    print("capacitance attribute check passed")


# REPRODUCTION

def committed_liberty(path):
    """A Liberty read and checked for the pad cell and every measured pin's figures."""
    try:
        parsed = read_library(path)
    except LibertyError as error:
        raise CheckFailed(f"Liberty {path} not read: {error}") from None
    measured_figures(parsed, path)
    return parsed


def reproduction_problems(parsed, points, outcomes):
    """Reruns against the Liberty interpolated at their transitions: the problems past
    REPRODUCTION_LIMIT, and one line per figure."""
    problems, lines = [], []
    for point, outcome in zip(points, outcomes):
        if not outcome.ok:
            problems.append(f"{point.pin}: run failed: {outcome.message}")
            continue
        for figure in build.LIBERTY_CURVES:
            index, values = liberty_curve(parsed, point.pin, figure)
            stored = bound.interpolate(index, values, point.tr_ns)
            rerun = outcome.figures[figure]
            if stored <= 0:
                problems.append(f"{point.pin} {figure}: committed {stored:.4f} fF is not positive")
                continue
            error = abs(rerun - stored) / stored
            lines.append(f"  {point.pin} {figure} at {point.tr_ns:g} ns: rerun {rerun:.4f} fF, "
                         f"committed {stored:.4f} fF ({100 * error:.3f} percent)")
            if error > REPRODUCTION_LIMIT:
                problems.append(f"{point.pin} {figure}: rerun {rerun:.4f} fF, "
                                f"committed {stored:.4f} fF")
    return problems, lines


def check_reproduce(context, liberty_path=None):
    path = liberty_path or os.path.join(build.ROOT, "liberty", context.corner.name,
                                        "samplecap_gpiov2.lib")
    try:
        parsed = committed_liberty(path)
    except CheckFailed as error:
        raise CheckFailed(f"reproduction missed: {error}") from None

    points = [context.point(pin, REPRODUCTION_TRANSITION) for pin in REPRODUCTION_SAMPLE]
    outcomes, _ = context.run(points, use_cache=False, stage="reproduce")
    problems, lines = reproduction_problems(parsed, points, outcomes)
    for line in lines:
        print(line)
    if problems:
        raise CheckFailed("reproduction missed:\n  " + "\n  ".join(problems))
    print("reproduction check passed")


# PAD DECK

def check_pad_deck(context):
    point = context.point("PAD", REPRODUCTION_TRANSITION)
    text = deck.render(point, context.netlist, context.models)
    folder = os.path.join(context.build_dir, "decks")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "pad_driver_off.sp")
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
        for figure in build.LIBERTY_CURVES:
            a, b = by_alter.figures[figure], fresh.figures[figure]
            error = abs(a - b) / abs(b) if b else math.inf
            lines.append(f"  {target.pin} at {target.tr_ns:g} ns, VCCD {target.vccd:g} V, {figure}: "
                         f"altered {a:.6f} fF, fresh load {b:.6f} fF")
            if error > ALTER_LIMIT:
                problems.append(f"{target.pin} {figure}: altered {a:.6f}, fresh {b:.6f} fF")
    return problems, lines


def check_alter(context):
    start = context.point("OUT", REPRODUCTION_TRANSITION)
    corner = context.corner
    targets = [context.point("OUT", 0.3, vccd=corner.vccd - 0.1),
               context.point("DM[0]", 1.0, vccd=corner.vccd + 0.1)]
    progress = Progress("alter", 1 + 2 * len(targets), context.progress)

    def timed(worker, point, how):
        progress.before(f"{point.pin} at {point.tr_ns:g} ns, VCCD {point.vccd:g} V, {how}")
        outcome = worker.run(point)
        progress.after(outcome.ok)
        return outcome

    altered = Worker(context.netlist, context.models)
    first = timed(altered, start, "loaded")
    if not first.ok:
        raise CheckFailed(f"alteration check: start point failed: {first.message}")
    pairs = []
    for target in targets:
        by_alter = timed(altered, target, "altered circuit")
        fresh = timed(Worker(context.netlist, context.models), target, "fresh load")
        pairs.append((target, by_alter, fresh))
    problems, lines = alteration_problems(pairs)
    for line in lines:
        print(line)
    if problems:
        raise CheckFailed("alteration check missed:\n  " + "\n  ".join(problems))
    print("alteration check passed: altered circuits give the figures of freshly loaded decks")


# KIT FINDING

def check_kit(context):
    header, rows = committed_table(context)
    path, parsed = written_library(context, header, rows)
    ours = {pin: figures["capacitance"] for pin, figures in measured_figures(parsed, path).items()}
    kit_path = kit.kit_liberty_path(context.corner.name)
    try:
        theirs = kit.kit_pin_capacitances(kit_path)
    except LibertyError as error:
        raise CheckFailed(f"kit Liberty not read: {error}") from None
    finding = kit.kit_finding(ours, theirs)
    view = netlist.LIBERTY_VIEW
    source = os.path.relpath(build.table_path(context.corner.name), build.ROOT)
    lines = ["Kit finding", "===========", "",
             f"This file is generated by ``samplecap check kit --corner {context.corner.name}`` "
             "from the committed", "measurement table, and is not edited. It is a finding, never a gate.", "",
             "Our ``capacitance`` (mean of rise and fall at 0.1 ns, operating state) is taken from",
             f"the {view} view of the pad, in the runs recorded in ``{source}``",
             f"({view} netlist sha256 ``{header.get(table.netlist_hash_name(view), 'not recorded')}``,",
             f"{header.get('measurement_version', 'measurement version not recorded')}, "
             f"{header.get('ngspice', 'ngspice version not recorded')}), and compared with the kit's",
             f"``{os.path.basename(kit_path)}``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - pin", "     - ours (pF)", "     - kit (pF)", "     - error (percent)"]
    for pin in sorted(finding["errors"]):
        lines += [f"   * - {pin}", f"     - {ours[pin]:.5f}", f"     - {theirs[pin][0]:.5f}",
                  f"     - {100 * finding['errors'][pin]:+.1f}"]
    median = finding["median_abs_error"]
    lines += ["", f"Median absolute error: {100 * median:.1f} percent over "
                  f"{len(finding['errors'])} pins." if median is not None else "No pin compared.", ""]
    if finding["uncompared"]:
        lines += [f"Not compared: {', '.join(finding['uncompared'])}.", ""]
    text = "\n".join(lines)
    target = os.path.join(build.ROOT, "doc", "kit_finding.rst")
    with open(target, "w") as handle:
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
