import dataclasses
import math
import os
import signal
import threading

import pytest

from samplecap import build
from samplecap.engine import cache
from samplecap.pad import deck
from samplecap.engine import ngspice
from samplecap.engine import context as engine_context
from samplecap.engine import runner
from samplecap.pad import procedure as pad_procedure
from stub_engine import StubLibrary, ideal_waves


@dataclasses.dataclass(frozen=True)
class FakePoint:
    pin: str
    fate: str               # ok, once (dies on its first run only) or always
    state: str = "operating"
    tr_ns: float = 0.1
    vccd: float = 1.8
    tmax_ps: float = 20.0

    @property
    def process_key(self):
        return ("tt", 25.0)


def fake_worker(folder, procedure, netlist, models, points, connection):
    """worker_main's part for fake points: one file per run in the run root, and death by SIGKILL."""
    os.makedirs(folder, exist_ok=True)
    root = os.path.dirname(folder)
    for number, point in points:
        with open(os.path.join(root, f"run_{number}_{os.getpid()}"), "w"):
            pass
        marker = os.path.join(root, f"died_{number}")
        if point.fate == "always" or (point.fate == "once" and not os.path.exists(marker)):
            with open(marker, "w") as handle:
                handle.write(str(os.getpid()))
            os.kill(os.getpid(), signal.SIGKILL)
        figures = {"pid": float(os.getpid()), "number": float(number)}
        connection.send((number, dataclasses.asdict(runner.Outcome(True, figures))))
    connection.close()


def runs_of(root, number):
    return sorted(int(name.split("_")[2]) for name in os.listdir(root)
                  if name.startswith(f"run_{number}_"))


def test_dead_worker_is_retried_once_then_stored_as_a_failure(tmp_path):
    # sorted by pin, the first worker takes A to E and the second F to I
    points = [FakePoint("E", "ok"), FakePoint("B", "once"), FakePoint("A", "ok"),
              FakePoint("D", "always"), FakePoint("C", "ok"), FakePoint("F", "ok"),
              FakePoint("G", "ok"), FakePoint("H", "ok"), FakePoint("I", "ok")]
    root = str(tmp_path)
    results = runner.run_points("pin_cap", points, "netlist", "models", 2, root, progress=False,
                                target=fake_worker)
    assert sorted(results) == list(range(len(points)))

    once = 1
    first, second = runs_of(root, once)
    died = int((tmp_path / f"died_{once}").read_text())
    assert results[once].ok and results[once].figures["number"] == once
    assert results[once].figures["pid"] != died
    assert died in (first, second) and results[once].figures["pid"] in (first, second)

    always = 3
    assert isinstance(results[always], runner.Outcome) and not results[always].ok
    assert results[always].figures == {}
    assert results[always].message.startswith("worker died twice")
    assert f"exit code {-signal.SIGKILL}" in results[always].message
    assert len(runs_of(root, always)) == 2

    for number, point in enumerate(points):
        if point.fate == "ok":
            assert results[number].ok, point
            assert results[number].figures["number"] == number
            assert len(runs_of(root, number)) == 1, point


# TEMPERATURE BY FRESH LOAD

def load_counting_worker(folder, procedure, netlist, models, points, connection):
    """Counts the loads a Worker would make: one each time the process key changes."""
    loaded, loads = None, 0
    for number, point in points:
        if point.process_key != loaded:
            loads += 1
            loaded = point.process_key
        figures = {"loads": float(loads), "pid": float(os.getpid())}
        connection.send((number, dataclasses.asdict(runner.Outcome(True, figures))))
    connection.close()


def test_points_at_other_temperatures_are_grouped_so_each_worker_loads_each_once(tmp_path):
    from samplecap.pad import deck
    from samplecap.pad import pins
    temps = (100.0, -40.0, 25.0, 62.5)
    points = [deck.Point(pin, "operating", "tt sweep", "tt", 1.6, 3.3, temp, tr)
              for tr in (0.01, 1.5) for pin in pins.DRIVEN[:5] for temp in temps]
    results = runner.run_points("pin_cap", points, "netlist", "models", 3, str(tmp_path), progress=False,
                                target=load_counting_worker)
    by_worker = {}
    for number, outcome in results.items():
        by_worker.setdefault(outcome.figures["pid"], set()).add(points[number].temp)
    loads = {pid: max(outcome.figures["loads"] for outcome in results.values()
                      if outcome.figures["pid"] == pid) for pid in by_worker}
    # 40 points at 4 temperatures on 3 workers: each worker loads only the temperatures it runs
    assert all(loads[pid] == len(temps_run) for pid, temps_run in by_worker.items())
    assert sum(loads.values()) <= len(temps) + 2


# LIMITS BY COUNT

def retiring_worker(folder, procedure, netlist, models, points, connection):
    """worker_main's part for fake points: a point of fate 'limit' ends at its count limit with
    ngspice still busy, so the worker sends its failure and blocks until the runner ends it."""
    os.makedirs(folder, exist_ok=True)
    root = os.path.dirname(folder)
    for number, point in points:
        with open(os.path.join(root, f"run_{number}_{os.getpid()}"), "w"):
            pass
        if point.fate == "limit":
            outcome = runner.Outcome(False, message="ngspice: tran reached the limit of 200 gmin "
                                                    "and source steps", retire=True)
            connection.send((number, dataclasses.asdict(outcome)))
            threading.Event().wait()
        figures = {"pid": float(os.getpid()), "number": float(number)}
        connection.send((number, dataclasses.asdict(runner.Outcome(True, figures))))
    connection.close()


def test_worker_at_its_limit_is_ended_and_its_other_points_run_in_a_fresh_worker(tmp_path):
    points = [FakePoint("A", "ok"), FakePoint("B", "limit"), FakePoint("C", "ok"),
              FakePoint("D", "ok")]
    root = str(tmp_path)
    results = runner.run_points("pin_cap", points, "netlist", "models", 1, root, progress=False,
                                target=retiring_worker)
    assert sorted(results) == list(range(len(points)))

    limited = 1
    assert not results[limited].ok and results[limited].figures == {}
    assert results[limited].message == ("ngspice: tran reached the limit of 200 gmin and source "
                                        "steps")
    assert len(runs_of(root, limited)) == 1
    first = runs_of(root, limited)[0]

    # the points behind it ran once each, in a fresh worker, and were not charged a death
    for number in (2, 3):
        assert results[number].ok, results[number].message
        assert len(runs_of(root, number)) == 1
        assert results[number].figures["pid"] != first
    assert results[0].ok and results[0].figures["pid"] == first


def pad_point(tr_ns=0.1):
    return deck.Point("PAD", "driver_off", "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, tr_ns)


def stub_worker(monkeypatch, point, points, steps=None, hang=()):
    """A Worker whose ngspice is the stub library, with an ideal 1 pF capacitor on the point's
    waveform over the given number of time points."""
    waves = ideal_waves(point, points)
    library = StubLibrary(waves={"op": {"v_pad#branch": [1e-12]},
                                 "tran": {"time": waves["time"], "v_pad#branch": waves["current"],
                                          "q": waves["charge"]}},
                          steps=steps, hang=hang)
    monkeypatch.setattr(ngspice.ctypes, "CDLL", lambda path, mode=0: library)
    return runner.Worker("pin_cap", "/netlist.spice", "/models.lib"), library


def test_stub_run_past_the_step_limit_is_stored_as_a_failure(monkeypatch, tmp_path):
    point = pad_point()
    limit = pad_procedure.time_point_limit(point)

    # one step short of the limit, the run ends with figures
    worker, _ = stub_worker(monkeypatch, point, limit // 2, steps={"op": ngspice.STEP_LIMIT - 1})
    outcome = worker.run(point)
    assert outcome.ok and not outcome.retire, outcome.message
    assert outcome.figures["c_static_low"] == pytest.approx(1000.0, rel=1e-6)

    # at the limit, in the driver-off operating point and in the transient's own
    results = cache.Cache(str(tmp_path / "results.sqlite"))
    for name, key in (("op", "0a"), ("tran", "0b")):
        worker, library = stub_worker(monkeypatch, point, limit // 2,
                                      steps={name: ngspice.STEP_LIMIT}, hang=(name,))
        outcome = worker.run(point)
        assert not outcome.ok and outcome.retire and outcome.figures == {}
        last = f"{1e-3 / 1.01 ** (ngspice.STEP_LIMIT - 1):12.4E}"
        assert outcome.message == (f"ngspice: {name} reached the limit of {ngspice.STEP_LIMIT} "
                                   "gmin and source steps (stderr Note: Starting dynamic gmin "
                                   f"stepping; stderr Trying gmin = {last} Note: One successful "
                                   "gmin step)")
        engine_context.store(results, key, point, outcome)
        stored = results.get(key)
        assert stored.status == "failed" and stored.figures is None
        assert stored.message == outcome.message

        # ngspice is still in that analysis, so the worker takes no other point
        with pytest.raises(runner.WorkerSpent, match=f"still running '{name}"):
            worker.run(point)
        assert library.commands[-1].startswith(name)


def test_stub_transient_past_its_time_point_limit_is_stored_as_a_failure(monkeypatch):
    point = pad_point(0.3)
    limit = pad_procedure.time_point_limit(point)

    worker, _ = stub_worker(monkeypatch, point, limit - 1)
    outcome = worker.run(point)
    assert outcome.ok, outcome.message
    assert outcome.figures["points"] == limit - 1

    # a stop before the last point, and a stop on it, whose pause request the worker clears
    for points in (limit + 1, limit):
        worker, library = stub_worker(monkeypatch, point, points)
        outcome = worker.run(point)
        assert not outcome.ok and not outcome.retire and outcome.figures == {}
        assert outcome.message == (f"ngspice: tran reached the limit of {limit} accepted time "
                                   f"points (stderr 1 : condition met: stop  after {limit})")
        assert not library.pause

        # the next run loads its circuit afresh and arms its own breakpoint
        waves = ideal_waves(point, limit - 1)
        library.waves["tran"] = {"time": waves["time"], "v_pad#branch": waves["current"],
                                 "q": waves["charge"]}
        outcome = worker.run(point)
        assert outcome.ok, outcome.message
        assert library.loads == (2 if points > limit else 3)
        # each run: the driver-off op, the ops at both rails and the transient
        assert library.commands.count("delete all") == 8
        assert library.commands.count(f"stop after {limit}") == 2


def test_limit_settings_reach_ngspice(monkeypatch):
    point = pad_point()
    expected = math.ceil(4 * deck.timeline(0.1, "PAD").stop / (deck.TMAX_PS * 1e-12))
    assert pad_procedure.time_point_limit(point) == expected

    worker, library = stub_worker(monkeypatch, point, 3000)
    assert worker.run(point).ok
    sense = "v_pad#branch"
    rails = []
    for level in (0.0, point.swing):
        rails += ["delete all", f"alter V_WAVE dc = {deck.format_number(level)}", f"save {sense}",
                  "set ngdebug", "op", "unset ngdebug", "destroy all"]
    assert library.commands == [
        "set num_threads=1", "unset ngdebug", "version -s",
        "delete all", f"save {sense}", "set ngdebug", "op", "unset ngdebug", "destroy all",
        *rails, f"alter V_WAVE dc = {deck.format_number(point.swing / 2)}",
        "delete all", f"save time {sense} q", f"stop after {expected}", "set ngdebug",
        deck.tran_command(point), "unset ngdebug", "destroy all"]


@pytest.mark.parametrize("count", [None, 0, -1, 2.5, "200", True])
def test_missing_or_garbled_count_fails(monkeypatch, count):
    monkeypatch.setattr(ngspice.ctypes, "CDLL", lambda path, mode=0: StubLibrary())
    with pytest.raises(ValueError, match="step limit must be a whole number of at least 1"):
        ngspice.Ngspice(step_limit=count)
    with pytest.raises(ValueError, match="time point factor must be a whole number of at least 1"):
        pad_procedure.time_point_limit(pad_point(), factor=count)


# LOAD GROUPS

def test_load_groups_give_each_load_key_its_own_chunks_none_longer_than_a_share():
    items = list(enumerate("aaaaabbc"))
    chunks = runner.load_groups(items, key=lambda letter: letter, count=2)
    # 8 items on 2 workers: chunks of at most 4, never mixing two keys
    assert [[letter for _, letter in chunk] for chunk in chunks] == [["a"] * 4, ["a"], ["b", "b"], ["c"]]
    assert [number for chunk in chunks for number, _ in chunk] == list(range(8))


def test_load_groups_of_one_worker_keep_each_key_whole():
    items = list(enumerate("abba"))
    chunks = runner.load_groups(items, key=lambda letter: letter, count=1)
    # groups follow the order given: a key met again after another is a new chunk
    assert [[letter for _, letter in chunk] for chunk in chunks] == [["a"], ["b", "b"], ["a"]]
