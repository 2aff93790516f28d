import csv
import hashlib
import io
import math
import os
import sys
import tomllib

from . import MEASUREMENT_VERSION, cache, corners, deck, liberty, netlist, pins, runner
from .ngspice import Ngspice

ROOT = deck.ROOT
BASE_INDEX = (0.01, 0.1, 0.6, 1.5)
REFINE_ROUNDS = 3                  # each round measures the middle of every unchecked interval
BOUND_FRACTION = 0.05              # interpolation bound: 5 percent ...
BOUND_FF = 0.1                     # ... or 0.1 fF, whichever is larger
LIBERTY_CURVES = ("c_rise", "c_fall", "c1_rise", "c1_fall", "c2_rise", "c2_fall")
HOLDOUT_FILE = os.path.join(ROOT, "tests", "cases", "holdout.toml")
TABLE_FIGURES = ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
                 "c_static_low", "c_static_high", "miller_rise", "miller_fall",
                 "q_whole_rise", "q_whole_fall", "i_dc_low", "i_dc_high")
TABLE_COLUMNS = ("pin", "state", "role", "tr_ns", "vccd", "vddio", "temp", "status") \
    + TABLE_FIGURES + ("driver_off_current", "deck_sha256", "message")
# the code that turns a deck into figures; its hash is part of every cache key and of the table
MEASUREMENT_CODE = ("samplecap/measure.py", "samplecap/deck.py", "samplecap/runner.py",
                    "samplecap/ngspice.py")
DECK_TEMPLATES = ("decks/pin_cap.sp", "decks/side_states.toml")


def within_bound(measured, predicted):
    return abs(predicted - measured) <= max(BOUND_FRACTION * abs(measured), BOUND_FF)


def bound_error(measured, predicted):
    """Error as a share of the bound: at most 1 passes."""
    return abs(predicted - measured) / max(BOUND_FRACTION * abs(measured), BOUND_FF)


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
        self.models = corners.models_path()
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

    def run(self, points, use_cache=True):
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
                                      self.jobs, self.run_root, self.progress)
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


# HOLD-OUT POINTS

def load_holdout(path=HOLDOUT_FILE):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = data.get("liberty")
    if not rows:
        raise ValueError(f"{path}: no [[liberty]] rows")
    for row in rows:
        if set(row) != {"corner", "pin", "tr_ns", "interval"}:
            raise ValueError(f"{path}: bad row {row}")
        if row["pin"] not in pins.PIN_BY_NAME:
            raise ValueError(f"{path}: unknown pin {row['pin']}")
    return rows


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


def write_table(path, header, rows):
    buffer = io.StringIO()
    buffer.write("# measurement table written by samplecap build; one row per run\n")
    for name, value in header.items():
        buffer.write(f"# {name} = {value}\n")
    writer = csv.DictWriter(buffer, fieldnames=TABLE_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow(row)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(buffer.getvalue())


def read_table(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    header, body = {}, []
    for line in lines:
        if line.startswith("# ") and " = " in line:
            name, value = line[2:].split(" = ", 1)
            header[name] = value
        elif line.startswith("#"):
            continue
        else:
            body.append(line)
    reader = csv.DictReader(body)
    if tuple(reader.fieldnames or ()) != TABLE_COLUMNS:
        raise ValueError(f"{path}: columns are not {TABLE_COLUMNS}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise ValueError(f"{path}: row {number} is short or long")
        rows.append(parse_row(row, f"{path}: row {number}"))
    return header, rows


def parse_row(row, where):
    """A table row with its conditions and, for an ok run, its figures as numbers."""
    entry = dict(row)
    for name in ("tr_ns", "vccd", "vddio", "temp"):
        entry[name] = float(entry[name])
    if entry["status"] == "ok":
        for name in TABLE_FIGURES:
            value = float(entry[name])
            if not math.isfinite(value):
                raise ValueError(f"{where}: {name} is not finite")
            entry[name] = value
    elif entry["status"] != "failed":
        raise ValueError(f"{where}: status {entry['status']!r}")
    return entry


def table_row(point, role, outcome, key):
    row = {"pin": point.pin, "state": point.state, "role": role, "tr_ns": point.tr_ns,
           "vccd": point.vccd, "vddio": point.vddio, "temp": point.temp,
           "status": "ok" if outcome.ok else "failed", "deck_sha256": key,
           "driver_off_current": "" if outcome.driver_off_current is None
           else f"{outcome.driver_off_current:.4g}",
           "message": outcome.message.replace("\n", " ")[:300]}
    for name in TABLE_FIGURES:
        row[name] = f"{outcome.figures[name]:.7g}" if outcome.ok else ""
    return row


# LIBERTY FROM TABLE

def operating_rows(rows, roles=("index",)):
    found = {}
    for row in rows:
        if row["role"] in roles and row["state"] == pins.state_for(row["pin"]):
            found.setdefault(row["pin"], {})[row["tr_ns"]] = row
    return found


def library_from_table(corner, header, rows, generator):
    """Liberty data of every pin whose index runs all passed; the others are listed as misses."""
    index = sorted({float(value) for value in header["index"].split()})
    by_pin = operating_rows(rows)
    measured, misses = {}, []
    for pin in pins.DRIVEN:
        entries = by_pin.get(pin, {})
        failed = [tr for tr in index if tr not in entries or entries[tr]["status"] != "ok"]
        if failed:
            messages = "; ".join(entries[tr]["message"] if tr in entries else f"{tr} ns not run"
                                 for tr in failed)
            misses.append((pin, f"runs failed at {', '.join(f'{tr:g}' for tr in failed)} ns: "
                                f"{messages}"))
            continue
        # fF to pF
        measured[pin] = {curve: [entries[tr][curve] / 1000.0 for tr in index]
                         for curve in LIBERTY_CURVES}
    library = {"name": "samplecap_gpiov2", "corner": corner.name, "process": corner.process,
               "vccd": corner.vccd, "vddio": corner.vddio, "temp": corner.temp,
               "generator": generator, "index": index, "pins": measured}
    return library, misses


def interval_misses(header, rows):
    """Index intervals whose middle run misses linear interpolation by more than the bound."""
    index = sorted({float(value) for value in header["index"].split()})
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
                predicted = liberty.interpolate([left, right], values, middle)
                if not within_bound(row[curve], predicted):
                    misses.append((pin, curve, left, right, row[curve], predicted))
    return misses


# FULL BUILD

def full_build(context, out=sys.stdout):
    corner = context.corner
    rows, index = [], set(BASE_INDEX)

    def measure_points(specs):
        points = [context.point(pin, tr, state) for pin, tr, state, role in specs]
        outcomes, keys = context.run(points)
        for (pin, tr, state, role), point, outcome, key in zip(specs, points, outcomes, keys):
            rows.append(table_row(point, role, outcome, key))
        return outcomes

    def parsed(rows):
        return [parse_row(row, f"run {number}") for number, row in enumerate(rows)]

    # index points of every pin in its written state
    measure_points([(pin, tr, None, "index") for pin in pins.DRIVEN for tr in sorted(index)])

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
        measure_points(specs)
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
    measure_points(side_specs)

    # Liberty hold-out points
    holdout = [row for row in load_holdout() if row["corner"] == corner.name]
    measure_points([(row["pin"], row["tr_ns"], None, "holdout") for row in holdout])

    header = dict(context.hashes)
    header["corner"] = corner.name
    header["index"] = " ".join(f"{tr:g}" for tr in sorted(index))
    header["unchecked_intervals"] = " ".join(f"{left:g}-{right:g}" for left, right in unchecked) \
        or "none"
    table_path = os.path.join(ROOT, "char", f"{corner.name}.csv")
    write_table(table_path, header, rows)
    return table_path, header, parsed(rows)


def change_lines(changes):
    return [f"netlist change in {change.subcircuit}: {change.original.strip()} -> "
            f"{change.new.strip()} ({change.reason})" for change in changes]


def write_liberty(context, header, rows, generator):
    library, misses = library_from_table(context.corner, header, rows, generator)
    path = os.path.join(context.build_dir, "lib", context.corner.name, "samplecap_gpiov2.lib")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    liberty.write_library(library, path)
    return path, library, misses
