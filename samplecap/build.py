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


def netlist_folder(build_dir):
    return os.path.join(build_dir, "netlist")


# CONTEXT

class Context:
    def __init__(self, corner_name, jobs=None, build_dir=None, progress=True, view=None):
        self.corner = corners.corner(corner_name)
        self.view = view or netlist.LIBERTY_VIEW
        self.build_dir = build_dir or os.path.join(ROOT, "build")
        self.jobs = jobs or os.cpu_count() or 1
        self.progress = progress
        prepared = netlist.prepare(self.view, out_dir=netlist_folder(self.build_dir))
        self.netlist = prepared.netlist_path
        self.netlist_summary = list(prepared.summary)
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
        table.netlist_hash_name(context.view): file_hash([context.netlist]),
        "deck_templates_sha256": file_hash(DECK_TEMPLATES),
        "measurement_code_sha256": file_hash(MEASUREMENT_CODE),
        "ngspice": context.ngspice_version,
        "measurement_version": MEASUREMENT_VERSION,
    }


# LIBERTY FROM TABLE

def operating_rows(rows, roles=("index",), view=None):
    """Rows of one view (by default the Liberty's) in each pin's written state, by pin and
    transition."""
    found = {}
    for row in table.view_rows(rows, view):
        if row["role"] in roles and row["state"] == pins.state_for(row["pin"]):
            found.setdefault(row["pin"], {})[row["tr_ns"]] = row
    return found


def library_from_table(corner, header, rows, generator):
    """Liberty data of every pin from the rows of the Liberty's view, and a miss for each pin that
    lacks a figure the Liberty needs: (pin, figures, transition, message)."""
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

def view_contexts(context):
    """A context of every netlist view, the given one for its own view; the others share its
    workers, build folder and cache."""
    return {view: context if view == context.view else
            Context(context.corner.name, context.jobs, context.build_dir, context.progress, view=view)
            for view in netlist.VIEWS}


def view_hashes(contexts):
    """The netlist hash of every view, then the hashes of the decks and code, which every
    context must have taken alike."""
    hashes = {}
    for view in netlist.VIEWS:
        name = table.netlist_hash_name(view)
        hashes[name] = contexts[view].hashes[name]
    for view in netlist.VIEWS:
        for name, value in contexts[view].hashes.items():
            if hashes.setdefault(name, value) != value:
                raise BuildFailed(f"{name} changed while the views were prepared "
                                  f"({hashes[name]}, then {value} for the {view} view)")
    return hashes


def note_header(summaries):
    """One header entry per line of each view's preparation summary."""
    return {f"netlist_note_{view}_{number}": line for view, lines in summaries.items()
            for number, line in enumerate(lines, 1)}


def note_lines(summaries):
    return [f"netlist {view}: {line}" for view, lines in summaries.items() for line in lines]


def full_build(context, out=sys.stdout):
    corner = context.corner
    if context.view != netlist.LIBERTY_VIEW:
        raise BuildFailed(f"the full build measures the {netlist.LIBERTY_VIEW} view first, "
                          f"not the {context.view} view")
    contexts = view_contexts(context)
    others = [view for view in netlist.VIEWS if view != context.view]
    hashes = view_hashes(contexts)
    summaries = {view: contexts[view].netlist_summary for view in netlist.VIEWS}
    for line in note_lines(summaries):
        print(line, file=out)
    rows, index = [], set(BASE_INDEX)
    holdout_rows = [row for row in holdout.load_holdout() if row["corner"] == corner.name]

    # the plan, before the first run
    base = sorted(index)
    print(f"samplecap: plan at {corner.name} on {context.jobs} workers", file=out)
    print(f"samplecap: plan, {context.view} view: "
          f"index {len(pins.DRIVEN) * len(base)} runs, interval middles in up to {REFINE_ROUNDS} "
          f"rounds ({len(pins.DRIVEN) * (len(base) - 1)} runs in the first), "
          f"side states {len(pins.SIDE_STATES) * len(BASE_INDEX)} runs, "
          f"hold-out {len(holdout_rows)} runs", file=out)
    for view in others:
        print(f"samplecap: plan, {view} view: index on the final {context.view} index, "
              f"{len(pins.DRIVEN)} runs per transition ({len(pins.DRIVEN) * len(base)} runs "
              f"without refinement)", file=out)
    out.flush()

    def measure_points(view_context, specs, stage):
        points = [view_context.point(pin, tr, state) for pin, tr, state, role in specs]
        outcomes, keys = view_context.run(points, stage=f"{view_context.view}, {stage}")
        for (pin, tr, state, role), point, outcome, key in zip(specs, points, outcomes, keys):
            rows.append(table.table_row(view_context.view, point, role, outcome, key))
        return outcomes

    def parsed(rows):
        return [table.parse_row(row, f"run {number}") for number, row in enumerate(rows)]

    # index points of every pin in its written state
    measure_points(context, [(pin, tr, None, "index") for pin in pins.DRIVEN for tr in sorted(index)],
                   "index")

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
        measure_points(context, specs, f"middles, round {round_number + 1}")
        misses = interval_misses(header, parsed(rows))
        if not misses:
            break
        added = {round(math.sqrt(left * right), 4) for _, _, left, right, _, _ in misses}
        print(f"samplecap: {context.view}, round {round_number + 1}: {len(misses)} interval misses, "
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
    measure_points(context, side_specs, "side states")

    # Liberty hold-out points
    measure_points(context, [(row["pin"], row["tr_ns"], None, "holdout") for row in holdout_rows],
                   "hold-out")

    # the other views on the final index
    final_specs = [(pin, tr, None, "index") for pin in pins.DRIVEN for tr in final]
    print(f"samplecap: {' and '.join(others)} views: {len(final_specs)} runs each on the final "
          f"index", file=out, flush=True)
    for view in others:
        measure_points(contexts[view], final_specs, "index")

    header = dict(hashes)
    header["corner"] = corner.name
    header["index"] = " ".join(f"{tr:g}" for tr in final)
    header["unchecked_intervals"] = " ".join(f"{left:g}-{right:g}" for left, right in unchecked) \
        or "none"
    header.update(note_header(summaries))
    path = table_path(corner.name)
    table.write_table(path, header, rows)
    return path, header, parsed(rows)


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
    """The committed table must come from the current netlist of every view, decks and code; the
    Liberty is written afresh from its rows of the Liberty's view."""
    header, rows = table.read_table(table_path(context.corner.name))
    current, summaries = dict(context.hashes), {}
    for view in netlist.VIEWS:
        if view == context.view:
            summaries[view] = context.netlist_summary
            continue
        prepared = netlist.prepare(view, out_dir=netlist_folder(context.build_dir))
        current[table.netlist_hash_name(view)] = file_hash([prepared.netlist_path])
        summaries[view] = list(prepared.summary)
    for line in note_lines(summaries):
        print(line, file=out)
    differ = hash_problems(header, current)
    if differ:
        raise BuildFailed("table hashes differ from the current sources: " + ", ".join(differ))
    path, _ = write_liberty(context, header, rows, generator)
    print(f"liberty: {path} from the {netlist.LIBERTY_VIEW} view of the committed table", file=out)
    return path
