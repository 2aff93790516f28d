import csv
import io
import math
import os

from samplecap.errors import ProjectError

DIGITS = 7                  # significant digits of a stored figure
DECK_KEY_DIGITS = 16        # hex digits of the cache key that a table row keeps
MESSAGE_LENGTH = 200        # characters of a failed run's message that a table row keeps


class TableError(ProjectError, ValueError):
    pass


def write_table(path, header, rows, columns):
    buffer = io.StringIO()
    buffer.write("# measurement table written by samplecap build; one row per run\n")
    for name, value in header.items():
        buffer.write(f"# {name} = {value}\n")
    writer = csv.DictWriter(buffer, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow(row)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(buffer.getvalue())


def header_and_body(path, what="measurement table"):
    """The header entries and the CSV lines of a table file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TableError(f"{what} {path} is missing (samplecap build writes it)") from None
    except OSError as error:
        raise TableError(f"{what} {path} cannot be read: {error}") from None
    header, body = {}, []
    for line in lines:
        if line.startswith("# ") and " = " in line:
            name, value = line[2:].split(" = ", 1)
            header[name] = value
        elif not line.startswith("#"):
            body.append(line)
    return header, body


def body_rows(path, body, columns, parse):
    """The parsed rows of a table's CSV lines, which must have exactly the given columns."""
    reader = csv.DictReader(body)
    if tuple(reader.fieldnames or ()) != columns:
        raise TableError(f"{path}: columns are not {columns}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise TableError(f"{path}: row {number} is short or long")
        rows.append(parse(row, f"{path}: row {number}"))
    return rows


def parse_numbers(row, where, figures, conditions):
    """A row with its conditions and, for an ok run, the named figures as numbers."""
    entry = dict(row)
    try:
        for name in conditions:
            entry[name] = float(entry[name])
        if entry["status"] == "ok":
            for name in figures:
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
