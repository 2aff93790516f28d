import csv
import io
import math
import os

from . import measure, netlist
from .errors import ProjectError

FIGURES = measure.FIGURES
COLUMNS = ("view", "pin", "state", "role", "tr_ns", "vccd", "vddio", "temp", "status") \
    + FIGURES + ("driver_off_current", "deck_sha256", "message")
DIGITS = 7                  # significant digits of a stored figure


class TableError(ProjectError, ValueError):
    pass


def write_table(path, header, rows):
    buffer = io.StringIO()
    buffer.write("# measurement table written by samplecap build; one row per run\n")
    for name, value in header.items():
        buffer.write(f"# {name} = {value}\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow(row)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(buffer.getvalue())


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TableError(f"measurement table {path} is missing (samplecap build writes it)") from None
    except OSError as error:
        raise TableError(f"measurement table {path} cannot be read: {error}") from None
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
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise TableError(f"{path}: columns are not {COLUMNS}")
    if "index" not in header:
        raise TableError(f"{path}: the header names no transition index")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise TableError(f"{path}: row {number} is short or long")
        rows.append(parse_row(row, f"{path}: row {number}"))
    return header, rows


def read_header(path):
    """The header of a table, whatever its columns."""
    header = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.startswith("#"):
                    break
                if line.startswith("# ") and " = " in line:
                    name, value = line[2:].rstrip("\n").split(" = ", 1)
                    header[name] = value
    except OSError as error:
        raise TableError(f"measurement table {path} cannot be read: {error}") from None
    if "index" not in header:
        raise TableError(f"{path}: the header names no transition index")
    return header


def parse_row(row, where):
    """A table row with its conditions and, for an ok run, its figures as numbers."""
    entry = dict(row)
    if entry["view"] not in netlist.VIEWS:
        raise TableError(f"{where}: view {entry['view']!r} is not one of {', '.join(netlist.VIEWS)}")
    try:
        for name in ("tr_ns", "vccd", "vddio", "temp"):
            entry[name] = float(entry[name])
        if entry["status"] == "ok":
            for name in FIGURES:
                value = float(entry[name])
                if not math.isfinite(value):
                    raise TableError(f"{where}: {name} is not finite")
                entry[name] = value
        elif entry["status"] != "failed":
            raise TableError(f"{where}: status {entry['status']!r}")
    except ValueError as error:
        if isinstance(error, TableError):
            raise
        raise TableError(f"{where}: {error}") from None
    return entry


def table_row(view, point, role, outcome, key):
    row = {"view": view, "pin": point.pin, "state": point.state, "role": role, "tr_ns": point.tr_ns,
           "vccd": point.vccd, "vddio": point.vddio, "temp": point.temp,
           "status": "ok" if outcome.ok else "failed", "deck_sha256": key,
           "driver_off_current": "" if outcome.driver_off_current is None
           else f"{outcome.driver_off_current:.4g}",
           "message": outcome.message.replace("\n", " ")[:300]}
    for name in FIGURES:
        row[name] = f"{outcome.figures[name]:.{DIGITS}g}" if outcome.ok else ""
    return row


def view_rows(rows, view=None):
    """The rows of one netlist view, by default of the view that the Liberty and every check come
    from; a table without rows of that view fails."""
    view = view or netlist.LIBERTY_VIEW
    chosen = [row for row in rows if row["view"] == view]
    if not chosen and view == netlist.LIBERTY_VIEW:
        raise TableError(f"the table holds no rows of the {view} view, from which the Liberty "
                         f"and every check are taken")
    return chosen


def netlist_hash_name(view):
    return f"netlist_sha256_{view}"


def index_of(header):
    return sorted({float(value) for value in header["index"].split()})
