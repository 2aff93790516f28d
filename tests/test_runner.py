import dataclasses
import os
import signal

from samplecap import runner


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


def fake_worker(folder, netlist, models, points, connection):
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
    results = runner.run_points(points, "netlist", "models", 2, root, progress=False,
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

def load_counting_worker(folder, netlist, models, points, connection):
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
    from samplecap import deck, pins
    temps = (100.0, -40.0, 25.0, 62.5)
    points = [deck.Point(pin, "operating", "tt sweep", "tt", 1.6, 3.3, temp, tr)
              for tr in (0.01, 1.5) for pin in pins.DRIVEN[:5] for temp in temps]
    results = runner.run_points(points, "netlist", "models", 3, str(tmp_path), progress=False,
                                target=load_counting_worker)
    by_worker = {}
    for number, outcome in results.items():
        by_worker.setdefault(outcome.figures["pid"], set()).add(points[number].temp)
    loads = {pid: max(outcome.figures["loads"] for outcome in results.values()
                      if outcome.figures["pid"] == pid) for pid in by_worker}
    # 40 points at 4 temperatures on 3 workers: each worker loads only the temperatures it runs
    assert all(loads[pid] == len(temps_run) for pid, temps_run in by_worker.items())
    assert sum(loads.values()) <= len(temps) + 2
