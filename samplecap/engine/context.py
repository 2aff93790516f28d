import dataclasses
import functools
import os
from dataclasses import dataclass

from samplecap.engine import cache, runner
from samplecap.engine import procedure as procedure_registry
from samplecap.engine.ngspice import Ngspice
from samplecap.engine.table import DECK_KEY_DIGITS

from samplecap.engine.procedure import KEY_MODELS, KEY_NETLIST  # noqa: F401, named here too


@dataclass
class Tally:
    """Runs a context was asked for: measured, taken from the committed table, or from the
    cache."""
    measured: int = 0
    committed: int = 0
    cached: int = 0

    def since(self, before):
        return Tally(self.measured - before.measured, self.committed - before.committed,
                     self.cached - before.cached)

    def text(self):
        return (f"{self.measured} runs measured, {self.committed} taken from the committed table, "
                f"{self.cached} from the cache")


class Session:
    """One procedure on one netlist and model library: keys, the cache and the workers."""

    def __init__(self, procedure, netlist, models, included, build_dir, run_folder, jobs=None,
                 progress=True):
        self.procedure = procedure_registry.get(procedure)
        self.netlist = netlist
        self.models = models
        self.included = list(included)
        self.build_dir = build_dir
        self.jobs = jobs or os.cpu_count() or 1
        self.progress = progress
        self.ngspice_version = Ngspice().version
        self.measurement_version = self.procedure.measurement_version()
        self.cache = cache.Cache(os.path.join(build_dir, "cache", "results.sqlite"))
        self.tally = Tally()
        # one run folder a worker, under a folder of the session's own, so that two sessions
        # can run at once
        self.run_root = os.path.join(build_dir, "runs", run_folder)

    def key(self, point):
        """The point's cache key and its deck text."""
        return (run_key(self.procedure, point, self.included, self.ngspice_version,
                        self.measurement_version, self.netlist, self.models),
                self.procedure.render(point, self.netlist, self.models))

    def run(self, points, use_cache=True, stage="runs", committed=None):
        """Outcomes of the points: a committed run with the same deck key, else from the cache
        where present; new results go into the cache."""
        keys = [self.key(point)[0] for point in points]
        outcomes, missing = {}, []
        for number, (point, key) in enumerate(zip(points, keys)):
            taken = (committed or {}).get(key[:DECK_KEY_DIGITS])
            if taken is not None:
                outcomes[number] = taken
                self.tally.committed += 1
                continue
            stored = self.cache.get(key) if use_cache else None
            if stored is None:
                missing.append(number)
                self.tally.measured += 1
                continue
            self.tally.cached += 1
            outcomes[number] = stored_outcome(self.procedure, stored)
        if missing:
            target = functools.partial(cached_worker_main, self.cache.path,
                                       {local: keys[number] for local, number in enumerate(missing)})
            fresh = runner.run_points(self.procedure, [points[n] for n in missing], self.netlist,
                                      self.models, self.jobs, self.run_root, self.progress,
                                      stage=stage, target=target)
            # again from here, for a point whose worker died
            for local, number in enumerate(missing):
                outcomes[number] = fresh[local]
                store(self.cache, keys[number], points[number], fresh[local])
        return [outcomes[n] for n in range(len(points))], keys


def run_key(procedure, point, included, ngspice_version, measurement_version, netlist=None,
            models=None):
    """The cache key of a point: its deck text, the contents of the netlist and model files that
    the deck includes, the ngspice version and the measurement version."""
    procedure = procedure_registry.get(procedure)
    return cache.cache_key(procedure.key_text(point, netlist, models), included,
                           ngspice_version, measurement_version)


def stored_outcome(procedure, stored):
    """The outcome of a cached result; a self-check value stored beside the figures is
    recorded again."""
    if stored.status != "ok":
        return runner.Outcome(False, message=stored.message)
    figures = dict(stored.figures)
    recorded = {name: figures.pop(name) for name in procedure.recorded if name in figures}
    return runner.Outcome(True, figures, recorded=recorded)


def store(results, key, point, outcome):
    if outcome.ok:
        figures = dict(outcome.figures)
        figures.update({name: value for name, value in outcome.recorded.items() if value is not None})
        results.put_ok(key, point, figures)
    else:
        results.put_failed(key, point, outcome.message)


def cached_worker_main(cache_path, keys, folder, procedure, netlist, models, points, connection):
    """The runner's worker loop, storing each outcome in the cache as soon as it is known, so a
    build that is stopped keeps every run it finished."""
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)
    results = cache.Cache(cache_path)
    worker = runner.Worker(procedure, netlist, models)
    for number, point in points:
        outcome = worker.run(point)
        store(results, keys[number], point, outcome)
        connection.send((number, dataclasses.asdict(outcome)))
        if outcome.retire:
            break
    results.close()
    connection.close()
