import datetime
import hashlib
import math
import multiprocessing
import multiprocessing.connection
import os
import string
import sys
import textwrap
import time
from dataclasses import asdict, dataclass, field

import numpy as np

from samplecap import corners
from samplecap.pad import deck
from samplecap import kit
from samplecap.pad import netlist
from samplecap.pad import views
from samplecap.pad import pins as pin_table
from samplecap.errors import ProjectError
from samplecap.engine.ngspice import Ngspice, NgspiceError

TEMPLATE = os.path.join(deck.ROOT, "decks", "pad_delay.sp")
PAGE = os.path.join(deck.ROOT, "doc", "pad_delays.rst")
RUN_ROOT = os.path.join(deck.ROOT, "build", "delays")

# SETTINGS
TR_NS = 0.1                     # ns, the Liberty's typical transition, 20 to 80 percent
RAMP = TR_NS * 1e-9 / 0.6       # s, the same ramp from 0 to 100 percent
T_START = 1e-9                  # s, at the DC point before the first edge
WINDOW = 40e-9                  # s, after each ramp, so that the slow corner settles
TMAX = deck.TMAX_PS * 1e-12     # s, largest time step, that of the capacitance runs
C_IN = 10e-15                   # F, a few core cell inputs, the kit Liberty's smallest load on IN
MIDDLE = 0.5                    # share of a swing at which a delay is read
SETTLE_SHARE = 0.1              # within 10 percent of the rail, as signoff's logic check reads an output
READ_SHARE = 0.9                # signoff reads a vector's outputs at 0.9 of the vector
TIME_POINT_FACTOR = 4           # ngspice's stop after, in time points of the largest step
STOP_SHARE = 1e-6               # share of the stop that a run may end short, the deck's 9 digits
JOBS = 2                        # pad runs at a time, each in a process of its own
PAGE_WIDTH = 90                 # characters, the line length of the other generated pages

# IN swings on VCCHIB, which the deck ties to VCCD
OUTPUT_SUPPLY = {"PAD": "vddio", "IN": "vccd"}
WAVE_PINS = ("OUT", "INP_DIS")


class DelayError(ProjectError):
    """A delay or settle time that could not be measured."""


class RunFailed(DelayError):
    pass


class MissingVector(DelayError):
    pass


class NonFiniteVector(DelayError):
    pass


class NoCrossing(DelayError):
    pass


class NotSettled(DelayError):
    pass


@dataclass(frozen=True)
class Edge:
    arc: str
    source: str             # the input pin that switches
    output: str
    input_rising: bool
    output_rising: bool
    measured: bool


# OUT's first rise starts from the DC solution, whose internal nodes need not be where an edge
# leaves them, so it only brings PAD high. INP_DIS switches with PAD high, because IN is held at
# 0 while INP_DIS is high and follows PAD while it is low.
EDGES = (
    Edge("OUT to PAD", "OUT", "PAD", True, True, False),
    Edge("OUT to PAD", "OUT", "PAD", False, False, True),
    Edge("OUT to PAD", "OUT", "PAD", True, True, True),
    Edge("INP_DIS to IN", "INP_DIS", "IN", True, False, True),
    Edge("INP_DIS to IN", "INP_DIS", "IN", False, True, True),
)
SAVED = ("time", "out", "pad", "inp_dis", "in")


# TIMELINE AND DECK

def edge_start(number):
    return T_START + number * (RAMP + WINDOW)


def stop_time():
    return edge_start(len(EDGES))


def supply_value(supply, corner):
    return {"vccd": corner.vccd, "vddio": corner.vddio}[supply]


def input_swing(pin, corner):
    return supply_value(pin_table.PIN_BY_NAME[pin].supply, corner)


def output_swing(pin, corner):
    return supply_value(OUTPUT_SUPPLY[pin], corner)


def wave_points(pin, corner, edges=EDGES):
    """PWL corners of one input pin from its operating level through its edges, each ramp with
    a corner at its 50 percent point so that the simulator lands on it."""
    swing = input_swing(pin, corner)
    level = deck.level_value(pin_table.STATES["operating"][pin], corner.vccd, corner.vddio)
    points = [(0.0, level)]
    for number, edge in enumerate(edges):
        if edge.source != pin:
            continue
        target = swing if edge.input_rising else 0.0
        if level == target:
            raise ValueError(f"edge {number} of {pin} does not change its level {level:g} V")
        start = edge_start(number)
        points += [(start, level), (start + RAMP / 2, (level + target) / 2), (start + RAMP, target)]
        level = target
    points.append((stop_time(), level))
    return points


def wave_text(points):
    return " ".join(f"{deck.format_number(moment)} {deck.format_number(value)}"
                    for moment, value in points)


def level_lines(corner):
    """A DC source for every driven pin but the two that switch and PAD, which the pad drives."""
    state = pin_table.STATES["operating"]
    lines = []
    for name in pin_table.DRIVEN:
        if name in WAVE_PINS or name == "PAD":
            continue
        node = pin_table.node(name)
        value = deck.level_value(state[name], corner.vccd, corner.vddio)
        lines.append(f"V_{node.upper()} {node} 0 dc {deck.format_number(value)}")
    return "\n".join(lines)


def render(corner, netlist_path, models_path, template=TEMPLATE):
    with open(template) as handle:
        text = handle.read()
    substitutions = {
        "corner": corner.name, "tr_ns": deck.format_number(TR_NS),
        "models": models_path, "process": corner.process, "netlist": netlist_path,
        "temp": deck.format_number(corner.temp), "vccd": deck.format_number(corner.vccd),
        "vddio": deck.format_number(corner.vddio), "levels": level_lines(corner),
        "out_wave": wave_text(wave_points("OUT", corner)),
        "inp_dis_wave": wave_text(wave_points("INP_DIS", corner)),
        "c_pad": deck.format_number(deck.C_LOAD_OPERATING), "c_in": deck.format_number(C_IN),
        "pad_nodes": deck.pad_nodes(), "reltol": deck.RELTOL,
        "tstop": deck.format_number(stop_time()), "tmax": deck.format_number(TMAX),
    }
    return string.Template(text).substitute(substitutions)


def template_sha256(template=TEMPLATE):
    with open(template, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


# MEASUREMENT

def read_vectors(spice, names, stop):
    """The named vectors of the current plot, each finite and as long as time, with time
    reaching the stop."""
    vectors = {}
    for name in names:
        try:
            vectors[name] = np.array(spice.vector(name))
        except NgspiceError as error:
            raise MissingVector(f"vector {name} is missing ({error})") from error
    for name, values in vectors.items():
        if len(values) != len(vectors["time"]) or len(values) < 2:
            raise MissingVector(f"vector {name} has {len(values)} points against "
                                f"{len(vectors['time'])} of time")
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise NonFiniteVector(f"vector {name} holds {bad.size} values that are not finite, "
                                  f"the first {values[bad[0]]} at point {bad[0]}")
    if vectors["time"][-1] < stop * (1 - STOP_SHARE):
        raise RunFailed(f"the run ended at {vectors['time'][-1] * 1e9:.4f} ns, before its stop "
                        f"at {stop * 1e9:.4f} ns")
    return vectors


def span(times, values, start, end):
    """Samples from start to end, with both ends interpolated."""
    if not times[0] <= start < end <= times[-1]:
        raise DelayError(f"the span {start * 1e9:.4f} to {end * 1e9:.4f} ns lies outside the run, "
                         f"{times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns")
    inside = (times > start) & (times < end)
    ends = np.interp([start, end], times, values)
    return (np.concatenate(([start], times[inside], [end])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def interpolate(moments, levels, i, level):
    """Time at which the line from sample i to sample i + 1 meets level."""
    return moments[i] + (level - levels[i]) * (moments[i + 1] - moments[i]) / (levels[i + 1] - levels[i])


def crossing(times, values, level, rising, start, end, name="signal"):
    """First time in start to end at which values pass level in the given direction,
    interpolated linearly between samples."""
    moments, levels = span(times, values, start, end)
    if rising:
        found = np.flatnonzero((levels[:-1] < level) & (levels[1:] >= level))
    else:
        found = np.flatnonzero((levels[:-1] > level) & (levels[1:] <= level))
    if not found.size:
        direction = "rising" if rising else "falling"
        raise NoCrossing(f"{name} does not cross {level:.4g} V {direction} between "
                         f"{start * 1e9:.4f} and {end * 1e9:.4f} ns")
    i = found[0]
    return interpolate(moments, levels, i, level)


def settle_moment(times, values, rail, band, start, end, name="signal"):
    """Time from which values stay within band of rail until end, interpolated where they
    last enter the band. Raises NotSettled where they are outside it at end, and where they
    are inside it from start on, since the output has then not switched after start."""
    moments, levels = span(times, values, start, end)
    outside = np.flatnonzero(np.abs(levels - rail) > band)
    if not outside.size:
        raise NotSettled(f"{name} is within {band:.4g} V of {rail:.4g} V from "
                         f"{start * 1e9:.4f} ns on, so it did not switch after that point")
    last = outside[-1]
    if last == len(levels) - 1:
        raise NotSettled(f"{name} is {levels[-1]:.4g} V at {end * 1e9:.4f} ns, not within "
                         f"{band:.4g} V of {rail:.4g} V")
    return interpolate(moments, levels, last, rail + math.copysign(band, levels[last] - rail))


def measure_edge(times, source, output, start, end, in_swing, out_swing, input_rising,
                 output_rising, names=("input", "output")):
    """Delay and settle time in seconds, both from the input's 50 percent point."""
    middle = crossing(times, source, MIDDLE * in_swing, input_rising, start, end, names[0])
    delay = crossing(times, output, MIDDLE * out_swing, output_rising, middle, end, names[1]) - middle
    rail = out_swing if output_rising else 0.0
    settle = settle_moment(times, output, rail, SETTLE_SHARE * out_swing, middle, end, names[1]) - middle
    return delay, settle


@dataclass
class EdgeResult:
    corner: str
    arc: str
    edge: str               # rise or fall of the output
    delay_ns: float = None
    settle_ns: float = None
    failure: str = ""       # the name of the DelayError class
    message: str = ""

    @property
    def ok(self):
        return not self.failure

    def line(self):
        head = f"{self.corner} {self.arc} {self.edge}"
        if not self.ok:
            return f"{head}: failed: {self.failure}: {self.message}"
        return f"{head}: delay {self.delay_ns:.3f} ns, settle {self.settle_ns:.3f} ns"


def measure_run(vectors, corner, edges=EDGES):
    """One EdgeResult for each measured edge of a run's vectors."""
    results = []
    times = vectors["time"]
    for number, edge in enumerate(edges):
        if not edge.measured:
            continue
        result = EdgeResult(corner.name, edge.arc, "rise" if edge.output_rising else "fall")
        source, output = pin_table.node(edge.source), pin_table.node(edge.output)
        try:
            delay, settle = measure_edge(
                times, vectors[source], vectors[output], edge_start(number),
                min(edge_start(number + 1), times[-1]), input_swing(edge.source, corner),
                output_swing(edge.output, corner), edge.input_rising, edge.output_rising,
                (edge.source, edge.output))
            result.delay_ns, result.settle_ns = delay * 1e9, settle * 1e9
        except DelayError as error:
            result.failure, result.message = type(error).__name__, str(error)
        results.append(result)
    return results


def failed_edges(corner_name, error, edges=EDGES):
    """The measured edges of a run that could not be made, each with the run's failure."""
    return [EdgeResult(corner_name, edge.arc, "rise" if edge.output_rising else "fall",
                       failure=type(error).__name__, message=str(error))
            for edge in edges if edge.measured]


def slowest(results):
    """The edge with the longest settle time; there is none while any edge failed."""
    failed = [result for result in results if not result.ok]
    if failed or not results:
        raise DelayError(f"no slowest edge, {len(failed)} of {len(results)} measurements failed")
    return max(results, key=lambda result: result.settle_ns)


# WORKER SIDE

@dataclass
class CornerRun:
    corner: str
    edges: list = field(default_factory=list)
    version: str = ""
    seconds: float = None
    points: int = None
    message: str = ""       # a failure of the whole run


def simulate(spice, text, names, stop, tmax=TMAX):
    """Load a deck, run its transient with only names saved and return the vectors."""
    limit = math.ceil(TIME_POINT_FACTOR * stop / tmax)
    try:
        spice.load(text)
        spice.run_commands(["save " + " ".join(names), f"stop after {limit}",
                            f"tran 1p {deck.format_number(stop)} 0 {deck.format_number(tmax)}"])
    except NgspiceError as error:
        raise RunFailed(f"ngspice: {error}") from error
    vectors = read_vectors(spice, names, stop)
    spice.destroy_plots()
    return vectors


def run_corner(name, folder, netlist_path, models_path):
    corner = corners.corner(name)
    run = CornerRun(name)
    started = time.monotonic()
    try:
        spice = Ngspice()
        run.version = spice.version
        text = render(corner, netlist_path, models_path)
        with open(os.path.join(folder, "pad_delay.sp"), "w") as handle:
            handle.write(text + "\n")
        vectors = simulate(spice, text, SAVED, stop_time())
        np.savez(os.path.join(folder, "waves.npz"), **vectors)
        run.points = len(vectors["time"])
        run.edges = measure_run(vectors, corner)
    except NgspiceError as error:
        run.message = f"ngspice: {error}"
        run.edges = failed_edges(name, RunFailed(run.message))
    except DelayError as error:
        run.message = str(error)
        run.edges = failed_edges(name, error)
    run.seconds = time.monotonic() - started
    return run


def worker_main(name, folder, netlist_path, models_path, connection):
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)
    run = run_corner(name, folder, netlist_path, models_path)
    connection.send(asdict(run))
    connection.close()


# PARENT SIDE

def received(payload):
    run = CornerRun(**payload)
    run.edges = [EdgeResult(**edge) for edge in run.edges]
    return run


def run_corners(names, netlist_path, models_path, jobs=JOBS, run_root=RUN_ROOT,
                target=worker_main, report=None):
    """One process for each corner, at most jobs at a time; returns the runs in the order of
    names. A process that dies makes its corner a failed run."""
    context = multiprocessing.get_context("spawn")
    pending = list(dict.fromkeys(names))
    running, runs = {}, {}
    while pending or running:
        while pending and len(running) < jobs:
            name = pending.pop(0)
            receive, send = context.Pipe(duplex=False)
            process = context.Process(target=target, args=(name, os.path.join(run_root, name),
                                                           netlist_path, models_path, send))
            process.start()
            send.close()
            running[receive] = (name, process)
        for receive in multiprocessing.connection.wait(list(running)):
            name, process = running.pop(receive)
            try:
                run = received(receive.recv())
            except EOFError:
                process.join()
                message = f"the worker died (exit code {process.exitcode})"
                run = CornerRun(name, failed_edges(name, RunFailed(message)), message=message)
            process.join()
            receive.close()
            runs[name] = run
            if report:
                report(run)
    return [runs[name] for name in dict.fromkeys(names)]


# PAGE

def cell(value):
    return "failed" if value is None else f"{value:.3f}"


def paragraph(text):
    return textwrap.fill(text, PAGE_WIDTH, break_on_hyphens=False)


def render_page(runs, command, sha256, day):
    versions = sorted({run.version for run in runs if run.version})
    results = [edge for run in runs for edge in run.edges]
    lines = [
        "Pad delays of the two slow paths",
        "================================",
        "",
        paragraph(f"This file is generated by ``{command}`` on {day} and is not edited. "
        f"Its deck is ``decks/pad_delay.sp`` with sha256 {sha256}, run by "
        f"{', '.join(versions) or 'no ngspice, since no run started one'}."),
        "",
        paragraph("We hold the extracted pad in its operating state (``decks/side_states.toml``) with "
        f"{deck.C_LOAD_OPERATING * 1e12:g} pF on PAD and {C_IN * 1e15:g} fF on IN, the inputs "
        "of a few core cells. One transient at each corner switches OUT up, down and up, and "
        "then INP_DIS up and down while the driver holds PAD at VDDIO. INP_DIS high holds IN "
        "at 0, so its rise brings IN down and its fall brings IN up. OUT's first rise starts "
        "from the DC solution and is not measured."),
        "",
        paragraph(f"Every input edge is a ramp of {TR_NS:g} ns from 20 to 80 percent, followed by "
        f"{WINDOW * 1e9:g} ns before the next. A delay runs from the input's 50 percent point "
        "to the output's 50 percent point of its own swing (VDDIO for PAD, VCCD for IN). The "
        "settle time runs from the input's 50 percent point until the output stays within "
        f"{SETTLE_SHARE * 100:g} percent of its final rail, the band in which signoff's logic "
        "check reads an output. An edge whose output does not cross or settle within its "
        "window is a failure and has no figure."),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - arc",
        "     - output edge",
        "     - delay (ns)",
        "     - settle time (ns)",
    ]
    for result in results:
        lines += [f"   * - {result.corner}", f"     - {result.arc}", f"     - {result.edge}",
                  f"     - {cell(result.delay_ns)}", f"     - {cell(result.settle_ns)}"]
    lines += ["", paragraph("Each corner ran in a process of its own, at most two at a time. A "
                            "run time is the worker's wall time, with the loading of the models "
                            "and the pad."), "",
              ".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - run time (s)",
              "     - time points"]
    for run in runs:
        seconds = "not timed" if run.seconds is None else f"{run.seconds:.0f}"
        points = "none" if run.points is None else str(run.points)
        lines += [f"   * - {run.corner}", f"     - {seconds}", f"     - {points}"]
    failures = [result for result in results if not result.ok]
    if failures:
        lines += ["", "These measurements failed:", ""]
        lines += [f"- {result.corner} {result.arc} {result.edge} ({result.failure}). "
                  f"{result.message[:1].upper()}{result.message[1:]}." for result in failures]
    lines.append("")
    try:
        worst = slowest(results)
    except DelayError:
        lines.append(paragraph(f"The slowest edge is not known, because {len(failures)} of "
                               f"{len(results)} measurements failed."))
    else:
        output = worst.arc.split(" to ")[-1]
        lines.append(paragraph(
            f"The slowest edge is the {worst.edge} of {output} ({worst.arc}) at {worst.corner}, "
            f"which settles {worst.settle_ns:.3f} ns after its input's 50 percent point. With "
            f"these loads and edges, a vector whose outputs are read at {READ_SHARE:g} of its "
            f"length must last more than {worst.settle_ns / READ_SHARE:.2f} ns from that point."))
    return "\n".join(lines) + "\n"


# COMMAND

def main(names, command, page=PAGE, out=sys.stdout):
    for name in names:
        corners.corner(name)
    prepared = views.prepare(netlist.LIBERTY_VIEW, out_dir=os.path.join(deck.ROOT, "build", "netlist"))
    models_path = kit.models_path()
    day = datetime.date.today().isoformat()

    def report(run):
        seconds = "not timed" if run.seconds is None else f"{run.seconds:.0f} s"
        points = "" if run.points is None else f", {run.points} time points"
        print(f"{run.corner}: run {seconds}{points}{', ' + run.version if run.version else ''}"
              f"{', failed: ' + run.message if run.message else ''}", file=out, flush=True)
        for result in run.edges:
            print(result.line(), file=out, flush=True)

    runs = run_corners(names, prepared.netlist_path, models_path, report=report)
    with open(page, "w") as handle:
        handle.write(render_page(runs, command, template_sha256(), day))
    print(f"wrote {page}", file=out)

    try:
        worst = slowest([edge for run in runs for edge in run.edges])
    except DelayError as error:
        print(f"slowest: {error}", file=out)
        return 1
    print(f"slowest: {worst.line()}; a vector read at {READ_SHARE:g} of its length must last "
          f"more than {worst.settle_ns / READ_SHARE:.2f} ns from its input's 50 percent point",
          file=out)
    return 0
