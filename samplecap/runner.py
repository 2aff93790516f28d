import math
import multiprocessing
import multiprocessing.connection
import os
import sys
import time
from dataclasses import asdict, dataclass, field

import numpy as np

from . import deck, measure
from .ngspice import Ngspice, NgspiceError, check_limit

# Figures are stored to a fixed precision. A run from a loaded circuit and one from a fresh
# load agree to about 1e-13 in a capacitance, because each DC solution starts from the last
# one, and DC currents are kept to 3 digits for the same reason.
# The split figures are differences of nearly equal capacitances, so they are formed again
# from the rounded figures rather than rounded themselves.
STORED_DIGITS = 10
CURRENT_DIGITS = 3
CURRENT_FIGURES = ("i_dc_low", "i_dc_high")

# the same ramp figures from a trapezoid sum of the saved current, for the step table
TRAPEZOID_FIGURES = ("c_rise", "c_fall", "c1_rise", "c1_fall", "c2_rise", "c2_fall")

TIME_POINT_FACTOR = 4           # ngspice's stop after, in time points of the largest step


class WorkerSpent(RuntimeError):
    """The worker's ngspice is still in an analysis stopped at its step limit."""


@dataclass
class Outcome:
    ok: bool
    figures: dict = field(default_factory=dict)
    message: str = ""
    driver_off_current: float = None
    retire: bool = False        # the worker's ngspice is still busy, so the runner ends the worker


def time_point_limit(point, factor=TIME_POINT_FACTOR):
    """Accepted time points at which ngspice stops the point's transient."""
    check_limit(factor, "time point factor")
    line = deck.timeline(point.tr_ns, point.pin)
    return math.ceil(factor * line.stop / (point.tmax_ps * 1e-12))


def round_figures(figures):
    rounded = {name: float(f"{value:.{CURRENT_DIGITS if name in CURRENT_FIGURES else STORED_DIGITS}g}")
               for name, value in figures.items() if name not in measure.SPLIT_FIGURES}
    rounded.update(measure.split(rounded))
    return rounded


# WORKER SIDE

def rail_currents(spice, sense, swing, rest):
    """DC current through the sense source with V_WAVE at 0 and at the swing, from operating
    points; V_WAVE's DC value is then set back to rest."""
    currents = []
    for level in (0.0, swing):
        spice.run_commands(["delete all", f"alter V_WAVE dc = {deck.format_number(level)}",
                            f"save {sense}", "op"])
        currents.append(float(spice.vector(sense)[0]))
        spice.destroy_plots()
    spice.run_commands([f"alter V_WAVE dc = {deck.format_number(rest)}"])
    return tuple(currents)


class Worker:
    def __init__(self, netlist, models):
        self.netlist = netlist
        self.models = models
        self.spice = Ngspice()
        self.loaded_key = None

    def prepare(self, point):
        if self.loaded_key == point.process_key:
            self.spice.run_commands(deck.alter_commands(point))
        else:
            self.loaded_key = None
            self.spice.load(deck.render(point, self.netlist, self.models))
            self.loaded_key = point.process_key

    def driver_off_current(self, point):
        """DC current into PAD with V_WAVE at its DC value, mid-rail."""
        sense = deck.sense_source(point.pin).lower() + "#branch"
        self.spice.run_commands(["delete all", f"save {sense}", "op"])
        current = self.spice.vector(sense)[0]
        self.spice.destroy_plots()
        return current

    def run(self, point):
        if self.spice.busy is not None:
            raise WorkerSpent(f"ngspice is still running {self.spice.busy!r}")
        try:
            self.prepare(point)
            off_current = None
            if point.pin == "PAD":
                off_current = self.driver_off_current(point)
                measure.driver_off(off_current)
            sense = deck.sense_source(point.pin).lower() + "#branch"
            dc = rail_currents(self.spice, sense, point.swing, point.swing / 2)
            self.spice.run_commands(["delete all", f"save time {sense} q",
                                     f"stop after {time_point_limit(point)}",
                                     deck.tran_command(point)])
            waves = measure.Waveforms(np.array(self.spice.vector("time")),
                                      np.array(self.spice.vector(sense)),
                                      np.array(self.spice.vector("q")))
            self.spice.destroy_plots()
            line = deck.timeline(point.tr_ns, point.pin)
            measure.reached_stop(waves.time[-1], line.stop)
            figures = measure.measure(waves, line, point.swing, deck.STEP_DV, dc)
            trapezoid = measure.measure(waves, line, point.swing, deck.STEP_DV, dc,
                                        use_integrator=False, checked=False)
            for name in TRAPEZOID_FIGURES:
                figures["trapezoid_" + name] = trapezoid[name]
            figures["points"] = float(len(waves.time))
            return Outcome(True, round_figures(figures), driver_off_current=off_current)
        except NgspiceError as error:
            # the loaded circuit may be left in any state, so the next point loads afresh
            self.loaded_key = None
            self.spice.output.clear()
            try:
                self.spice.destroy_plots()
            except NgspiceError:
                pass
            return Outcome(False, message=f"ngspice: {error}", retire=self.spice.busy is not None)
        except measure.MeasurementError as error:
            try:
                self.spice.destroy_plots()
            except NgspiceError:
                pass
            return Outcome(False, message=f"measurement: {error}")


def worker_main(folder, netlist, models, points, connection):
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)
    worker = Worker(netlist, models)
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


def run_points(points, netlist, models, jobs, run_root, progress=True, out=sys.stderr, stage="runs",
               target=worker_main):
    """Run every point; returns {index: Outcome}. A point whose worker dies is retried once, in a
    fresh worker, and is a failure when that worker dies too. A worker whose outcome asks to be
    retired is ended, and the points left in its chunk go to a fresh worker."""
    ordered = sorted(enumerate(points), key=lambda item: (item[1].process_key, item[1].pin,
                                                          item[1].state, item[1].tr_ns,
                                                          item[1].vccd, item[1].tmax_ps))
    context = multiprocessing.get_context("spawn")
    jobs = max(1, jobs)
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
            process = context.Process(target=target, args=(folder, netlist, models, chunk, send))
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
