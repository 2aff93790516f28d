import dataclasses
import math
import os
import re
import sys
import time

import numpy as np

from samplecap.checks import pad as checks
from samplecap.models import bound
from samplecap import corners
from samplecap.pad import deck
from samplecap.models import holdout
from samplecap import kit
from samplecap.liberty import writer as liberty
from samplecap.pad import netlist
from samplecap.pad import views
from samplecap.pad import pins
from samplecap.engine import runner
from samplecap.models import surrogate
from samplecap.models import sweep
from samplecap.pad import table
from samplecap.errors import BuildFailed, ProjectError
from samplecap.liberty import release
from samplecap.models import stored
from samplecap.models.holdout import index_text
from samplecap.engine.context import Session
from samplecap.engine.procedure import file_hash

ROOT = deck.ROOT
VIEWS_BASE_INDEX = (0.01, 0.1, 0.6, 1.5)    # transition index of the views table before refinement
REFINE_ROUNDS = 3                  # each round measures the middle of every unchecked interval
LIBERTY_CURVES = liberty.CURVES
PIN_CAP = "pin_cap"                # the measurement procedure of every pad run


def netlist_folder(build_dir):
    return os.path.join(build_dir, "netlist")


# CONTEXT

class Context(Session):
    """The pad's pin capacitance at one corner on one netlist view."""

    def __init__(self, corner_name, jobs=None, build_dir=None, progress=True, view=None):
        self.corner = corners.corner(corner_name)
        self.view = view or netlist.LIBERTY_VIEW
        build_dir = build_dir or os.path.join(ROOT, "build")
        prepared = views.prepare(self.view, out_dir=netlist_folder(build_dir))
        self.netlist_summary = list(prepared.summary)
        models = kit.models_path()
        included = [prepared.netlist_path] + corners.included_files(models, self.corner.process)
        # a folder of its own for each process and view, so that builds of two processes, or a
        # process build and the views build, can run at once with one run folder a worker
        super().__init__(PIN_CAP, prepared.netlist_path, models, included, build_dir,
                         f"{self.corner.process}-{self.view}", jobs, progress)
        # taken now, so that a source edited during a long build cannot enter the table
        self.hashes = table_hashes(self)

    def point(self, pin, tr_ns, state=None, tmax_ps=deck.TMAX_PS, vccd=None):
        corner = self.corner
        return deck.Point(pin, pins.state_for(pin, state), corner.name, corner.process,
                          vccd if vccd is not None else corner.vccd, corner.vddio, corner.temp,
                          float(tr_ns), tmax_ps)

    def sweep_point(self, pin, condition, label=None):
        """A point of the process's sweep box at VDDIO 3.3 V in the pin's written state; a point at
        a written corner carries that corner's name in its deck title."""
        return deck.Point(pin, pins.state_for(pin), label or f"{self.corner.process} sweep",
                          self.corner.process, condition.vccd, sweep.VDDIO, condition.temp,
                          condition.tr_ns)


# MEASUREMENT TABLE

def table_hashes(context):
    return {
        table.netlist_hash_name(context.view): file_hash([context.netlist]),
        "deck_templates_sha256": context.procedure.template_hash(),
        "measurement_code_sha256": context.procedure.code_sha256(),
        "ngspice": context.ngspice_version,
        "measurement_version": context.procedure.version,
    }


# VIEWS TABLE ROWS

def operating_rows(rows, roles=("index",), view=None):
    """Rows of one view (by default the Liberty's) in each pin's written state, by pin and
    transition."""
    found = {}
    for row in table.view_rows(rows, view):
        if row["role"] in roles and row["state"] == pins.state_for(row["pin"]):
            found.setdefault(row["pin"], {})[row["tr_ns"]] = row
    return found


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


# VIEWS BUILD: DIRECT RUNS OF EVERY NETLIST VIEW AT ONE CORNER, FOR THE REPORT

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


def views_build(context, out=sys.stdout):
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
    rows, index = [], set(VIEWS_BASE_INDEX)
    holdout_rows = [row for row in holdout.load_holdout() if row["corner"] == corner.name]

    # the plan, before the first run
    base = sorted(index)
    print(f"samplecap: plan at {corner.name} on {context.jobs} workers", file=out)
    print(f"samplecap: plan, {context.view} view: "
          f"index {len(pins.DRIVEN) * len(base)} runs, interval middles in up to {REFINE_ROUNDS} "
          f"rounds ({len(pins.DRIVEN) * (len(base) - 1)} runs in the first), "
          f"side states {len(pins.SIDE_STATES) * len(VIEWS_BASE_INDEX)} runs, "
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
    side_specs = [(pin, tr, state, "side") for pin, state in pins.SIDE_STATES for tr in VIEWS_BASE_INDEX]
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
    path = stored.table_path(corner.name)
    table.write_table(path, header, rows, table.COLUMNS)
    return path, header, parsed(rows)


# CI BUILD

def views_hash_problems(context, path):
    """The views table of a corner must come from the current netlist of every view, decks and
    code."""
    header = table.read_header(path)
    current = dict(context.hashes)
    for view in netlist.VIEWS:
        if view != context.view:
            prepared = views.prepare(view, out_dir=netlist_folder(context.build_dir))
            current[table.netlist_hash_name(view)] = file_hash([prepared.netlist_path])
    return stored.hash_problems(header, current)


# PROCESS BUILD: SWEEP, SURROGATES AND THE LIBERTY OF EVERY CORNER

INDEX_REFINE_ROUNDS = 4            # rounds of index refinement against the surrogates
REFINE_SHARE = 0.5                 # linear interpolation stays within half the bound ...
REFINE_PROBES = 7                  # ... at this many transitions inside each interval


def write_record(process, jobs, stages, generator):
    lines = [f"# written by {generator} beside char/{process}.csv: the workers and the stages of "
             "the build that wrote it", f"jobs = {jobs}"]
    for name, seconds, runs in stages.record:
        lines.append(f"stage {name} = {seconds:.0f} s" + (f", {runs.text()}" if runs else ""))
    with open(stored.record_path(process), "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Stages:
    """Prints each stage's name when it starts and its measured time when it ends, with the runs
    of the context that it made or took, and keeps a record of both."""

    def __init__(self, out, context=None):
        self.out = out
        self.context = context
        self.started = None
        self.name = None
        self.before = None
        self.record = []

    def tally(self):
        found = getattr(self.context, "tally", None)
        return dataclasses.replace(found) if found is not None else None

    def start(self, name):
        self.end()
        self.name, self.started, self.before = name, time.monotonic(), self.tally()
        print(f"samplecap: stage {name}", file=self.out, flush=True)

    def end(self):
        if self.name is not None:
            seconds = time.monotonic() - self.started
            runs = self.tally().since(self.before) if self.before is not None else None
            self.record.append((self.name, seconds, runs))
            print(f"samplecap: stage {self.name}: {seconds:.0f} s"
                  + (f", {runs.text()}" if runs is not None and any(dataclasses.astuple(runs))
                     else ""), file=self.out, flush=True)
        self.name = None


def holdout_specs(process):
    """(pin, condition, deck label) of every hold-out point of the process: surrogate points,
    then Liberty points at each written corner."""
    try:
        surrogate_points = holdout.load_holdout(kind="surrogate")
        liberty_points = holdout.load_holdout(kind="liberty")
    except holdout.HoldoutError as error:
        raise BuildFailed(f"hold-out points not read: {error}") from None
    specs = [(row["pin"], sweep.Condition(row["tr_ns"], row["vccd"], row["temp"]), None)
             for row in surrogate_points if row["process"] == process]
    names = {corner.name for corner in corners.process_corners(process)}
    specs += [(row["pin"], sweep.corner_condition(row["corner"], row["tr_ns"]), row["corner"])
              for row in liberty_points if row["corner"] in names]
    return specs


def run_specs(context, specs, role, stage, committed=None):
    """Table rows of (pin, condition, label) specs, from the committed runs or the cache where
    present."""
    points = [context.sweep_point(pin, condition, label) for pin, condition, label in specs]
    outcomes, keys = context.run(points, stage=stage, committed=committed)
    rows = []
    for number, (point, outcome, key) in enumerate(zip(points, outcomes, keys)):
        text = table.sweep_row(point, role, outcome, key)
        entry = table.parse_sweep_row(text, f"{stage}, run {number}")
        entry["text"] = text
        rows.append(entry)
    return rows


def index_base(process):
    """The index that a process's refinement starts from: the base index for tt, and tt's
    refined index for a process modelled on tt. The release index, on which every corner is
    written, is the union of the three refinements."""
    return holdout.BASE_INDEX if process == corners.BASE_PROCESS else holdout.TT_INDEX


def refine_index(models, corner_list, base=holdout.BASE_INDEX):
    """The base index, with the middle of every interval added where linear interpolation
    between its ends misses a surrogate by more than REFINE_SHARE of the bound, at any corner,
    pin and curve; and the intervals that still miss after the last round."""
    index = sorted(base)

    def missing(left, right):
        probes = np.exp(np.linspace(math.log(left), math.log(right), REFINE_PROBES + 2)[1:-1])
        weights = (probes - left) / (right - left)
        for corner in corner_list:
            conditions = [sweep.Condition(float(tr), corner.vccd, corner.temp)
                          for tr in [left, right, *probes]]
            for model in models.values():
                for curve in LIBERTY_CURVES:
                    values, _ = model.predict(conditions, curve)
                    linear = values[0] + weights * (values[1] - values[0])
                    limit = REFINE_SHARE * np.maximum(bound.BOUND_FRACTION * np.abs(values[2:]),
                                                      bound.BOUND_FF)
                    if np.any(np.abs(linear - values[2:]) > limit):
                        return True
        return False

    for _ in range(INDEX_REFINE_ROUNDS):
        added = {round(math.sqrt(left * right), 4) for left, right in zip(index, index[1:])
                 if missing(left, right)}
        if not added:
            return index, []
        index = sorted(set(index) | added)
    return index, [(left, right) for left, right in zip(index, index[1:]) if missing(left, right)]


def stop_header(stops, rows, models=None):
    """One header entry per pin: its attempts, failures and why sampling stopped, and for a
    process modelled on tt the pin's model and its difference model's leave-one-out error."""
    header = {}
    for pin, stop in stops.items():
        failed = [row for row in sweep.sampling_rows(rows, pin) if row["status"] != "ok"]
        header[f"sampling_{pin}"] = f"{stop.reason} {stop.attempts} {len(failed)} " \
            f"{'' if stop.deviation is None else repr(stop.deviation)}".rstrip()
    for pin, model in (models or {}).items():
        if hasattr(model, "left_out"):
            header[f"model_{pin}"] = f"{model.kind} {model.left_out[0]!r}"
    return header


TABLE_RULES = (("attempt_limit", sweep.ATTEMPT_LIMIT), ("deviation_limit", sweep.DEVIATION_LIMIT),
               ("batch", sweep.BATCH), ("start_seed", sweep.START_SEED),
               ("start_interior", sweep.START_INTERIOR),
               ("corner_ends", " ".join(f"{tr:g}" for tr in sweep.CORNER_ENDS)),
               ("holdout_seed", holdout.SEED))
# a process modelled on tt starts from fewer points and falls back by leave-one-out error
DIFFERENCE_RULES = (("attempt_limit", sweep.ATTEMPT_LIMIT),
                    ("deviation_limit", sweep.DEVIATION_LIMIT), ("batch", sweep.BATCH),
                    ("start_seed", sweep.START_SEED), ("start_interior", sweep.DIFFERENCE_INTERIOR),
                    ("corner_ends", " ".join(f"{tr:g}" for tr in sweep.CORNER_ENDS)),
                    ("holdout_seed", holdout.SEED),
                    ("base_process", corners.BASE_PROCESS),
                    ("loo_limit", surrogate.LOO_LIMIT))


def table_rules(process):
    return TABLE_RULES if process == corners.BASE_PROCESS else DIFFERENCE_RULES


def rule_problems(header, process=corners.BASE_PROCESS):
    """The sampler's limits, batch and seeds that the table header records, against the code's."""
    problems = []
    for name, value in table_rules(process):
        written = header.get(name)
        try:
            same = written is not None and type(value)(written) == value
        except ValueError:
            same = False
        if not same:
            problems.append(f"{name} (table {written}, sampler {value})")
    return problems


def unchecked_text(unchecked):
    return " ".join(f"{left:g}-{right:g}" for left, right in unchecked) or "none"


def index_problems(header, models, process):
    """The table's index and unchecked intervals against the refinement of the given models."""
    index, unchecked = refine_index(models, corners.process_corners(process), index_base(process))
    problems = []
    if header.get("index") != index_text(index):
        problems.append(f"index (table {header.get('index')}, refinement {index_text(index)})")
    if header.get("unchecked_intervals") != unchecked_text(unchecked):
        problems.append(f"unchecked_intervals (table {header.get('unchecked_intervals')}, "
                        f"refinement {unchecked_text(unchecked)})")
    return problems


def row_outcome(row):
    """A committed table row as the outcome of its run."""
    if row["status"] == "ok":
        figures = {name: float(row[name]) for name in table.SWEEP_FIGURES}
        recorded = {"driver_off_current": float(row["driver_off_current"])} \
            if row["driver_off_current"] else {}
        return runner.Outcome(True, figures, recorded=recorded)
    return runner.Outcome(False, message=row["message"])


def release_problems(index, unchecked):
    """Every process writes its corners on the release index, whose intervals the Liberty
    hold-out points cover, so its refinement must add no entry that the release index lacks and
    leave no interval unchecked."""
    if set(index) <= set(holdout.RELEASE_INDEX) and not unchecked:
        return []
    return [f"the refined index {index_text(index)} with unchecked intervals "
            f"{unchecked_text(unchecked)} is not within the release index "
            f"{index_text(holdout.RELEASE_INDEX)}"]


def committed_runs(context, process, out):
    """The runs of the committed sweep table by deck key, where the table was made by the current
    netlist, decks and measurement code; none where it was not, or where there is no table."""
    path = stored.sweep_table_path(process)
    if not os.path.exists(path):
        print(f"samplecap: no committed table {path}, so every run is measured", file=out)
        return {}
    header, body = table.header_and_body(path, "sweep table")
    differ = stored.hash_problems(header, stored.sweep_hashes(context))
    if differ:
        print(f"samplecap: {path} was made by other sources ({', '.join(differ)}), so every run "
              f"is measured", file=out)
        return {}
    rows = table.body_rows(path, body, table.SWEEP_COLUMNS, lambda row, where: (
        table.parse_sweep_row(row, where), row)[1])
    print(f"samplecap: {path} was made by the current netlist, decks and measurement code, so "
          f"its {len(rows)} runs are taken as they stand (--fresh measures every run again)",
          file=out, flush=True)
    return {row["deck_key"]: row_outcome(row) for row in rows}


def process_build(context, generator, out=sys.stdout, fresh=False):
    """Hold-out points, start points and active sampling of every pin at the context's process,
    then the table, the fitted models and the Liberty of every corner of the process; fails
    when a surrogate or a Liberty file misses a hold-out point. The runs of a committed table
    made by the current sources are taken as they stand unless fresh is set."""


    process = context.corner.process
    stages = Stages(out, context)
    started = time.monotonic()
    if context.view != netlist.LIBERTY_VIEW:
        raise BuildFailed(f"the process build measures the {netlist.LIBERTY_VIEW} view")
    base = stored.base_models(context, process)
    fit = surrogate.process_fit(process, base)
    held = holdout_specs(process)
    start_points = sweep.start_conditions(process)
    per_pin = len(start_points)
    start = [(pin, condition, None) for condition in start_points for pin in pins.DRIVEN]
    corner_names = [corner.name for corner in corners.process_corners(process)]
    committed = {} if fresh else committed_runs(context, process, out)

    # the plan, before the first run
    print(f"samplecap: plan for process {process} on {context.jobs} workers, corners "
          f"{', '.join(corner_names)}", file=out)
    print(f"samplecap: plan: hold-out {len(held)} runs, start {len(start)} runs "
          f"({per_pin} per pin), then rounds of up to {sweep.BATCH} runs per "
          f"pin until the relative deviation is below {sweep.DEVIATION_LIMIT:g} or a pin has made "
          f"{sweep.ATTEMPT_LIMIT} attempts (at most "
          f"{len(pins.DRIVEN) * (sweep.ATTEMPT_LIMIT - per_pin)} more runs)",
          file=out, flush=True)

    stages.start("start points")
    rows = run_specs(context, start, "start", "start", committed)

    stages.start("active sampling")

    def measure_batch(batch, round_number):
        specs = [(pin, condition, None) for pin, condition in batch]
        return run_specs(context, specs, "sampled", f"sampling round {round_number}", committed)

    rows, stops = sweep.sample(rows, measure_batch, fit, pins.DRIVEN, out=out)

    # no fit, index refinement or sampling step reads these rows
    stages.start("hold-out points")
    rows += run_specs(context, held, "holdout", "hold-out", committed)

    stages.start("fit and index")
    models = {pin: fit(rows, pin) for pin in pins.DRIVEN}
    index, unchecked = refine_index(models, corners.process_corners(process), index_base(process))
    print(f"samplecap: index {index_text(index)} ns", file=out, flush=True)
    for pin, model in models.items():
        if hasattr(model, "left_out"):
            share, figure, condition = model.left_out
            print(f"samplecap: {pin}: {model.kind} model, the difference model's worst "
                  f"leave-one-out error {share:.3f} of the bound ({figure} at {condition.label()})",
                  file=out, flush=True)

    stages.start("table, models and Liberty")
    header = stored.sweep_hashes(context)
    header.update(stored.base_hashes(process))
    header.update({
        "process": process, "corners": " ".join(corner_names),
        "index": index_text(index), "unchecked_intervals": unchecked_text(unchecked),
        **{name: value for name, value in table_rules(process)},
    })
    header.update(stop_header(stops, rows, models))
    header.update(note_header({context.view: context.netlist_summary}))
    path = stored.sweep_table_path(process)
    table.write_table(path, header, [row["text"] for row in rows], table.SWEEP_COLUMNS)
    parsed = table.read_sweep_table(path)[1]
    surrogate.save_models(models, parsed, stored.models_path(process), process)
    differ = release_problems(index, unchecked)
    if differ:
        raise BuildFailed(f"{path} is written, but its corners cannot be: " + ", ".join(differ))
    staged = release.write_corner_libraries(models, process, holdout.RELEASE_INDEX, context.build_dir,
                                    generator)
    stages.end()
    write_record(process, context.jobs, stages, generator)

    stages.start("hold-out comparison")
    left_out = release.judged(context.build_dir, process,
                      lambda: checks.holdout_gates(models, parsed, staged, process))
    libraries = release.release(staged, left_out, context.build_dir, process)
    stages.end()
    print(f"samplecap: process build took {time.monotonic() - started:.0f} s", file=out, flush=True)
    return path, libraries


def ci_process_build(context, generator, out=sys.stdout):
    """The committed sweep table must come from the current netlist, decks, code and sampler.
    Every posterior is recomputed from it with the committed hyperparameters, its index must be
    the refinement of those models, and every corner's Liberty is written on it; the fixed CI
    sample (reproduction rows and fresh Liberty hold-out points) runs in one pool; the surrogates
    and the Liberty are compared with every stored hold-out row and the fresh runs, and only the
    corners that pass reach build/lib."""


    process = context.corner.process
    stages = Stages(out, context)
    started = time.monotonic()

    stages.start("table hashes")
    header, rows = checks.sweep_table(process)
    differ = stored.hash_problems(header, {**stored.sweep_hashes(context), **stored.base_hashes(process)})
    for corner in corners.process_corners(process):
        views = stored.table_path(corner.name)
        if os.path.exists(views):
            differ += [f"{os.path.basename(views)}: {line}"
                       for line in views_hash_problems(context, views)]
    if differ:
        raise BuildFailed("table hashes differ from the current sources: " + ", ".join(differ))
    print(f"samplecap: {len(rows)} rows of {stored.sweep_table_path(process)} were made by the current "
          f"netlist, decks and measurement code", file=out, flush=True)

    stages.start("table rules")
    differ = rule_problems(header, process)
    if differ:
        raise BuildFailed("the table's sampling rules differ from the sampler's: "
                          + ", ".join(differ))

    stages.start("posteriors")
    base = stored.base_models(context, process)
    try:
        models = surrogate.load_models(stored.models_path(process), rows, process, base=base)
    except surrogate.SurrogateError as error:
        raise BuildFailed(f"surrogates not loaded: {error}") from None

    stages.start("index")
    differ = index_problems(header, models, process) + release_problems(table.index_of(header), [])
    if differ:
        raise BuildFailed("the table's index is not the refinement of its models: "
                          + ", ".join(differ))

    stages.start("Liberty")
    staged = release.write_corner_libraries(models, process, holdout.RELEASE_INDEX, context.build_dir,
                                    generator)
    for corner_name, path in staged.items():
        print(f"liberty, staged: {path}", file=out, flush=True)

    stages.start("CI sample")
    reproduced = checks.reproduction_rows(rows, process)
    fresh = checks.fresh_holdout_points(context)
    points = checks.reproduction_points(context, reproduced) + [point for _, point in fresh]
    print(f"samplecap: CI sample of {len(points)} runs: {len(reproduced)} reproduction rows and "
          f"{len(fresh)} fresh Liberty hold-out points", file=out, flush=True)
    outcomes, _ = context.run(points, use_cache=False, stage="CI sample")

    stages.start("comparison")
    missed = []
    try:
        checks.report_reproduction(reproduced, outcomes[:len(reproduced)])
    except checks.CheckFailed as error:
        missed.append(str(error))
    left_out = set()
    try:
        left_out = checks.holdout_gates(models, rows, staged, process,
                                        checks.fresh_rows(fresh, outcomes[len(reproduced):]))
    except checks.CheckFailed as error:
        missed.append(str(error))
    if missed:
        release.withdraw(context.build_dir, process)
        raise BuildFailed("\n".join(missed))
    paths = release.release(staged, left_out, context.build_dir, process)
    for corner_name, path in paths.items():
        print(f"liberty: {path}", file=out, flush=True)
    stages.end()
    print(f"samplecap: CI build took {time.monotonic() - started:.0f} s", file=out, flush=True)
    return paths
