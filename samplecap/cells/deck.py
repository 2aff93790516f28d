import hashlib
import os
import re
import string
import tomllib
from dataclasses import dataclass

from samplecap.cells import library
from samplecap.engine.thresholds import HD
from samplecap.errors import ProjectError
from samplecap.paths import ROOT

ARC_TEMPLATE = os.path.join(ROOT, "decks", "cell_arc.sp")
LEAKAGE_TEMPLATE = os.path.join(ROOT, "decks", "cell_leakage.sp")
LOCK = os.path.join(ROOT, "signoff", "hd.limits.toml")

# simulation settings
OPTIONS = "reltol=1e-3"            # ngspice's default, written out; 1e-4 moved no figure 0.02 percent
TSTEP = 1e-12                      # s, ngspice's print step, which only bounds the first step
# The largest step follows the fastest output edge that the ramp and the load allow, so that
# a long settle interval takes few steps. ngspice steps onto the pulse's corners, and the largest
# step, a share of the ramp where the ramp is short, resolves the ramp itself.
TMAX_SHARE = 0.02                  # largest time step as a share of that edge ...
OUTPUT_FIXED = 40e-12              # s, buf_4's unloaded edge at ff_n40C_1v95 under 1.5 ns (47 ps)
OUTPUT_PER_PF = 0.75e-9            # s per pF, inv_4 falling at ff_n40C_1v95 (0.31 ns at 0.4 pF)
TMAX_LIMIT = 10e-12                # s, ... and never above this

# timeline
T_START = 50e-12                   # s, at the DC point before the first edge
PERIOD_SHARE = 2.0                 # of the run's stop time, so that the pulse never repeats
# An edge's window is the ramp plus a settle interval long enough for the weakest output to
# come within a small share of its rail (tested by measure.py at 1 percent).
SETTLE_FIXED = 0.5e-9              # s, the unloaded cell and the slow ramp's tail
SETTLE_PER_RAMP = 1.0              # times the ramp, for the output that follows a slow input
SETTLE_PER_PF = 250e-9             # s per pF, 8 time constants of nor2_1's rise at ss_100C_1v40


class DeckError(ProjectError):
    pass


@dataclass(frozen=True)
class ArcPoint:
    cell: str
    pin: str
    corner: str
    process: str
    vdd: float          # V
    temp: float         # C
    tr_ns: float        # input transition, 20 to 80 percent
    load_pf: float


@dataclass(frozen=True)
class LeakagePoint:
    cell: str
    state: tuple        # (pin, level) of every input
    corner: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Timeline:
    rise: float         # start of the rising input ramp
    fall: float         # start of the falling input ramp
    ramp: float         # 0 to 100 percent
    stop: float

    @property
    def windows(self):
        """The two input edges' windows, each from its ramp's start to the next edge."""
        return ((self.rise, self.fall), (self.fall, self.stop))


# CORNERS OF THE LOCK

def lock_corners(path=LOCK):
    """{name: (process, vdd, temp)} of the locked hd corners."""
    with open(path, "rb") as handle:
        lock = tomllib.load(handle)
    return {entry["name"]: (entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in lock["corner"]}


def corner_values(corner):
    corners = lock_corners()
    if corner not in corners:
        raise DeckError(f"corner {corner} is not in {LOCK}; locked: {', '.join(corners)}")
    return corners[corner]


def arc_point(cell, pin, corner, tr_ns, load_pf):
    library.arc(cell, pin)
    process, vdd, temp = corner_values(corner)
    return ArcPoint(cell, pin, corner, process, vdd, temp, float(tr_ns), float(load_pf))


def leakage_point(cell, state, corner):
    process, vdd, temp = corner_values(corner)
    return LeakagePoint(cell, tuple(state), corner, process, vdd, temp)


# TIMELINE

def settle_time(tr_ns, load_pf):
    ramp = HD.ramp_time(tr_ns * 1e-9)
    return SETTLE_FIXED + SETTLE_PER_RAMP * ramp + SETTLE_PER_PF * load_pf


def timeline(point):
    ramp = HD.ramp_time(point.tr_ns * 1e-9)
    settle = settle_time(point.tr_ns, point.load_pf)
    rise = T_START
    fall = rise + ramp + settle
    return Timeline(rise, fall, ramp, fall + ramp + settle)


def tmax(point):
    edge = min(timeline(point).ramp, OUTPUT_FIXED) + OUTPUT_PER_PF * point.load_pf
    return min(TMAX_SHARE * edge, TMAX_LIMIT)


def pulse_values(point):
    """Values of the related input's PULSE source: low, high, delay, rise, fall, width, period.
    Both ramps are straight, from 0 to 100 percent of the swing in the ramp time; the input is
    high from the end of its rise to the start of its fall, and the period outlasts the run."""
    line = timeline(point)
    width = line.fall - line.rise - line.ramp
    return (0.0, point.vdd, line.rise, line.ramp, line.ramp, width, PERIOD_SHARE * line.stop)


# TEXT

def format_number(value):
    return "%.9g" % float(value)


def node(pin):
    return pin.lower()


SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def read_netlist(cell, netlist):
    """The port order of the cell's subcircuit and the file's SHA-256."""
    try:
        with open(netlist, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise DeckError(f"cannot read the netlist of {cell}: {error}") from error
    text = re.sub(r"\n\+", " ", data.decode(errors="replace"))
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise DeckError(f"{netlist} holds no subcircuit {cell}")
    ports = header.group(1).split()
    if sorted(ports) != sorted(library.ports(cell)):
        raise DeckError(f"{netlist}: ports of {cell} are {' '.join(ports)}, expected "
                        f"{' '.join(sorted(library.ports(cell)))}")
    return ports, hashlib.sha256(data).hexdigest()


def cell_nodes(ports):
    return " ".join(SUPPLY_NODES.get(port, node(port)) for port in ports)


def sense_lines(inputs):
    return "\n".join(f"V_{pin} drive_{node(pin)} {node(pin)} 0" for pin in inputs)


def level_lines(levels, vdd):
    return "\n".join(f"V_DRIVE_{pin} drive_{node(pin)} 0 dc {format_number(vdd if level else 0.0)}"
                     for pin, level in levels)


def common_values(point, netlist, models, names=None):
    ports, digest = read_netlist(point.cell, netlist)
    netlist_name, models_name = names or (netlist, models)
    return {"cell": point.cell, "corner": point.corner, "models": models_name,
            "process": point.process, "netlist": netlist_name, "netlist_sha256": digest,
            "temp": format_number(point.temp),
            "vdd": format_number(point.vdd), "cell_nodes": cell_nodes(ports),
            "sense_sources": sense_lines(library.cell(point.cell).inputs), "options": OPTIONS}


def arc_values(point, netlist, models, names=None):
    arc = library.arc(point.cell, point.pin)
    line = timeline(point)
    values = common_values(point, netlist, models, names)
    values.update({
        "pin": point.pin, "pin_node": node(point.pin), "output": arc.output,
        "output_node": node(arc.output), "tr_ns": format_number(point.tr_ns),
        "load_pf": format_number(point.load_pf), "load": format_number(point.load_pf * 1e-12),
        "pulse": " ".join(format_number(value) for value in pulse_values(point)),
        "side_sources": level_lines(arc.side, point.vdd) or "* none",
        "tstep": format_number(TSTEP), "tstop": format_number(line.stop),
        "tmax": format_number(tmax(point)),
    })
    return values


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state)


def checked_state(point):
    inputs = library.cell(point.cell).inputs
    if sorted(pin for pin, _ in point.state) != sorted(inputs) or \
            any(level not in (0, 1) for _, level in point.state):
        raise DeckError(f"state {point.state} of {point.cell} must give every input "
                        f"({', '.join(inputs)}) a level of 0 or 1")


def leakage_values(point, netlist, models, names=None):
    checked_state(point)
    values = common_values(point, netlist, models, names)
    values.update({"state": state_text(point.state),
                   "level_sources": level_lines(point.state, point.vdd)})
    return values


def render(point, netlist, models, template=None, names=None):
    """Deck text of one point with every value written out, so the text names the circuit run.
    names, a pair, is written in place of the netlist's and the models' paths, while the
    netlist's own file still gives its ports and hash."""
    if isinstance(point, ArcPoint):
        values, default = arc_values(point, netlist, models, names), ARC_TEMPLATE
    elif isinstance(point, LeakagePoint):
        values, default = leakage_values(point, netlist, models, names), LEAKAGE_TEMPLATE
    else:
        raise DeckError(f"no deck for {type(point).__name__}")
    with open(template or default) as handle:
        text = handle.read()
    return string.Template(text).substitute(values)


def tran_command(point):
    line = timeline(point)
    return f"tran {format_number(TSTEP)} {format_number(line.stop)} 0 {format_number(tmax(point))}"


def alter_commands(point):
    """Commands that take a loaded arc deck of the same cell, pin and corner to this point: the
    load and the input's pulse. Its transient is then run by tran_command."""
    return [f"alter c_load = {format_number(point.load_pf * 1e-12)}",
            f"alter @v_drive_{node(point.pin)}[pulse] = "
            f"[ {' '.join(format_number(value) for value in pulse_values(point))} ]"]


def level_alter_commands(point):
    """Commands that take a loaded leakage deck of the same cell and corner to this state."""
    checked_state(point)
    return [f"alter v_drive_{node(pin)} dc = {format_number(point.vdd if level else 0.0)}"
            for pin, level in point.state]
