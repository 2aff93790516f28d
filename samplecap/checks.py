import os
import sys

from . import bound, build, deck, holdout, kit, liberty, measure, pins, table
from .errors import ProjectError
from .liberty_reader import LibertyError, pin_figures, read_library
from .ngspice import Ngspice, NgspiceError
from .runner import Worker

ORDER_THRESHOLD = 0.015           # direct runs must differ by more than this to fix an order
REPRODUCTION_LIMIT = 0.005
ALTER_LIMIT = 1e-6
REPRODUCTION_SAMPLE = ("OUT", "OE_N", "DM[0]", "ENABLE_H", "PAD")
REPRODUCTION_TRANSITION = 0.1
FRESH_HOLDOUT = (("OUT", "first"), ("DM[0]", "last"), ("ENABLE_H", "first"),
                 ("HLD_H_N", "last"), ("PAD", "first"), ("PAD", "last"))
RECEIVER_FIGURES = {"receiver_capacitance1_rise": "c1_rise", "receiver_capacitance2_rise": "c2_rise",
                    "receiver_capacitance1_fall": "c1_fall", "receiver_capacitance2_fall": "c2_fall"}


class CheckFailed(ProjectError):
    pass


def committed_table(context):
    try:
        return table.read_table(build.table_path(context.corner.name))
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
    """Every measured pin's figures from a read library; a pin without them fails the check."""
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
    table_name = {value: key for key, value in RECEIVER_FIGURES.items()}[figure]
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


# UNSEEN POINTS

def check_unseen(context, fresh=False):
    header, rows = committed_table(context)
    path, parsed = written_library(context, header, rows)
    holdout = [row for row in rows if row["role"] == "holdout"]
    expected = {(row["pin"], row["tr_ns"]) for row in holdout.load_holdout()
                if row["corner"] == context.corner.name}
    found = {(row["pin"], row["tr_ns"]) for row in holdout}
    problems = []
    if expected - found:
        problems.append(f"hold-out points missing from the table: {sorted(expected - found)}")
    compared = list(holdout)
    if fresh:
        subset = [row for row in holdout.load_holdout() if row["corner"] == context.corner.name
                  and (row["pin"], row["interval"]) in FRESH_HOLDOUT]
        points = [context.point(row["pin"], row["tr_ns"]) for row in subset]
        outcomes, _ = context.run(points, use_cache=False)
        for row, outcome in zip(subset, outcomes):
            entry = {"pin": row["pin"], "tr_ns": row["tr_ns"], "role": "fresh",
                     "status": "ok" if outcome.ok else "failed", "message": outcome.message}
            entry.update(outcome.figures)
            compared.append(entry)
    worst_by_class = {}
    for row in compared:
        label = f"{row['pin']} at {row['tr_ns']:g} ns ({row['role']})"
        if row["status"] != "ok":
            problems.append(f"{label}: run failed: {row['message']}")
            continue
        share, (figure, measured, predicted) = compare_row(parsed, row, build.LIBERTY_CURVES)
        pin_class = pins.PIN_BY_NAME[row["pin"]].pin_class
        if share > worst_by_class.get(pin_class, (0.0,))[0]:
            worst_by_class[pin_class] = (share, label, figure, measured, predicted)
        if share > 1.0:
            problems.append(f"{label}: {figure} measured {measured:.4f} fF, "
                            f"Liberty {predicted:.4f} fF")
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
    for row in rows:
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

def value_problems(parsed, header, rows):
    index = sorted(float(value) for value in header["index"].split())
    by_pin = build.operating_rows(rows)
    problems, compared = [], 0
    for pin in pins.DRIVEN:
        figures = pin_figures(parsed, pin)
        entries = by_pin[pin]
        typical = entries[liberty.TYPICAL_TRANSITION]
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
        for name, (measured, value) in expected.items():
            compared += 1
            if not bound.within_bound(measured, 1000.0 * value):
                problems.append(f"{pin} {name}: runs give {measured:.4f} fF, "
                                f"Liberty {1000.0 * value:.4f} fF")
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

def check_reproduce(context):
    committed = os.path.join(build.ROOT, "liberty", context.corner.name, "samplecap_gpiov2.lib")
    try:
        parsed = read_library(committed)
    except LibertyError as error:
        raise CheckFailed(f"reproduction missed: committed Liberty not read: {error}")
    points = [context.point(pin, REPRODUCTION_TRANSITION) for pin in REPRODUCTION_SAMPLE]
    outcomes, _ = context.run(points, use_cache=False)
    problems = []
    for point, outcome in zip(points, outcomes):
        if not outcome.ok:
            problems.append(f"{point.pin}: run failed: {outcome.message}")
            continue
        for figure in build.LIBERTY_CURVES:
            index, values = liberty_curve(parsed, point.pin, figure)
            stored = bound.interpolate(index, values, point.tr_ns)
            error = abs(outcome.figures[figure] - stored) / stored
            print(f"  {point.pin} {figure} at {point.tr_ns:g} ns: rerun {outcome.figures[figure]:.4f} fF, "
                  f"committed {stored:.4f} fF ({100 * error:.3f} percent)")
            if error > REPRODUCTION_LIMIT:
                problems.append(f"{point.pin} {figure}: rerun {outcome.figures[figure]:.4f} fF, "
                                f"committed {stored:.4f} fF")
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
    spice = Ngspice()
    try:
        spice.load(text)
        spice.run_commands(["save v_pad#branch", "op"])
        current = spice.vector("v_pad#branch")[0]
    except NgspiceError as error:
        raise CheckFailed(f"PAD deck {path} did not run: {error}")
    try:
        measure.driver_off(current)
    except measure.MeasurementError as error:
        raise CheckFailed(f"{path}: {error}")
    print(f"driver off: PAD draws {current:.3g} A at VDDIO/2 in {path}")


# ALTERATION AGAINST A FRESH LOAD

def check_alter(context):
    start = context.point("OUT", REPRODUCTION_TRANSITION)
    corner = context.corner
    targets = [context.point("OUT", 0.3, vccd=corner.vccd - 0.1),
               context.point("DM[0]", 1.0, vccd=corner.vccd + 0.1)]
    altered = Worker(context.netlist, context.models)
    first = altered.run(start)
    if not first.ok:
        raise CheckFailed(f"alteration check: start point failed: {first.message}")
    problems = []
    for target in targets:
        by_alter = altered.run(target)
        fresh = Worker(context.netlist, context.models).run(target)
        if not (by_alter.ok and fresh.ok):
            problems.append(f"{target.pin}: altered {by_alter.message or 'ok'}, "
                            f"fresh {fresh.message or 'ok'}")
            continue
        for figure in build.LIBERTY_CURVES:
            a, b = by_alter.figures[figure], fresh.figures[figure]
            error = abs(a - b) / abs(b)
            print(f"  {target.pin} at {target.tr_ns:g} ns, VCCD {target.vccd:g} V, {figure}: "
                  f"altered {a:.6f} fF, fresh load {b:.6f} fF")
            if error > ALTER_LIMIT:
                problems.append(f"{target.pin} {figure}: altered {a:.6f}, fresh {b:.6f} fF")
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
    lines = ["Kit finding", "===========", "",
             f"This file is generated by ``samplecap check kit --corner {context.corner.name}`` "
             "from the committed", "measurement table, and is not edited. It is a finding, never a gate.", "",
             f"Our ``capacitance`` (mean of rise and fall at 0.1 ns, operating state) against the",
             f"kit's ``{os.path.basename(kit_path)}``.", "",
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
    try:
        CHECKS[name](context, **options)
    except CheckFailed as failure:
        print(str(failure))
        return 1
    return 0
