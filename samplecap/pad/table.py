from samplecap.engine import table as engine_table
from samplecap.engine.table import (DECK_KEY_DIGITS, DIGITS, MESSAGE_LENGTH, TableError, body_rows,
                                    header_and_body)
from samplecap.pad import measure, netlist

FIGURES = measure.FIGURES
COLUMNS = ("view", "pin", "state", "role", "tr_ns", "vccd", "vddio", "temp", "status") \
    + FIGURES + ("driver_off_current", "deck_sha256", "message")
CONDITIONS = ("tr_ns", "vccd", "vddio", "temp")

# The sweep table of a process keeps the figures that are measured; the split figures follow
# from them (measure.split) and the whole-edge charges from C_whole and the swing. Its deck key
# is the first 16 hex digits of the cache key, so that about 900 runs stay under 200 kB.
SWEEP_FIGURES = ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall", "c_static_low",
                 "c_static_high", "c_whole_rise", "c_whole_fall", "i_dc_low", "i_dc_high")
SWEEP_COLUMNS = ("pin", "state", "role", "tr_ns", "vccd", "vddio", "temp", "status") \
    + SWEEP_FIGURES + ("driver_off_current", "deck_key", "message")
SWEEP_ROLES = ("start", "sampled", "holdout")


def write_table(path, header, rows, columns=COLUMNS):
    engine_table.write_table(path, header, rows, columns)


def read_table(path):
    header, body = header_and_body(path)
    rows = body_rows(path, body, COLUMNS, parse_row)
    if "index" not in header:
        raise TableError(f"{path}: the header names no transition index")
    return header, rows


def read_header(path):
    """The header of a table, whatever its columns."""
    header, _ = header_and_body(path)
    if "index" not in header:
        raise TableError(f"{path}: the header names no transition index")
    return header


def parse_numbers(row, where, figures):
    """A row with its conditions and, for an ok run, the named figures as numbers."""
    return engine_table.parse_numbers(row, where, figures, CONDITIONS)


def parse_row(row, where):
    """A table row with its conditions and, for an ok run, its figures as numbers."""
    if row["view"] not in netlist.VIEWS:
        raise TableError(f"{where}: view {row['view']!r} is not one of {', '.join(netlist.VIEWS)}")
    return parse_numbers(row, where, FIGURES)


def table_row(view, point, role, outcome, key):
    row = {"view": view, "pin": point.pin, "state": point.state, "role": role, "tr_ns": point.tr_ns,
           "vccd": point.vccd, "vddio": point.vddio, "temp": point.temp,
           "status": "ok" if outcome.ok else "failed", "deck_sha256": key,
           "driver_off_current": "" if outcome.recorded.get("driver_off_current") is None
           else f"{outcome.recorded['driver_off_current']:.4g}",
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


# SWEEP TABLE OF A PROCESS

def sweep_row(point, role, outcome, key):
    row = {"pin": point.pin, "state": point.state, "role": role, "tr_ns": point.tr_ns,
           "vccd": point.vccd, "vddio": point.vddio, "temp": point.temp,
           "status": "ok" if outcome.ok else "failed", "deck_key": key[:DECK_KEY_DIGITS],
           "driver_off_current": "" if outcome.recorded.get("driver_off_current") is None
           else f"{outcome.recorded['driver_off_current']:.4g}",
           "message": outcome.message.replace("\n", " ")[:MESSAGE_LENGTH]}
    for name in SWEEP_FIGURES:
        row[name] = f"{outcome.figures[name]:.{DIGITS}g}" if outcome.ok else ""
    return row


def parse_sweep_row(row, where):
    """A sweep table row with its conditions and, for an ok run, its figures and the split
    figures as numbers."""
    if row["role"] not in SWEEP_ROLES:
        raise TableError(f"{where}: role {row['role']!r} is not one of {', '.join(SWEEP_ROLES)}")
    entry = parse_numbers(row, where, SWEEP_FIGURES)
    if entry["status"] == "ok":
        entry.update(measure.split(entry))
    return entry


def read_sweep_table(path):
    header, body = header_and_body(path, "sweep table")
    rows = body_rows(path, body, SWEEP_COLUMNS, parse_sweep_row)
    for name in ("process", "index"):
        if name not in header:
            raise TableError(f"{path}: the header names no {name}")
    if not rows:
        raise TableError(f"{path}: no rows")
    return header, rows
