import itertools
import math
import multiprocessing
import multiprocessing.connection
import os
import sys
import time
from dataclasses import asdict, dataclass, field

from samplecap.engine import procedure as procedure_registry
from samplecap.engine.ngspice import Ngspice, NgspiceError


class WorkerSpent(RuntimeError):
    """The worker's ngspice is still in an analysis stopped at its step limit."""


@dataclass
class Outcome:
    ok: bool
    figures: dict = field(default_factory=dict)
    message: str = ""
    recorded: dict = field(default_factory=dict)    # the run's self-check values
    retire: bool = False        # the worker's ngspice is still busy, so the runner ends the worker


class Worker:
    def __init__(self, procedure, netlist, models):
        self.procedure = procedure_registry.get(procedure)
        self.netlist = netlist
        self.models = models
        self.spice = Ngspice()
        self.loaded_key = None

    def load(self, point):
        """Load the point's deck, or take the loaded circuit there by the procedure's own
        commands where the point shares its load key."""
        key = self.procedure.load_key(point)
        if key is not None and self.loaded_key == key:
            self.spice.run_commands(self.procedure.alter_commands(point))
        else:
            self.loaded_key = None
            self.spice.load(self.procedure.render(point, self.netlist, self.models))
            self.loaded_key = key

    def run(self, point):
        if self.spice.busy is not None:
            raise WorkerSpent(f"ngspice is still running {self.spice.busy!r}")
        try:
            return self.procedure.measure(self, point)
        except NgspiceError as error:
            # the loaded circuit may be left in any state, so the next point loads afresh
            self.loaded_key = None
            self.spice.output.clear()
            try:
                self.spice.destroy_plots()
            except NgspiceError:
                pass
            return Outcome(False, message=f"ngspice: {error}", retire=self.spice.busy is not None)
        except self.procedure.failures as error:
            try:
                self.spice.destroy_plots()
            except NgspiceError:
                pass
            return Outcome(False, message=f"measurement: {error}")


def worker_main(folder, procedure, netlist, models, points, connection):
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)
    worker = Worker(procedure, netlist, models)
    for number, point in points:
        outcome = worker.run(point)
        connection.send((number, asdict(outcome)))
        if outcome.retire:
            break
    connection.close()


# PARENT SIDE

def partition(items, count):
    """Contiguous chunks in a fixed order, so each worker loads each circuit once."""
    count = max(1, min(count, len(items)))
    size, extra = divmod(len(items), count)
    chunks, start = [], 0
    for worker in range(count):
        stop = start + size + (1 if worker < extra else 0)
        chunks.append(items[start:stop])
        start = stop
    return [chunk for chunk in chunks if chunk]


def load_groups(items, key, count):
    """Chunks of items in their order, one load key each, none longer than an even share of
    count workers, so that every worker loads one circuit and the workers stay busy."""
    longest = max(1, math.ceil(len(items) / max(1, count)))
    chunks = []
    for _, group in itertools.groupby(items, key=lambda item: key(item[1])):
        group = list(group)
        chunks += [group[start:start + longest] for start in range(0, len(group), longest)]
    return chunks


def run_points(procedure, points, netlist, models, jobs, run_root, progress=True, out=sys.stderr,
               stage="runs", target=worker_main):
    """Run every point; returns {index: Outcome}. A point whose worker dies is retried once, in a
    fresh worker, and is a failure when that worker dies too. A worker whose outcome asks to be
    retired is ended, and the points left in its chunk go to a fresh worker."""
    procedure = procedure_registry.get(procedure)
    ordered = sorted(enumerate(points), key=lambda item: procedure.sort_key(item[1]))
    context = multiprocessing.get_context("spawn")
    jobs = max(1, jobs)
    if procedure.fresh_worker_per_load:
        pending = load_groups(ordered, procedure.load_key, jobs)
    else:
        pending = partition(ordered, jobs)
    free_slots = list(range(jobs))
    results, attempts = {}, {}
    running = {}
    started = time.monotonic()
    last_report = 0.0

    def report():
        failed = sum(1 for item in results.values() if not item.ok)
        print(f"samplecap: {stage}: {len(results)}/{len(points)} runs, {failed} failed, "
              f"{time.monotonic() - started:.0f} s", file=out, flush=True)

    while pending or running:
        while pending and free_slots:
            slot = free_slots.pop(0)
            chunk = pending.pop(0)
            folder = os.path.join(run_root, f"w{slot:02d}")
            receive, send = context.Pipe(duplex=False)
            process = context.Process(target=target, args=(folder, procedure.name, netlist, models, chunk,
                                                                  send))
            process.start()
            send.close()
            running[receive] = (process, chunk, set(), slot)
        for receive in multiprocessing.connection.wait(list(running)):
            process, chunk, done, slot = running[receive]
            try:
                number, outcome = receive.recv()
            except EOFError:
                del running[receive]
                process.join()
                free_slots.append(slot)
                left = [(number, point) for number, point in chunk if number not in done]
                if left:
                    number, point = left[0]
                    attempts[number] = attempts.get(number, 0) + 1
                    if attempts[number] > 1:
                        results[number] = Outcome(False, message="worker died twice "
                                                  f"(exit code {process.exitcode})")
                        left = left[1:]
                    if left:
                        pending.append(left)
                continue
            results[number] = Outcome(**outcome)
            done.add(number)
            if results[number].retire:
                # its ngspice cannot be stopped, so the worker is ended and nothing more is read
                del running[receive]
                process.kill()
                process.join()
                receive.close()
                free_slots.append(slot)
                left = [(number, point) for number, point in chunk if number not in done]
                if left:
                    pending.append(left)
        now = time.monotonic()
        if progress and now - last_report > 15:
            last_report = now
            report()
    if progress:
        report()
    return results
