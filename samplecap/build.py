import hashlib
import math
import os
import sys

from . import MEASUREMENT_VERSION, bound, cache, corners, deck, holdout, kit, liberty, netlist, pins
from . import runner, table
from .errors import ProjectError
from .ngspice import Ngspice

ROOT = deck.ROOT
BASE_INDEX = holdout.BASE_INDEX
REFINE_ROUNDS = 3                  # each round measures the middle of every unchecked interval
LIBERTY_CURVES = liberty.CURVES
# the code that turns a deck into figures; its hash is part of every cache key and of the table
MEASUREMENT_CODE = ("samplecap/measure.py", "samplecap/deck.py", "samplecap/runner.py",
                    "samplecap/ngspice.py")
DECK_TEMPLATES = ("decks/pin_cap.sp", "decks/side_states.toml")


class BuildFailed(ProjectError):
    pass


def table_path(corner_name):
    return os.path.join(ROOT, "char", f"{corner_name}.csv")


# CONTEXT

class Context:
    def __init__(self, corner_name, jobs=None, build_dir=None, progress=True):
        self.corner = corners.corner(corner_name)
        self.build_dir = build_dir or os.path.join(ROOT, "build")
        self.jobs = jobs or os.cpu_count() or 1
        self.progress = progress
        prepared = netlist.prepare(out_dir=os.path.join(self.build_dir, "netlist"))
        self.netlist = prepared.netlist_path
        self.netlist_changes = prepared.changes
        self.models = kit.models_path()
        self.included = [self.netlist] + corners.included_files(self.models, self.corner.process)
        self.ngspice_version = Ngspice().version
        self.measurement_version = f"{MEASUREMENT_VERSION} {file_hash(MEASUREMENT_CODE)}"
        # taken now, so that a source edited during a long build cannot enter the table
        self.hashes = table_hashes(self)
        self.cache = cache.Cache(os.path.join(self.build_dir, "cache", "results.sqlite"))
        self.run_root = os.path.join(self.build_dir, "runs")

    def point(self, pin, tr_ns, state=None, tmax_ps=deck.TMAX_PS, vccd=None):
        corner = self.corner
        return deck.Point(pin, pins.state_for(pin, state), corner.name, corner.process,
                          vccd if vccd is not None else corner.vccd, corner.vddio, corner.temp,
                          float(tr_ns), tmax_ps)

    def key(self, point):
        text = deck.render(point, self.netlist, self.models)
        return cache.cache_key(text, self.included, self.ngspice_version,
                               self.measurement_version), text

    def run(self, points, use_cache=True, stage="runs"):
        """Outcomes of the points, from the cache where present; new results go into the cache."""
        keys = [self.key(point)[0] for point in points]
        outcomes, missing = {}, []
        for number, (point, key) in enumerate(zip(points, keys)):
            stored = self.cache.get(key) if use_cache else None
            if stored is None:
                missing.append(number)
            elif stored.status == "ok":
                figures = dict(stored.figures)
                off = figures.pop("driver_off_current", None)
                outcomes[number] = runner.Outcome(True, figures, driver_off_current=off)
            else:
                outcomes[number] = runner.Outcome(False, message=stored.message)
        if missing:
            fresh = runner.run_points([points[n] for n in missing], self.netlist, self.models,
                                      self.jobs, self.run_root, self.progress, stage=stage)
            for local, number in enumerate(missing):
                outcome = fresh[local]
                outcomes[number] = outcome
                if outcome.ok:
                    figures = dict(outcome.figures)
                    if outcome.driver_off_current is not None:
                        figures["driver_off_current"] = outcome.driver_off_current
                    self.cache.put_ok(keys[number], points[number], figures)
                else:
                    self.cache.put_failed(keys[number], points[number], outcome.message)
        return [outcomes[n] for n in range(len(points))], keys


# MEASUREMENT TABLE

def file_hash(paths):
    digest = hashlib.sha256()
    for path in paths:
        with open(os.path.join(ROOT, path) if not os.path.isabs(path) else path, "rb") as handle:
            digest.update(handle.read())
    return digest.hexdigest()


def table_hashes(context):
    return {
        "netlist_sha256": file_hash([context.netlist]),
        "deck_templates_sha256": file_hash(DECK_TEMPLATES),
        "measurement_code_sha256": file_hash(MEASUREMENT_CODE),
        "ngspice": context.ngspice_version,
        "measurement_version": MEASUREMENT_VERSION,
    }


# LIBERTY FROM TABLE

def operating_rows(rows, roles=("index",)):
    found = {}
    for row in rows:
        if row["role"] in roles and row["state"] == pins.state_for(row["pin"]):
            found.setdefault(row["pin"], {})[row["tr_ns"]] = row
    return found


def library_from_table(corner, header, rows, generator):
    """Liberty data of every pin, and a miss for each pin that lacks a figure the Liberty needs:
    (pin, figures, transition, message)."""
    index = table.index_of(header)
    by_pin = operating_rows(rows)
    measured, misses = {}, []
    for pin in pins.DRIVEN:
        entries = by_pin.get(pin, {})
        lacking = [tr for tr in index if tr not in entries or entries[tr]["status"] != "ok"]
        for tr in lacking:
            message = entries[tr]["message"] if tr in entries else "not run"
            misses.append((pin, LIBERTY_CURVES, tr, message))
        if lacking:
            continue
        # fF to pF
        measured[pin] = {curve: [entries[tr][curve] / 1000.0 for tr in index]
                         for curve in LIBERTY_CURVES}
    library = {"name": "samplecap_gpiov2", "corner": corner.name, "process": corner.process,
               "vccd": corner.vccd, "vddio": corner.vddio, "temp": corner.temp,
               "generator": generator, "index": index, "pins": measured}
    return library, misses


def miss_lines(misses):
    return [f"{pin} lacks {', '.join(figures)} at {tr:g} ns: {message}"
            for pin, figures, tr, message in misses]


def interval_misses(header, rows):
    """Index intervals whose middle run misses linear interpolation by more than the bound."""
    index = table.index_of(header)
    by_pin = operating_rows(rows, roles=("index", "middle"))
    misses = []
    for pin in pins.DRIVEN:
        entries = by_pin.get(pin, {})
        for left, right in zip(index, index[1:]):
            middle = round(math.sqrt(left * right), 4)
            row = entries.get(middle)
            if row is None or row["status"] != "ok" or row["role"] != "middle":
                continue
            for curve in LIBERTY_CURVES:
                values = [entries[left][curve], entries[right][curve]]
                predicted = bound.interpolate([left, right], values, middle)
                if not bound.within_bound(row[curve], predicted):
                    misses.append((pin, curve, left, right, row[curve], predicted))
    return misses


# FULL BUILD

def full_build(context, out=sys.stdout):
    corner = context.corner
    rows, index = [], set(BASE_INDEX)
    holdout_rows = [row for row in holdout.load_holdout() if row["corner"] == corner.name]

    # the plan, before the first run
    base = sorted(index)
    print(f"samplecap: plan at {corner.name} on {context.jobs} workers: "
          f"index {len(pins.DRIVEN) * len(base)} runs, interval middles in up to {REFINE_ROUNDS} "
          f"rounds ({len(pins.DRIVEN) * (len(base) - 1)} runs in the first), "
          f"side states {len(pins.SIDE_STATES) * len(BASE_INDEX)} runs, "
          f"hold-out {len(holdout_rows)} runs", file=out, flush=True)

    def measure_points(specs, stage):
        points = [context.point(pin, tr, state) for pin, tr, state, role in specs]
        outcomes, keys = context.run(points, stage=stage)
        for (pin, tr, state, role), point, outcome, key in zip(specs, points, outcomes, keys):
            rows.append(table.table_row(point, role, outcome, key))
        return outcomes

    def parsed(rows):
        return [table.parse_row(row, f"run {number}") for number, row in enumerate(rows)]

    # index points of every pin in its written state
    measure_points([(pin, tr, None, "index") for pin in pins.DRIVEN for tr in sorted(index)], "index")

    # middles of intervals, until linear interpolation holds or the rounds run out
    checked = set()
    for round_number in range(REFINE_ROUNDS):
        header = {"index": " ".join(f"{tr:g}" for tr in sorted(index))}
        specs = []
        points = sorted(index)
        for left, right in zip(points, points[1:]):
            if (left, right) in checked:
                continue
            middle = round(math.sqrt(left * right), 4)
            specs += [(pin, middle, None, "middle") for pin in pins.DRIVEN]
            checked.add((left, right))
        if not specs:
            break
        measure_points(specs, f"middles, round {round_number + 1}")
        misses = interval_misses(header, parsed(rows))
        if not misses:
            break
        added = {round(math.sqrt(left * right), 4) for _, _, left, right, _, _ in misses}
        print(f"samplecap: round {round_number + 1}: {len(misses)} interval misses, "
              f"index gains {', '.join(f'{tr:g}' for tr in sorted(added))} ns", file=out)
        for tr in added:
            index.add(tr)
            for row in rows:
                if row["role"] == "middle" and float(row["tr_ns"]) == tr:
                    row["role"] = "index"

    final = sorted(index)
    unchecked = [(left, right) for left, right in zip(final, final[1:])
                 if (left, right) not in checked]

    # other side states, printed only
    side_specs = [(pin, tr, state, "side") for pin, state in pins.SIDE_STATES for tr in BASE_INDEX]
    measure_points(side_specs, "side states")

    # Liberty hold-out points
    measure_points([(row["pin"], row["tr_ns"], None, "holdout") for row in holdout_rows], "hold-out")

    header = dict(context.hashes)
    header["corner"] = corner.name
    header["index"] = " ".join(f"{tr:g}" for tr in sorted(index))
    header["unchecked_intervals"] = " ".join(f"{left:g}-{right:g}" for left, right in unchecked) \
        or "none"
    for number, line in enumerate(change_lines(context.netlist_changes), 1):
        header[f"netlist_change_{number}"] = line
    path = table_path(corner.name)
    table.write_table(path, header, rows)
    return path, header, parsed(rows)


def change_lines(changes):
    return [f"netlist change in {change.subcircuit}: {change.original.strip()} -> "
            f"{change.new.strip()} ({change.reason})" for change in changes]


def write_liberty(context, header, rows, generator):
    """The Liberty of the corner from the table; fails, naming each pin, figure and message,
    when a measured pin lacks a figure that the Liberty needs."""
    library, misses = library_from_table(context.corner, header, rows, generator)
    if misses:
        raise BuildFailed("measured pins lack figures, so no Liberty is written:\n  "
                          + "\n  ".join(miss_lines(misses)))
    path = os.path.join(context.build_dir, "lib", context.corner.name, "samplecap_gpiov2.lib")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    liberty.write_library(library, path)
    return path, library


# CI BUILD

def hash_problems(header, current):
    return [f"{name} (table {header.get(name)}, now {value})" for name, value in current.items()
            if header.get(name) != value]


def ci_build(context, generator, out=sys.stdout):
    """The committed table must come from the current netlist, decks and code; the Liberty is
    written afresh from it."""
    header, rows = table.read_table(table_path(context.corner.name))
    differ = hash_problems(header, context.hashes)
    if differ:
        raise BuildFailed("table hashes differ from the current sources: " + ", ".join(differ))
    path, _ = write_liberty(context, header, rows, generator)
    print(f"liberty: {path} from the committed table", file=out)
    return path
