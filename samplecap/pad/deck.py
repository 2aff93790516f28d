import os
import string
from dataclasses import dataclass

from samplecap.pad import pins as pin_table
from samplecap.paths import ROOT

TEMPLATE = os.path.join(ROOT, "decks", "pin_cap.sp")    # its hash enters the table

# shipped simulation settings; doc/step_table.rst gives the run that chose them
TMAX_PS = 40.0                     # ps, largest time step
RELTOL = "1e-3"                    # ngspice's own default, written out

# waveform timing in seconds
STEP_DV = 0.02                     # V, the static step at each rail
T_START = 200e-12                  # s, before the first edge
T_EDGE = 20e-12                    # s, each edge of the static step
# PAD's ESD resistors and its large capacitance make its 20 mV step settle slowly, so it
# holds longer
T_HOLD = {"core": 300e-12, "hv": 300e-12, "pad": 2.5e-9}    # s, by pin class

# The first rise from the DC solution draws more charge than every later one on some pins
# (PAD and ENABLE_VDDIO), because internal nodes do not start in the state that an edge leaves
# them in. Every run therefore begins with one rise and fall at the same transition, which are
# not measured.
# On the extracted pad, OUT's wiring couples to the output stage, whose nodes still switch 10
# to 20 ns after OUT's fall and settle over tens of ns after that. OUT's current 10 ns after an
# edge was still 60 nA at -40 C, against 7.5 nA after 40 ns, so OUT settles for 40 ns.
# ANALOG_EN's current still moved 35 nA (-40 C) and 62 nA (100 C) in the last ns of a 10 ns
# interval at 1.5 ns and 1.35 V, against about 24 nA allowed, and settled within 40 ns.
T_SETTLE = {"OUT": 40e-9, "ANALOG_EN": 40e-9}             # s, by pin
T_SETTLE_OTHER = 10e-9             # s, settle interval of every other pin


def settle_time(pin):
    return T_SETTLE.get(pin, T_SETTLE_OTHER)


C_LOAD_OPERATING = 5e-12           # F, PAD load in the operating state
R_PAD_OFF = 1e12                   # Ohm, PAD source cut off outside the PAD class
R_PAD_DRIVE = 1e-3                 # Ohm, PAD source in the PAD class


@dataclass(frozen=True)
class Point:
    pin: str
    state: str
    corner: str
    process: str
    vccd: float
    vddio: float
    temp: float
    tr_ns: float
    tmax_ps: float = TMAX_PS

    @property
    def swing(self):
        supply = pin_table.PIN_BY_NAME[self.pin].supply
        return self.vccd if supply == "vccd" else self.vddio

    @property
    def process_key(self):
        """Points with the same key share one loaded circuit."""
        return (self.process, self.temp)


@dataclass(frozen=True)
class Timeline:
    pre_rise: float      # unmeasured rise and fall
    pre_fall: float
    low_step: float      # start of the 20 mV step at the low rail
    low_back: float      # its return
    rise: float          # start of the rising ramp
    ramp: float          # ramp length, 0 to 100 percent
    high_step: float
    high_back: float
    fall: float
    stop: float


def timeline(tr_ns, pin):
    ramp = tr_ns * 1e-9 / 0.6
    pin_class = pin_table.PIN_BY_NAME[pin].pin_class
    hold = T_HOLD[pin_class]
    settle = settle_time(pin)
    pre_rise = T_START
    pre_fall = pre_rise + ramp + settle
    low_step = pre_fall + ramp + settle
    low_back = low_step + T_EDGE + hold
    rise = low_back + T_EDGE + hold
    high_step = rise + ramp + settle
    high_back = high_step + T_EDGE + hold
    fall = high_back + T_EDGE + hold
    stop = fall + ramp + settle
    return Timeline(pre_rise, pre_fall, low_step, low_back, rise, ramp, high_step, high_back,
                    fall, stop)


def wave_points(tr_ns, swing, pin):
    """The PWL corners; each measured ramp has a corner at its 50 percent point too, so that
    the simulator lands on the point where C1 ends and C2 begins."""
    line = timeline(tr_ns, pin)
    dv = STEP_DV
    return [
        (0.0, 0.0),
        (line.pre_rise, 0.0), (line.pre_rise + line.ramp, swing),
        (line.pre_fall, swing), (line.pre_fall + line.ramp, 0.0),
        (line.low_step, 0.0), (line.low_step + T_EDGE, dv),
        (line.low_back, dv), (line.low_back + T_EDGE, 0.0),
        (line.rise, 0.0), (line.rise + 0.5 * line.ramp, 0.5 * swing), (line.rise + line.ramp, swing),
        (line.high_step, swing), (line.high_step + T_EDGE, swing - dv),
        (line.high_back, swing - dv), (line.high_back + T_EDGE, swing),
        (line.fall, swing), (line.fall + 0.5 * line.ramp, 0.5 * swing), (line.fall + line.ramp, 0.0),
        (line.stop, 0.0),
    ]


def level_value(level, vccd, vddio):
    return {"0": 0.0, "vccd": vccd, "vddio": vddio}[level]


def format_number(value):
    return "%.9g" % float(value)


def source_values(point):
    """Every value that differs between points of one loaded circuit, by source name."""
    state = pin_table.STATES[point.state]
    values = {"V_VCCD": point.vccd, "V_VDDIO": point.vddio}
    for name in pin_table.DRIVEN:
        key = pin_table.node(name).upper()
        selected = name == point.pin
        level = 0.0 if selected else level_value(state[name], point.vccd, point.vddio)
        values[f"V_LEVEL_{key}"] = level
        values[f"V_SELECT_{key}"] = 1.0 if selected else 0.0
    pad_driven = point.pin == "PAD"
    values["C_LOAD"] = 0.0 if pad_driven else C_LOAD_OPERATING
    values["R_PAD"] = R_PAD_DRIVE if pad_driven else R_PAD_OFF
    return values


def wave_text(point):
    return " ".join(f"{format_number(t)} {format_number(v)}"
                    for t, v in wave_points(point.tr_ns, point.swing, point.pin))


def alter_commands(point):
    """Commands that take a loaded circuit of the same process key to this point."""
    commands = []
    for name, value in source_values(point).items():
        if name.startswith("V_"):
            commands.append(f"alter {name} dc = {format_number(value)}")
        else:
            commands.append(f"alter {name} = {format_number(value)}")
    commands.append(f"alter V_WAVE dc = {format_number(point.swing / 2)}")
    commands.append(f"alter V_WAVE pwl = [ {wave_text(point)} ]")
    return commands


def tran_command(point):
    return f"tran 1p {format_number(timeline(point.tr_ns, point.pin).stop)} 0 {format_number(point.tmax_ps * 1e-12)}"


def pad_nodes():
    nodes = []
    for port in pin_table.PORTS:
        if port in pin_table.SUPPLY_NODES:
            nodes.append(pin_table.SUPPLY_NODES[port])
        else:
            nodes.append(pin_table.node(port))
    return " ".join(nodes)


def source_lines(values):
    lines = []
    for name in pin_table.DRIVEN:
        key = pin_table.node(name)
        upper = key.upper()
        target = "pad_drive" if name == "PAD" else key
        lines.append(f"V_LEVEL_{upper} level_{key} 0 dc {format_number(values['V_LEVEL_' + upper])}")
        lines.append(f"V_SELECT_{upper} select_{key} 0 dc {format_number(values['V_SELECT_' + upper])}")
        lines.append(f"B_{upper} {target}_e 0 V = v(level_{key}) + v(select_{key})*v(wave)")
        lines.append(f"V_{upper} {target}_e {target} 0")
    return "\n".join(lines)


def selected_current():
    return " + ".join(f"v(select_{pin_table.node(n)})*i(V_{pin_table.node(n).upper()})"
                      for n in pin_table.DRIVEN)


def sense_source(pin):
    return f"V_{pin_table.node(pin).upper()}"


def render(point, netlist, models, template=TEMPLATE):
    """Deck text of one point with every value written out, so the text names the circuit run."""
    with open(template) as handle:
        text = handle.read()
    values = source_values(point)
    substitutions = {
        "pin": point.pin, "state": point.state, "corner": point.corner,
        "tr_ns": format_number(point.tr_ns),
        "models": models, "process": point.process, "netlist": netlist,
        "temp": format_number(point.temp), "vccd": format_number(point.vccd),
        "vddio": format_number(point.vddio), "wave": wave_text(point),
        "sources": source_lines(values), "selected_current": selected_current(),
        "c_load": format_number(values["C_LOAD"]), "r_pad": format_number(values["R_PAD"]),
        "pad_nodes": pad_nodes(), "reltol": RELTOL, "middle": format_number(point.swing / 2),
        "op": ".op" if point.pin == "PAD" else "* no DC check outside the PAD class",
        "tstop": format_number(timeline(point.tr_ns, point.pin).stop),
        "tmax": format_number(point.tmax_ps * 1e-12),
    }
    return string.Template(text).substitute(substitutions)
