import math
import sqlite3

import pytest

from samplecap.engine import context as engine_context
from samplecap.engine import runner
from samplecap.engine.cache import Cache, cache_key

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


def test_run_key_names_no_folder(tmp_path):
    """A checkout in another folder and a kit under another PDK_ROOT give the same key; the
    files' contents, the point and the measurement version still change it."""
    from samplecap import build
    from samplecap.pad import deck
    point = deck.Point("OUT", "operating", "tt sweep", "tt", 1.8, 3.3, 25.0, 0.1)
    keys = []
    for folder in ("first", "second/deeper"):
        netlist = tmp_path / folder / "build" / "netlist" / "extracted.spice"
        models = tmp_path / folder / "pdk" / "models.lib"
        netlist.parent.mkdir(parents=True)
        models.parent.mkdir(parents=True)
        netlist.write_bytes(b"* netlist\nR1 a b 1k\n")
        models.write_bytes(b"* models\n")
        keys.append(engine_context.run_key("pin_cap", point, [str(netlist), str(models)], "ngspice-45", "measure-1"))
        assert str(tmp_path) not in deck.render(point, engine_context.KEY_NETLIST, engine_context.KEY_MODELS)
    assert keys[0] == keys[1]

    included = [str(netlist), str(models)]
    netlist.write_bytes(b"* netlist\nR1 a b 2k\n")
    assert engine_context.run_key("pin_cap", point, included, "ngspice-45", "measure-1") != keys[0]
    netlist.write_bytes(b"* netlist\nR1 a b 1k\n")
    assert engine_context.run_key("pin_cap", point, included, "ngspice-45", "measure-1") == keys[0]
    assert engine_context.run_key("pin_cap", point, included, "ngspice-45", "measure-2") != keys[0]
    other = deck.Point("OUT", "operating", "tt sweep", "tt", 1.8, 3.3, 25.0, 0.11)
    assert engine_context.run_key("pin_cap", other, included, "ngspice-45", "measure-1") != keys[0]


# A STOPPED BUILD KEEPS EVERY FINISHED RUN

class StoppingWorker:
    """Stands in for runner.Worker: the third point stops the process as a kill would."""

    def __init__(self, procedure, netlist, models):
        self.runs = 0

    def run(self, point):
        self.runs += 1
        if self.runs == 3:
            raise KeyboardInterrupt
        if point["pin"] == "DM[0]":
            return runner.Outcome(False, message="measurement: current not settled")
        return runner.Outcome(True, {"c_rise": 10.0 + self.runs})


class Connection:
    def __init__(self):
        self.sent = []

    def send(self, item):
        self.sent.append(item)

    def close(self):
        pass


def test_each_run_is_in_the_cache_as_soon_as_it_finishes(tmp_path, monkeypatch):
    from samplecap import build
    monkeypatch.setattr(build.runner, "Worker", StoppingWorker)
    # the worker loop changes into its run folder; the test's own folder comes back at teardown
    monkeypatch.chdir(tmp_path)
    path = str(tmp_path / "results.sqlite")
    points = [(0, {"pin": "OUT"}), (1, {"pin": "DM[0]"}), (2, {"pin": "PAD"})]
    keys = {0: "a0", 1: "b1", 2: "c2"}
    connection = Connection()
    with pytest.raises(KeyboardInterrupt):
        engine_context.cached_worker_main(path, keys, str(tmp_path / "w00"), "pin_cap", "netlist", "models", points,
                                 connection)
    with Cache(path) as cache:
        assert cache.get("a0").figures == {"c_rise": 11.0}
        assert cache.get("b1").status == "failed"
        assert cache.get("b1").message == "measurement: current not settled"
        assert cache.get("c2") is None
    assert [number for number, _ in connection.sent] == [0, 1]
