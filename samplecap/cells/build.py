import math
import os
import subprocess
import time
from dataclasses import dataclass, field

from samplecap import corners, kit
from samplecap.cells import deck, holdout, library, measure
from samplecap.engine.context import Session
from samplecap.errors import BuildFailed
from samplecap.liberty import cells as liberty_cells
from samplecap.liberty import cells_reader, lookup
from samplecap.paths import ROOT

CORNERS = holdout.CORNERS
NETLIST = os.path.join(ROOT, "build", "extracted", "{cell}.spice")
CONFIGURATION = os.path.join("signoff", "hd.toml")
LIBRARY_FILE = "samplecap_hd.lib"
GENERATOR = "samplecap build-cells"

# INDEX
TR_FIRST, TR_LAST = 0.01, 1.5      # ns, the kit's hd input transitions
LOAD_FIRST = 0.0005                # pF, the kit's hd least load
INDEX_DIGITS = 4                   # significant digits of an index point, so the Liberty prints the run's value

# MAX CAPACITANCE
SLOW_CORNER = "ss_100C_1v40"
MAX_TRANSITION = 1.5               # ns, output transition at max_capacitance
SEARCH_TR = TR_LAST                # ns, the slowest input of the index
SEARCH_LOADS = (0.02, 0.1)         # pF, the secant search's first two loads
SEARCH_TOLERANCE = 0.002           # share of MAX_TRANSITION at which the search stops
SEARCH_ROUNDS = 10                 # runs of one cell's search beyond its first two

# REFINEMENT
BOUND_SHARE = 0.05                 # of the direct run's value ...
BOUND_FLOOR = 0.002                # ns, ... or this, whichever is larger
REFINE_SHARE = 0.5                 # an interval is split where interpolation misses by this share of the bound
REFINE_ROUNDS = 3                  # an interval is split at most this many times over
TIMING_TABLES = liberty_cells.DELAY_TABLES
FIGURE_OF_TABLE = {"rise_power": "rise_energy", "fall_power": "fall_energy"}  # else the same name

# pin capacitance from the arc's run at this index position (transition, load)
PIN_CAP_POSITION = (3, 0)          # the middle transition (0.1225 ns) into the least load


def rounded(value, digits=INDEX_DIGITS):
    return float(f"{value:.{digits}g}")


def geometric(first, last, points=holdout.BASE_POINTS):
    ratio = (last / first) ** (1.0 / (points - 1))
    return [rounded(first * ratio ** k) for k in range(points - 1)] + [rounded(last)]


def bound(direct):
    return max(BOUND_SHARE * abs(direct), BOUND_FLOOR)


def say(text):
    # flushed, so that the lines keep their place among the runner's progress lines on stderr
    print(f"samplecap: cells: {text}", flush=True)


def print_stage(name, started):
    say(f"{name}: {time.monotonic() - started:.1f} s")


# NETLISTS

def extract():
    """signoff's own C-only extraction of the cells' layout, which signoff simulates too."""
    run = subprocess.run(["signoff", "extract", CONFIGURATION], cwd=ROOT, capture_output=True,
                         text=True)
    if run.returncode != 0:
        raise BuildFailed(f"signoff extract {CONFIGURATION} failed ({run.returncode}): "
                          f"{(run.stderr or run.stdout).strip()[-400:]}")
    for cell in library.CELLS:
        if not os.path.isfile(NETLIST.format(cell=cell.name)):
            raise BuildFailed(f"signoff extract wrote no {NETLIST.format(cell=cell.name)}")


# SESSIONS

class Runs:
    """Arc and leakage runs of one corner, through the cache; a failed run fails the build."""

    def __init__(self, corner_name, jobs, build_dir, progress):
        self.corner = corners.corner(corner_name)
        models = kit.models_path()
        included = corners.included_files(models, self.corner.process)
        self.arcs = Session("cell_arc", NETLIST, models, included, build_dir,
                            f"cells-{corner_name}", jobs, progress)
        self.leakage = Session("cell_leakage", NETLIST, models, included, build_dir,
                               f"cells-leakage-{corner_name}", jobs, progress)
        self.figures = {}

    def arc_figures(self, wanted, stage):
        """{(cell, pin, tr_ns, load_pf): figures} of every wanted point."""
        wanted = [point for point in dict.fromkeys(wanted) if point not in self.figures]
        if wanted:
            points = [deck.arc_point(cell, pin, self.corner.name, tr, load)
                      for cell, pin, tr, load in wanted]
            outcomes, _ = self.arcs.run(points, stage=f"{stage} {self.corner.name}")
            failed = [(point, outcome.message) for point, outcome in zip(wanted, outcomes)
                      if not outcome.ok]
            if failed:
                shown = "; ".join(f"{cell} {pin} {tr:g} ns {load:g} pF: {message}"
                                  for (cell, pin, tr, load), message in failed[:5])
                raise BuildFailed(f"{len(failed)} arc runs failed at {self.corner.name}: {shown}")
            for point, outcome in zip(wanted, outcomes):
                self.figures[point] = outcome.figures
        return self.figures

    def leakage_figures(self):
        """{cell: [(state, nW)]} of every cell's input states, in one batch."""
        wanted = [(cell.name, state) for cell in library.CELLS
                  for state in library.leakage_states(cell.name)]
        points = [deck.leakage_point(cell, state, self.corner.name) for cell, state in wanted]
        outcomes, _ = self.leakage.run(points, stage=f"leakage {self.corner.name}")
        values = {}
        for (cell, state), outcome in zip(wanted, outcomes):
            if not outcome.ok:
                raise BuildFailed(f"leakage of {cell} {deck.state_text(state)} at "
                                  f"{self.corner.name} failed: {outcome.message}")
            values.setdefault(cell, []).append((state, outcome.figures["leakage"]))
        return values


# MAX CAPACITANCE

def slowest_transition(figures):
    return max(figures["rise_transition"], figures["fall_transition"])


def search_max_capacitance(jobs, build_dir, progress):
    """Per cell, the load at which the slowest output transition of its arcs reaches
    MAX_TRANSITION under the slowest input at the slow corner, by the secant method on the
    load; rounded down at INDEX_DIGITS."""
    runs = Runs(SLOW_CORNER, jobs, build_dir, progress)
    tried = {cell.name: list(SEARCH_LOADS) for cell in library.CELLS}
    found = {}
    for _ in range(SEARCH_ROUNDS + 1):
        wanted = [(cell.name, arc.pin, SEARCH_TR, load) for cell in library.CELLS
                  if cell.name not in found for arc in cell.arcs for load in tried[cell.name]]
        figures = runs.arc_figures(wanted, "max_capacitance")
        for cell in library.CELLS:
            if cell.name in found:
                continue
            loads = tried[cell.name]
            slow = [max(slowest_transition(figures[cell.name, arc.pin, SEARCH_TR, load])
                        for arc in cell.arcs) for load in loads]
            errors = [value - MAX_TRANSITION for value in slow]
            best = min(range(len(loads)), key=lambda k: abs(errors[k]))
            if abs(errors[best]) <= SEARCH_TOLERANCE * MAX_TRANSITION:
                found[cell.name] = round_down(loads[best])
                continue
            # secant through the nearest runs on either side of the target once they bracket it,
            # else through the two nearest, so that an overshoot is not run again
            below = [k for k in range(len(loads)) if errors[k] < 0]
            above = [k for k in range(len(loads)) if errors[k] > 0]
            if below and above:
                near = [max(below, key=lambda k: errors[k]), min(above, key=lambda k: errors[k])]
            else:
                near = sorted(range(len(loads)), key=lambda k: abs(errors[k]))[:2]
            (l1, e1), (l2, e2) = ((loads[k], errors[k]) for k in near)
            if e1 == e2:
                raise BuildFailed(f"max_capacitance of {cell.name}: transitions at {l1:g} and "
                                  f"{l2:g} pF are equal")
            load = l1 - e1 * (l2 - l1) / (e2 - e1)
            if not load > 0:
                raise BuildFailed(f"max_capacitance of {cell.name}: the secant gives {load:g} pF")
            tried[cell.name].append(rounded(load, 6))
        if len(found) == len(library.CELLS):
            return found
    missing = [name for name in tried if name not in found]
    raise BuildFailed(f"max_capacitance search did not meet {SEARCH_TOLERANCE:g} of "
                      f"{MAX_TRANSITION:g} ns within {SEARCH_ROUNDS} runs for {', '.join(missing)}")


def round_down(value, digits=INDEX_DIGITS):
    scale = 10 ** (digits - 1 - math.floor(math.log10(value)))
    # the product is rounded first, because 0.01002 * 1e5 is 1001.9999999999999 in binary
    return rounded(math.floor(round(value * scale, 6)) / scale, digits)


# TABLES

@dataclass
class ArcTable:
    cell: str
    pin: str
    index_1: list                       # ns
    index_2: list                       # pF
    splits: list = field(default_factory=list)      # (axis, low, high, table, miss share) of each split


def grid_points(arc):
    return [(arc.cell, arc.pin, tr, load) for tr in arc.index_1 for load in arc.index_2]


def interval_checks(arc):
    """Midpoint runs of every interval of each axis at every point of the other:
    (axis, lower end, upper end, midpoint run, lower end's run, upper end's run)."""
    checks = []
    for low, high in zip(arc.index_1, arc.index_1[1:]):
        middle = rounded((low + high) / 2)
        for load in arc.index_2:
            checks.append(("index_1", low, high, (middle, load), (low, load), (high, load)))
    for low, high in zip(arc.index_2, arc.index_2[1:]):
        middle = rounded((low + high) / 2)
        for tr in arc.index_1:
            checks.append(("index_2", low, high, (tr, middle), (tr, low), (tr, high)))
    return checks


def interval_misses(arc, figures):
    """{(axis, low, high): (table, miss)} of the intervals where linear interpolation misses the
    midpoint's direct run by more than REFINE_SHARE of the bound, miss as a share of the bound."""
    misses = {}
    for axis, low, high, middle, lower, upper in interval_checks(arc):
        direct, first, second = (figures[(arc.cell, arc.pin, *point)] for point in (middle, lower, upper))
        position = middle[0] if axis == "index_1" else middle[1]
        share = (position - low) / (high - low)
        for name in TIMING_TABLES:
            interpolated = first[name] + share * (second[name] - first[name])
            miss = abs(interpolated - direct[name]) / bound(direct[name])
            if miss > REFINE_SHARE and miss > misses.get((axis, low, high), (None, 0.0))[1]:
                misses[axis, low, high] = (name, miss)
    return misses


def refine(arcs, corner_runs):
    """Split every interval where linear interpolation misses, for at most REFINE_ROUNDS rounds,
    with every arc's runs of a round in one batch. Returns the intervals that still miss, as
    (cell, pin, axis, low, high, table, miss)."""
    active, left = list(arcs), []
    for round_number in range(REFINE_ROUNDS + 1):
        wanted = []
        for arc in active:
            wanted += grid_points(arc)
            wanted += [(arc.cell, arc.pin, *check[3]) for check in interval_checks(arc)]
        figures = corner_runs.arc_figures(wanted, f"refinement round {round_number}")
        still = []
        for arc in active:
            misses = interval_misses(arc, figures)
            if not misses:
                continue
            if round_number == REFINE_ROUNDS:
                left += [(arc.cell, arc.pin, axis, low, high, name, miss)
                         for (axis, low, high), (name, miss) in sorted(misses.items())]
                continue
            for (axis, low, high), (name, miss) in sorted(misses.items()):
                index = arc.index_1 if axis == "index_1" else arc.index_2
                index.append(rounded((low + high) / 2))
                index.sort()
                arc.splits.append((axis, low, high, name, miss))
            still.append(arc)
        active = still
        if not active:
            break
    corner_runs.arc_figures([point for arc in arcs for point in grid_points(arc)], "tables")
    return left


def arc_tables(arc, figures):
    tables = {}
    for name in liberty_cells.DELAY_TABLES + liberty_cells.POWER_TABLES:
        figure = FIGURE_OF_TABLE.get(name, name)
        tables[name] = [[figures[(arc.cell, arc.pin, tr, load)][figure] for load in arc.index_2]
                        for tr in arc.index_1]
    return tables


# CORNER

@dataclass
class CornerBuild:
    corner: str
    library: dict
    arcs: dict                          # (cell, pin): ArcTable
    unrefined: list                     # (cell, pin, axis, low, high, table, miss share)
    seconds: float
    runs: Runs                          # the corner's runs, which the hold-out points join


def build_corner(corner_name, max_capacitance, base_index, jobs, build_dir, progress):
    started = time.monotonic()
    corner_runs = Runs(corner_name, jobs, build_dir, progress)
    arcs = {}
    for cell in library.CELLS:
        for arc in cell.arcs:
            arcs[cell.name, arc.pin] = ArcTable(cell.name, arc.pin, list(base_index[cell.name][0]),
                                                list(base_index[cell.name][1]))

    unrefined = refine(list(arcs.values()), corner_runs)

    leakage_values = corner_runs.leakage_figures()
    cells = []
    for cell in library.CELLS:
        pins = {}
        arc_entries = []
        for arc in cell.arcs:
            table = arcs[cell.name, arc.pin]
            tr = base_index[cell.name][0][PIN_CAP_POSITION[0]]
            load = base_index[cell.name][1][PIN_CAP_POSITION[1]]
            figures = corner_runs.figures[(cell.name, arc.pin, tr, load)]
            pins[arc.pin] = {"rise_capacitance": figures["c_in_rise"],
                             "fall_capacitance": figures["c_in_fall"]}
            arc_entries.append({"related_pin": arc.pin, "sense": arc.sense, "when": arc.when,
                                "index_1": table.index_1, "index_2": table.index_2,
                                "tables": arc_tables(table, corner_runs.figures)})
        leakage = [{"when": library.condition(state), "value": value}
                   for state, value in leakage_values[cell.name]]
        cells.append({"name": cell.name, "area": cell.area, "output": cell.output,
                      "function": cell.function, "max_capacitance": max_capacitance[cell.name],
                      "pins": {pin: pins[pin] for pin in cell.inputs}, "leakage": leakage,
                      "arcs": arc_entries})
    library_entry = {"name": f"samplecap_hd__{corner_name}", "corner": corners.corner(corner_name),
                     "generator": GENERATOR, "cells": cells}
    return CornerBuild(corner_name, library_entry, arcs, unrefined, time.monotonic() - started,
                       corner_runs)


# UNSEEN POINTS

@dataclass(frozen=True)
class Unseen:
    cell: str
    pin: str
    table: str
    tr_ns: float
    load_pf: float
    direct: float
    interpolated: float

    @property
    def miss(self):
        """Error as a share of the bound, 1 at the bound."""
        return abs(self.interpolated - self.direct) / bound(self.direct)


def unseen_points(corner_runs, path, base_index, positions=None):
    """Direct runs at the corner's hold-out points against the written Liberty, read back and
    interpolated as OpenSTA does."""
    corner_name = corner_runs.corner.name
    positions = holdout.load() if positions is None else positions
    parsed = cells_reader.read_cells_library(path)
    wanted = {}
    for (cell, pin, corner), cell_positions in positions.items():
        if corner != corner_name or cell not in parsed["cells"]:
            continue
        for position in cell_positions:
            tr, load = holdout.resolve(position, *base_index[cell])
            wanted[cell, pin, rounded(tr, 6), rounded(load, 6)] = None
    figures = corner_runs.arc_figures(list(wanted), "unseen points")
    found = []
    for cell, pin, tr, load in wanted:
        for name in TIMING_TABLES:
            table = parsed["tables"].get((cell, pin, name))
            if table is None:
                raise BuildFailed(f"{path} has no {name} table of {cell} from {pin}")
            interpolated = lookup.bilinear(table.index_1, table.index_2, table.values, tr, load)
            found.append(Unseen(cell, pin, name, tr, load, figures[cell, pin, tr, load][name],
                                interpolated))
    return found


def worst_by_arc(found):
    worst = {}
    for entry in found:
        key = (entry.cell, entry.pin)
        if key not in worst or entry.miss > worst[key].miss:
            worst[key] = entry
    return worst


# WHOLE BUILD

def base_indexes(max_capacitance):
    transitions = geometric(TR_FIRST, TR_LAST)
    return {cell: (transitions, geometric(LOAD_FIRST, value))
            for cell, value in max_capacitance.items()}


def without(library_entry, cells):
    entry = dict(library_entry)
    entry["cells"] = [cell for cell in library_entry["cells"] if cell["name"] not in cells]
    return entry


def build(corner_names=CORNERS, jobs=None, build_dir=None, progress=True):
    """Every corner's samplecap_hd.lib under build/lib, less the cells whose hold-out points miss;
    returns {corner: (path, CornerBuild, unseen entries, cells left out)}."""
    build_dir = build_dir or os.path.join(ROOT, "build")
    jobs = jobs or len(os.sched_getaffinity(0))
    started = time.monotonic()
    extract()
    print_stage("extraction", started)

    stage = time.monotonic()
    max_capacitance = search_max_capacitance(jobs, build_dir, progress)
    for cell, value in max_capacitance.items():
        say(f"max_capacitance {cell} {value:g} pF")
    print_stage("max_capacitance", stage)
    base_index = base_indexes(max_capacitance)

    results = {}
    for corner_name in corner_names:
        stage = time.monotonic()
        built = build_corner(corner_name, max_capacitance, base_index, jobs, build_dir, progress)
        folder = os.path.join(build_dir, "lib", corner_name)
        os.makedirs(folder, exist_ok=True)
        whole = os.path.join(folder, "samplecap_hd.all.lib")
        liberty_cells.write_cells_library(built.library, whole)
        found = unseen_points(built.runs, whole, base_index)
        worst = worst_by_arc(found)
        missed = sorted({cell for (cell, _), entry in worst.items() if entry.miss > 1.0})
        path = os.path.join(folder, LIBRARY_FILE)
        if len(missed) < len(built.library["cells"]):
            liberty_cells.write_cells_library(without(built.library, missed), path)
        elif os.path.exists(path):
            os.remove(path)
        results[corner_name] = (path, built, found, missed)
        for (cell, pin), entry in sorted(worst.items()):
            say(f"unseen {corner_name} {cell} {pin}: worst {entry.table} at "
                f"{entry.tr_ns:g} ns {entry.load_pf:g} pF, table {entry.interpolated:.6g} ns, "
                f"run {entry.direct:.6g} ns, {100 * entry.miss:.0f} percent of the bound")
        for (cell, pin), table in built.arcs.items():
            say(f"{corner_name} {cell} {pin}: {len(table.index_1)} by "
                f"{len(table.index_2)} after {len(table.splits)} splits")
        for cell, pin, axis, low, high, name, miss in built.unrefined:
            say(f"refinement left {corner_name} {cell} {pin} {axis} "
                f"{low:g} to {high:g}: {name} misses by {100 * miss:.0f} percent of the bound")
        print_stage(f"corner {corner_name}", stage)
    print_stage("build", started)
    return results


# RESULTS PAGE

RESULTS_PAGE = os.path.join(ROOT, "doc", "hd_results.rst")


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def short(cell):
    return cell.replace(library.PREFIX, "")


def render_results(results):
    first = next(iter(results.values()))[1]
    lines = ["Driver cells: results", "=====================", "",
             f"Generated by ``{GENERATOR}`` from its runs, its Liberty read back and the hold-out "
             f"points of ``tests/cases/hd_holdout.toml``, and not edited. A delay or transition "
             f"misses where it is off its direct run by more than {100 * BOUND_SHARE:g} percent or "
             f"{1000 * BOUND_FLOOR:g} ps, whichever is larger, and a miss is given as a share of "
             f"that bound.", "",
             "max_capacitance", "---------------", "",
             f"The load at which the slowest output transition of a cell's arcs reaches "
             f"{MAX_TRANSITION:g} ns under a {SEARCH_TR:g} ns input at {SLOW_CORNER}, written at "
             f"every corner.", ""]
    lines += list_table(["cell", "max_capacitance (pF)"],
                        [[short(cell["name"]), f"{cell['max_capacitance']:g}"]
                         for cell in first.library["cells"]])
    for corner_name, (path, built, found, missed) in results.items():
        title = f"Corner {corner_name}"
        lines += [title, "-" * len(title), ""]
        if missed:
            lines += [f"Left out of the library for missing at their hold-out points: "
                      f"{', '.join(short(cell) for cell in missed)}.", ""]
        worst = worst_by_arc(found)
        rows = []
        for (cell, pin), table in built.arcs.items():
            entry = worst[cell, pin]
            rows.append([f"{short(cell)} {pin}", f"{len(table.index_1)} by {len(table.index_2)}",
                         str(len(table.splits)), entry.table,
                         f"{entry.tr_ns:.4g} ns, {entry.load_pf:.4g} pF",
                         f"{1000 * entry.interpolated:.2f}", f"{1000 * entry.direct:.2f}",
                         f"{entry.miss:.2f}"])
        lines += list_table(["arc", "table size", "splits", "worst hold-out table", "at",
                             "Liberty (ps)", "run (ps)", "miss"], rows)
        rows = []
        for cell in built.library["cells"]:
            for pin, figures in cell["pins"].items():
                rows.append([f"{short(cell['name'])} {pin}",
                             f"{1000 * figures['rise_capacitance']:.3f}",
                             f"{1000 * figures['fall_capacitance']:.3f}",
                             " ".join(f"{entry['when']} {entry['value']:.4g}"
                                      for entry in cell["leakage"])])
        lines += list_table(["pin", "rise_capacitance (fF)", "fall_capacitance (fF)",
                             "leakage_power by state (nW)"], rows)
    return "\n".join(lines)


def write_results(results, path=RESULTS_PAGE):
    text = render_results(results)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# COMMITTED LIBRARY

COMMITTED = os.path.join(ROOT, "liberty", "{corner}", LIBRARY_FILE)
PENDING = os.path.join(ROOT, "signoff", "pending")
LEFT_OUT_KEY = "hd:liberty:{cell}/{corner}/present"


def entries(path):
    """Every figure of a cells library by name, as its text gives it."""
    parsed = cells_reader.read_cells_library(path)
    found = {}
    for cell, figures in parsed["cells"].items():
        for name in ("area", "cell_leakage_power", "max_capacitance", "function", "output"):
            found[cell, name] = figures[name]
        for when, value in figures["leakage"].items():
            found[cell, "leakage_power", when] = value
        for pin, values in figures["pins"].items():
            for name, value in values.items():
                found[cell, pin, name] = value
        for pin, arc in figures["arcs"].items():
            found[cell, pin, "timing"] = (arc["sense"], arc["when"])
    for (cell, pin, name), table in parsed["tables"].items():
        found[cell, pin, name, "index_1"] = tuple(table.index_1)
        found[cell, pin, name, "index_2"] = tuple(table.index_2)
        for row, values in enumerate(table.values):
            for column, value in enumerate(values):
                found[cell, pin, name, row, column] = float(value)
    return found


def differences(built, committed):
    """(entry, built, committed) of every entry that differs as printed, or that one lacks."""
    first, second = entries(built), entries(committed)
    return [(key, first.get(key), second.get(key)) for key in sorted(set(first) | set(second), key=repr)
            if first.get(key) != second.get(key)]


def pending_keys(path=PENDING):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BuildFailed(f"cannot read the pending list {path}: {error}") from error
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


# REPORT

def report(results, compare=False, pending=PENDING, committed=COMMITTED):
    """0 when every cell left out stands on the pending list by its key, no cell written stands
    there, and, with compare, each library equals the committed one entry by entry."""
    code = 0
    keys = pending_keys(pending)
    for corner_name, (path, built, found, missed) in results.items():
        for cell in library.CELL_BY_NAME:
            key = LEFT_OUT_KEY.format(cell=cell, corner=corner_name)
            if cell in missed and key not in keys:
                worst = max((entry.miss for entry in found if entry.cell == cell), default=math.nan)
                say(f"{cell} misses at its hold-out points at {corner_name} "
                    f"({100 * worst:.0f} percent of the bound) and is left out, but {key} is not "
                    f"in {pending}")
                code = 1
            elif cell not in missed and key in keys:
                say(f"{key} stands in {pending}, but {cell} meets its hold-out "
                    f"points at {corner_name}")
                code = 1
        if not os.path.exists(path):
            say(f"no library at {corner_name}: every cell's hold-out points miss")
            code = 1
        elif compare:
            reference = committed.format(corner=corner_name)
            if not os.path.exists(reference):
                say(f"the committed {reference} is missing")
                code = 1
                continue
            found_differences = differences(path, reference)
            for key, new, old in found_differences[:20]:
                say(f"{corner_name} {' '.join(map(str, key))}: built {new}, "
                    f"committed {old}")
            if found_differences:
                say(f"{corner_name}: {len(found_differences)} entries differ "
                    f"from {reference}")
                code = 1
            else:
                say(f"{corner_name}: every entry equals {reference}")
    return code
