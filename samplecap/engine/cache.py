import contextlib
import dataclasses
import fcntl
import hashlib
import json
import math
import numbers
import os
import re
import sqlite3
import sys
import time
from dataclasses import dataclass

TABLE = "results"
SCHEMA = f"""CREATE TABLE {TABLE} (
    key TEXT PRIMARY KEY,
    status TEXT NOT NULL CHECK (status IN ('ok', 'failed')),
    figures TEXT,
    message TEXT,
    point TEXT NOT NULL,
    created TEXT NOT NULL
)"""
COLUMNS = [("key", "TEXT", 1), ("status", "TEXT", 0), ("figures", "TEXT", 0),
           ("message", "TEXT", 0), ("point", "TEXT", 0), ("created", "TEXT", 0)]
SELECT = f"SELECT key, status, figures, message, point, created FROM {TABLE}"

TIMEOUT = 60.0      # seconds a writer waits for another process's lock
SQLITE_CORRUPT = 11
SQLITE_NOTADB = 26
KEY_PATTERN = re.compile(r"[0-9a-f]+")


class Damaged(Exception):
    pass


@dataclass(frozen=True)
class Result:
    key: str
    status: str         # ok or failed
    figures: dict       # None for a failed run
    message: str        # ngspice's message, None for an ok run
    point: object
    created: str


def cache_key(deck_text, included_paths, ngspice_version, measurement_version):
    digest = hashlib.sha256()

    # every part goes in behind its length, so no byte can slide from one part into the next
    def add(label, data):
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("deck", deck_text.encode())
    for path in included_paths:
        with open(path, "rb") as handle:
            add("include", handle.read())
    add("ngspice", ngspice_version.encode())
    add("measurement", measurement_version.encode())
    return digest.hexdigest()


# CHECKS

def damaged(error):
    code = getattr(error, "sqlite_errorcode", None) or 0
    return code & 0xFF in (SQLITE_CORRUPT, SQLITE_NOTADB)


def check_key(key):
    if not isinstance(key, str) or not KEY_PATTERN.fullmatch(key):
        raise ValueError(f"cache key must be a lower-case hex string, got {key!r}")


def clean_figures(figures):
    if not isinstance(figures, dict) or not figures:
        raise ValueError(f"figures must be a non-empty dict, got {figures!r}")
    clean = {}
    for name, value in figures.items():
        if not isinstance(name, str):
            raise ValueError(f"figure name {name!r} is not a string")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"figure {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}")
        clean[name] = value
    return clean


def point_json(point):
    if dataclasses.is_dataclass(point) and not isinstance(point, type):
        point = dataclasses.asdict(point)
    return json.dumps(point, sort_keys=True, allow_nan=False)


def reject_constant(name):
    raise ValueError(f"{name} is not a number")


def decode(row):
    """Result of a stored row, or the reason the row cannot be trusted."""
    key, status, figures, message, point, created = row
    try:
        point = json.loads(point)
    except (TypeError, ValueError):
        return None, "point is not JSON"
    if status == "failed":
        if not isinstance(message, str):
            return None, "failed run without a message"
        return Result(key, status, None, message, point, created), None
    if status != "ok":
        return None, f"unknown status {status!r}"
    try:
        values = json.loads(figures, parse_constant=reject_constant)
        values = clean_figures(values)
    except (TypeError, ValueError) as error:
        return None, f"figures do not parse ({error})"
    return Result(key, status, values, None, point, created), None


def check_database(connection):
    rows = connection.execute("PRAGMA integrity_check").fetchall()
    if rows != [("ok",)]:
        raise Damaged("integrity check: " + "; ".join(str(row[0]) for row in rows[:3]))

    tables = [row[0] for row in connection.execute(
        "SELECT name FROM sqlite_master WHERE type = 'table'")]
    if not tables:
        connection.execute(SCHEMA)
        return
    if TABLE not in tables:
        raise Damaged(f"no table {TABLE}")
    columns = [(row[1], row[2].upper(), row[5])
               for row in connection.execute(f"PRAGMA table_info({TABLE})")]
    if columns != COLUMNS:
        raise Damaged(f"table {TABLE} has columns {', '.join(column[0] for column in columns)}")


# DATABASE

class Cache:
    def __init__(self, path):
        self.path = path
        self.connection = None
        self.inode = None
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self._open()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.connection is not None:
            self.connection.close()
            self.connection = None

    def warn(self, text):
        print(f"warning: cache {self.path}: {text}", file=sys.stderr)

    @contextlib.contextmanager
    def _lock(self):
        with open(self.path + ".lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            yield

    def _connect(self):
        connection = sqlite3.connect(self.path, timeout=TIMEOUT, isolation_level=None)
        try:
            check_database(connection)
            connection.execute("PRAGMA journal_mode=WAL")
        except sqlite3.DatabaseError as error:
            connection.close()
            if damaged(error):
                raise Damaged(str(error)) from error
            raise
        except Damaged:
            connection.close()
            raise
        return connection

    def _set_aside(self, reason):
        bad = self.path + ".bad"
        for suffix in ("", "-wal", "-shm", "-journal"):
            if os.path.exists(self.path + suffix):
                os.replace(self.path + suffix, bad + suffix)
        self.warn(f"{reason}, moved to {bad} and rebuilt")

    def _open(self, reason=None):
        """Connect under the lock file, so one process at a time checks and rebuilds the file.

        A reason is given when a query found damage. The file is set aside only when it is still
        the one this connection read, because another process may already have rebuilt it.
        """
        self.close()
        with self._lock():
            if reason is not None:
                try:
                    same = os.stat(self.path).st_ino == self.inode
                except FileNotFoundError:
                    same = False
                if same:
                    self._set_aside(reason)
            try:
                self.connection = self._connect()
            except Damaged as error:
                self._set_aside(str(error))
                self.connection = self._connect()
            self.inode = os.stat(self.path).st_ino

    def _run(self, action):
        try:
            return action(self.connection)
        except sqlite3.DatabaseError as error:
            if not damaged(error):
                raise
            self._open(str(error))
            return action(self.connection)

    def _drop(self, key, reason):
        self.warn(f"row {key}: {reason}, deleted")
        self._run(lambda connection: connection.execute(
            f"DELETE FROM {TABLE} WHERE key = ?", (key,)))

    def _put(self, key, status, figures, message, point):
        created = time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime())
        self._run(lambda connection: connection.execute(
            f"INSERT OR REPLACE INTO {TABLE} (key, status, figures, message, point, created) "
            "VALUES (?, ?, ?, ?, ?, ?)", (key, status, figures, message, point, created)))

    # READ AND WRITE

    def get(self, key):
        check_key(key)
        row = self._run(lambda connection: connection.execute(
            f"{SELECT} WHERE key = ?", (key,)).fetchone())
        if row is None:
            return None
        result, reason = decode(row)
        if reason is not None:
            self._drop(key, reason)
            return None
        return result

    def put_ok(self, key, point, figures):
        check_key(key)
        figures = json.dumps(clean_figures(figures), sort_keys=True, allow_nan=False)
        self._put(key, "ok", figures, None, point_json(point))

    def put_failed(self, key, point, message):
        check_key(key)
        if not isinstance(message, str):
            raise ValueError(f"message must be a string, got {message!r}")
        self._put(key, "failed", None, message, point_json(point))

    def rows(self):
        stored = self._run(lambda connection: connection.execute(
            f"{SELECT} ORDER BY created, key").fetchall())
        for row in stored:
            result, reason = decode(row)
            if reason is not None:
                self._drop(row[0], reason)
                continue
            yield result
