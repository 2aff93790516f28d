import math
import sqlite3

import pytest

from samplecap.cache import Cache, cache_key

KEY = "ab12" * 16
POINT = {"pin": "OUT", "state": "input", "corner": "tt", "tr_ns": 0.1}
FIGURES = {"rise_capacitance": 1.25e-15, "fall_capacitance": 1.5e-15}


@pytest.fixture
def path(tmp_path):
    return tmp_path / "cache" / "results.sqlite"


def store_one(path):
    with Cache(str(path)) as cache:
        cache.put_ok(KEY, POINT, FIGURES)


# ROUND TRIP

def test_round_trip(path):
    store_one(path)
    with Cache(str(path)) as cache:
        result = cache.get(KEY)
        assert result.status == "ok"
        assert result.figures == FIGURES
        assert result.message is None
        assert result.point == POINT
        assert cache.get("cd34" * 16) is None
        assert [row.key for row in cache.rows()] == [KEY]


def test_failure_stored_as_failure(path):
    with Cache(str(path)) as cache:
        cache.put_failed(KEY, POINT, "doAnalyses: TRAN:  Timestep too small")
        result = cache.get(KEY)
    assert result.status == "failed"
    assert result.message == "doAnalyses: TRAN:  Timestep too small"
    assert result.figures is None


@pytest.mark.parametrize("figures", [
    {"rise_capacitance": math.nan},
    {"rise_capacitance": math.inf},
    {"rise_capacitance": "1e-15"},
    {},
])
def test_bad_figures_refused(path, figures):
    with Cache(str(path)) as cache:
        with pytest.raises(ValueError):
            cache.put_ok(KEY, POINT, figures)
        assert cache.get(KEY) is None


# DAMAGED FILES

def test_truncated_file_rebuilt(path, capsys):
    store_one(path)
    path.write_bytes(path.read_bytes()[:100])
    capsys.readouterr()

    with Cache(str(path)) as cache:
        assert cache.get(KEY) is None
    error = capsys.readouterr().err
    assert str(path) in error and "malformed" in error
    assert (path.parent / "results.sqlite.bad").exists()

    store_one(path)
    with Cache(str(path)) as cache:
        assert cache.get(KEY).figures == FIGURES


def test_garbage_file_rebuilt(path, capsys):
    path.parent.mkdir(parents=True)
    path.write_bytes(b"not a database at all\n" * 200)

    with Cache(str(path)) as cache:
        assert cache.get(KEY) is None
    error = capsys.readouterr().err
    assert str(path) in error and "not a database" in error
    assert (path.parent / "results.sqlite.bad").read_bytes().startswith(b"not a database")


def test_wrong_schema_rebuilt(path, capsys):
    path.parent.mkdir(parents=True)
    with sqlite3.connect(path) as connection:
        connection.execute("CREATE TABLE results (key TEXT PRIMARY KEY, value REAL)")
    connection.close()

    with Cache(str(path)) as cache:
        assert cache.get(KEY) is None
    assert "has columns key, value" in capsys.readouterr().err


def test_garbled_row_deleted(path, capsys):
    store_one(path)
    with sqlite3.connect(path) as connection:
        connection.execute("UPDATE results SET figures = 'not json' WHERE key = ?", (KEY,))
    connection.close()

    with Cache(str(path)) as cache:
        assert cache.get(KEY) is None
    error = capsys.readouterr().err
    assert str(path) in error and KEY in error and "figures do not parse" in error

    with sqlite3.connect(path) as connection:
        assert connection.execute("SELECT COUNT(*) FROM results").fetchone() == (0,)
    connection.close()


# KEY

def test_key_follows_included_file(tmp_path):
    included = tmp_path / "netlist.spice"
    included.write_bytes(b"* netlist\nR1 a b 1k\n")
    first = cache_key("deck", [str(included)], "ngspice-45", "measure-1")
    assert cache_key("deck", [str(included)], "ngspice-45", "measure-1") == first

    included.write_bytes(b"* netlist\nR1 a b 2k\n")
    assert cache_key("deck", [str(included)], "ngspice-45", "measure-1") != first
