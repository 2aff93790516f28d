import os
import re
import signal
import subprocess
import time
import tomllib
from dataclasses import dataclass, field

from samplecap import kit as kit_files
from samplecap.pad.extracted import (METAL_PIECES, SHORT_LIMIT_OHM, Element, ExtractionError, Nodes,
                                     joined_lines, parameter, parse_flat, spice_number)
from samplecap.pad.pins import CELL
from samplecap.paths import ROOT

DIFFERENCES_TABLE = os.path.join(ROOT, "extract", "differences.toml")
NETGEN_SETUP = os.path.join("libs.tech", "netgen", "sky130A_setup.tcl")
NETGEN_COMMAND = ("netgen",)
NETGEN_LIMIT_S = 120          # one comparison of the flat pad takes under a second
REPORT_COLUMNS = 80           # characters per column of netgen's report, so no name is cut
LAYOUT_NAME = "layout.spice"
SCHEMATIC_NAME = "schematic.spice"
REPORT_NAME = "report"
NETGEN_LOG_NAME = "netgen.log"
CLEAN_RESULT = "Circuits match uniquely."
NOT_EXPLAINED = "not explained:"
INTERNAL = "internal"         # stub group of the pieces whose other end is on no port
WORD_PROPERTIES = ("topography",)   # device properties whose value is a word, not a parameter
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class CompareError(ExtractionError):
    pass


# SCHEMATIC FLATTENING

@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    defaults: dict       # parameter defaults on the .subckt line, names in lower case
    statements: tuple    # element lines, continuations joined


@dataclass(frozen=True)
class Device:
    name: str            # instance path in the schematic, element name in the layout
    element: Element


@dataclass(frozen=True)
class Circuit:
    cell: str
    ports: tuple
    devices: tuple


def split_words(words):
    """Plain words and name=value settings of one line, in order."""
    plain, settings = [], []
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise CompareError(f"setting not understood: {word!r}")
            settings.append((key, value))
        else:
            plain.append(word)
    return plain, settings


def read_subcircuits(text, source):
    subcircuits, current, body = {}, None, []
    for line in joined_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise CompareError(f"{source}: .subckt inside {current[0]}: {line!r}")
            plain, settings = split_words(words[1:])
            plain = [word for word in plain if word.lower() != "params:"]
            if not plain:
                raise CompareError(f"{source}: .subckt without a name")
            current = (plain[0], tuple(plain[1:]),
                       {key.lower(): value for key, value in settings})
            body = []
        elif head == ".ends":
            if current is None:
                raise CompareError(f"{source}: .ends outside a subcircuit")
            name, ports, defaults = current
            if name.lower() in subcircuits:
                raise CompareError(f"{source}: subcircuit {name} defined twice")
            subcircuits[name.lower()] = Subcircuit(name, ports, defaults, tuple(body))
            current = None
        elif head == ".end" and current is None:
            continue
        elif head.startswith("."):
            raise CompareError(f"{source}: {words[0]} not understood")
        elif current is None:
            raise CompareError(f"{source}: element outside a subcircuit: {line!r}")
        else:
            body.append(line)
    if current is not None:
        raise CompareError(f"{source}: subcircuit {current[0]} has no .ends")
    return subcircuits


def substitute(settings, scope, where):
    """Settings with parameter names replaced by their values in scope."""
    result = []
    for key, value in settings:
        if NAME.match(value) and key.lower() not in WORD_PROPERTIES:
            if value.lower() not in scope:
                raise CompareError(f"{where}: parameter {value} of {key}={value} is not given")
            value = scope[value.lower()]
        result.append((key, value))
    return result


def expand(subcircuits, subcircuit, nodes, scope, path, devices, stack):
    if subcircuit.name.lower() in stack:
        raise CompareError(f"subcircuit {subcircuit.name} instantiates itself through {path}")
    stack = stack | {subcircuit.name.lower()}
    local = {port.lower(): node for port, node in zip(subcircuit.ports, nodes)}

    # SPICE node names are case-blind, and node 0 is global
    def node(name):
        if name == "0":
            return name
        if name.lower() not in local:
            local[name.lower()] = f"{path}{name}"
        return local[name.lower()]

    for line in subcircuit.statements:
        words = line.split()
        name = words[0]
        where = f"{subcircuit.name} element {path}{name}"
        kind = name[0].upper()
        plain, settings = split_words(words[1:])
        settings = substitute(settings, scope, where)
        if kind == "X":
            if len(plain) < 2:
                raise CompareError(f"{where}: no nodes or model: {line!r}")
            model = plain[-1]
            child = subcircuits.get(model.lower())
            if child is not None:
                if len(plain) - 1 != len(child.ports):
                    raise CompareError(f"{where}: {len(plain) - 1} nodes for the "
                                       f"{len(child.ports)} ports of {child.name}")
                inner = dict(child.defaults)
                inner.update((key.lower(), value) for key, value in settings)
                expand(subcircuits, child, [node(word) for word in plain[:-1]], inner,
                       f"{path}{name}/", devices, stack)
                continue
            element = Element("X", tuple(node(word) for word in plain[:-1]), model,
                              tuple(f"{key}={value}" for key, value in settings), "")
        elif kind in "RC":
            if len(plain) != 3:
                raise CompareError(f"{where}: element not understood: {line!r}")
            if settings:
                element = Element(kind, (node(plain[0]), node(plain[1])), plain[2],
                                  tuple(f"{key}={value}" for key, value in settings), "")
            else:
                spice_number(plain[2])
                element = Element(kind, (node(plain[0]), node(plain[1])), "", (), plain[2])
        else:
            raise CompareError(f"{where}: element not understood: {line!r}")
        devices.append(Device(f"{path}{name}", element))


def flatten_schematic(kit_path, cell):
    """Every device of one subcircuit of a hierarchical SPICE file, with instance parameters
    substituted and inner nodes named by their instance path."""
    try:
        with open(kit_path, "rb") as handle:
            text = handle.read().decode("latin-1")
    except OSError as error:
        raise CompareError(f"{kit_path} cannot be read: {error}") from None
    subcircuits = read_subcircuits(text, kit_path)
    top = subcircuits.get(cell.lower())
    if top is None:
        raise CompareError(f"{kit_path} has no subcircuit {cell}")
    devices = []
    expand(subcircuits, top, list(top.ports), dict(top.defaults), "", devices, frozenset())
    return Circuit(top.name, top.ports, tuple(devices))


# SHORTED COMPARISON NETLISTS

def piece_counts(devices):
    counts = {}
    for device in devices:
        if device.element.kind == "R" and device.element.model in METAL_PIECES:
            counts[device.element.model] = counts.get(device.element.model, 0) + 1
    return dict(sorted(counts.items()))


def stubs(ports, devices):
    """Metal pieces with one end on a net that holds nothing else, as (device, net, stub)."""
    uses = {}
    for device in devices:
        for node in device.element.nodes:
            uses[node] = uses.get(node, 0) + 1
    found = []
    for device in devices:
        element = device.element
        if element.kind != "R" or element.model not in METAL_PIECES:
            continue
        first, second = element.nodes
        for net, stub in ((first, second), (second, first)):
            if net != stub and uses[stub] == 1 and stub not in ports:
                found.append((device, net, stub))
    return found


def short_pieces(ports, devices, sheet):
    """Devices with the metal pieces below SHORT_LIMIT_OHM shorted by the rule of extracted.py,
    capacitors dropped; a piece between two different ports is kept as it is. Returns the
    devices, the number of pieces shorted and the merged nodes."""
    nodes = Nodes(ports)
    for device in devices:
        for node in device.element.nodes:
            nodes.find(node)
    kept, shorted = [], 0
    for device in devices:
        element = device.element
        if element.kind == "C":
            continue
        if element.kind == "R" and element.model in METAL_PIECES:
            ohms = sheet[element.model] * parameter(element, "l") / parameter(element, "w")
            if ohms < SHORT_LIMIT_OHM:
                ends = sorted(nodes.find(node) for node in element.nodes)
                if ends[0] != ends[1] and all(end in nodes.ports for end in ends):
                    kept.append(device)
                else:
                    nodes.join(*element.nodes)
                    shorted += 1
                continue
        elif element.kind == "R":
            raise CompareError(f"resistor of unknown kind: {device.name} {element}")
        kept.append(device)

    result = []
    for device in kept:
        element = device.element
        renamed = Element(element.kind, tuple(nodes.find(node) for node in element.nodes),
                          element.model, element.parameters, element.value)
        result.append(Device(device.name, renamed))
    return result, shorted, nodes


def stub_groups(circuit, nodes):
    """Names of the dangling ends of the circuit's pieces, grouped by model and by the port that
    the piece's other end is shorted into, or INTERNAL."""
    groups = {}
    for device, net, stub in stubs(set(circuit.ports), circuit.devices):
        end = nodes.find(net)
        key = (device.element.model, end if end in nodes.ports else INTERNAL)
        groups.setdefault(key, []).append(stub)
    return groups


def netlist_text(source, ports, devices):
    lines = [f"* flat comparison netlist written by samplecap.compare from {source}",
             f".subckt {CELL} {' '.join(ports)}"]
    for device in devices:
        element = device.element
        words = [device.name, *element.nodes] + ([element.model] if element.model else []) \
            + list(element.parameters) + ([element.value] if element.value else [])
        lines.append(" ".join(words))
    return "\n".join(lines + [".ends", ""])


def layout_circuit(lvs_path):
    try:
        with open(lvs_path, "rb") as handle:
            text = handle.read().decode("latin-1")
    except OSError as error:
        raise CompareError(f"{lvs_path} cannot be read: {error}") from None
    ports, elements = parse_flat(text)
    counts, devices = {}, []
    for element in elements:
        number = counts.get(element.kind, 0)
        counts[element.kind] = number + 1
        devices.append(Device(f"{element.kind}{number}", element))
    return Circuit(CELL, tuple(ports), tuple(devices))


# NETGEN

def run_netgen(folder, setup, command=NETGEN_COMMAND, limit=NETGEN_LIMIT_S):
    """Runs netgen on the two comparison netlists in folder; returns the report path and the
    run time in seconds."""
    report = os.path.join(folder, REPORT_NAME)
    log_path = os.path.join(folder, NETGEN_LOG_NAME)
    if os.path.exists(report):
        os.unlink(report)
    arguments = [*command, "-batch", "lvs", f"{LAYOUT_NAME} {CELL}", f"{SCHEMATIC_NAME} {CELL}",
                 setup, REPORT_NAME]
    environment = dict(os.environ, NETGEN_COLUMNS=str(REPORT_COLUMNS))
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(arguments, cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=log, stderr=subprocess.STDOUT, env=environment,
                                       start_new_session=True)
        except FileNotFoundError:
            raise CompareError(f"{command[0]} not found on PATH") from None
        try:
            returncode = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            # netgen is started through a shell script, so its whole session is ended
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CompareError(f"netgen did not end within {limit} s (log {log_path})") from None
    seconds = time.monotonic() - start
    if returncode != 0:
        raise CompareError(f"netgen ended with exit code {returncode} (log {log_path})")
    if not os.path.isfile(report):
        raise CompareError(f"netgen wrote no report (log {log_path})")
    return report, seconds


# REPORT PARSING

MISMATCH = "**Mismatch**"
NO_ELEMENT = "(no matching element)"
CLASS_LINE = re.compile(r"^(\S+) \((\d+)(?:->(\d+))?\)$")
TOTAL_LINE = re.compile(r"^Number of (devices|nets): (\d+)$")
RULE = re.compile(r"^-+(\|-+)?$")


@dataclass(frozen=True)
class Summary:
    classes: tuple       # per side, {class: (read, after merging)}
    devices: tuple       # per side
    nets: tuple          # per side
    pins: tuple          # (layout, schematic) rows of the top cell's pin table that differ
    result: str


def columns(line, where):
    if line.count("|") != 1:
        raise CompareError(f"netgen report, {where}: line not in two columns: {line!r}")
    left, right = line.split("|")
    return left.strip(), right.strip()


def unmark(text):
    return text[:-len(MISMATCH)].strip() if text.endswith(MISMATCH) else text


def block(lines, title, where):
    """Row lines of the one table under title whose header names CELL on both sides."""
    header = re.compile(r"^Circuit 1: " + re.escape(CELL) + r"\s*\|Circuit 2: "
                        + re.escape(CELL) + r"\s*$")
    found = [index for index, line in enumerate(lines[:-2])
             if line.strip() == title and header.match(lines[index + 1])]
    if len(found) != 1:
        raise CompareError(f"netgen report holds {len(found)} {where} tables of {CELL}, "
                           f"expected 1")
    start = found[0] + 2
    if not RULE.match(lines[start].strip()):
        raise CompareError(f"netgen report, {where}: no rule under the header")
    rows = []
    for line in lines[start + 1:]:
        if RULE.match(line.strip()):
            return rows
        rows.append(line)
    raise CompareError(f"netgen report, {where}: table has no end")


def parse_report(text):
    lines = text.split("\n")

    # device classes and totals
    classes, totals = ({}, {}), ({}, {})
    for line in block(lines, "Subcircuit summary:", "summary"):
        for side, cell in enumerate(columns(line, "summary")):
            cell = unmark(cell)
            if cell == NO_ELEMENT:
                continue
            total = TOTAL_LINE.match(cell)
            if total:
                if total.group(1) in totals[side]:
                    raise CompareError(f"netgen report, summary: second line {line!r}")
                totals[side][total.group(1)] = int(total.group(2))
                continue
            match = CLASS_LINE.match(cell)
            if not match:
                raise CompareError(f"netgen report, summary: count not understood: {cell!r}")
            name, read, merged = match.group(1), int(match.group(2)), match.group(3)
            if name in classes[side]:
                raise CompareError(f"netgen report, summary: class {name} listed twice")
            classes[side][name] = (read, int(merged) if merged is not None else read)
    for side in (0, 1):
        for name in ("devices", "nets"):
            if name not in totals[side]:
                raise CompareError(f"netgen report, summary: no number of {name} for circuit "
                                   f"{side + 1}")
        merged = sum(count for _, count in classes[side].values())
        if merged != totals[side]["devices"]:
            raise CompareError(f"netgen report, summary: circuit {side + 1} classes add up to "
                               f"{merged} devices, its total is {totals[side]['devices']}")

    # pins of the top cell
    pins = []
    for line in block(lines, "Subcircuit pins:", "pin"):
        left, right = columns(line, "pin")
        if MISMATCH in line or left.startswith("(no") or right.startswith("(no"):
            pins.append((unmark(left), unmark(right)))
        elif left != right:
            raise CompareError(f"netgen report, pins: row not understood: {line!r}")

    results = [line[len("Final result:"):].strip() for line in lines
               if line.startswith("Final result:")]
    if len(results) != 1 or not results[0]:
        raise CompareError(f"netgen report holds {len(results)} final result lines, expected 1")
    return Summary(classes, (totals[0]["devices"], totals[1]["devices"]),
                   (totals[0]["nets"], totals[1]["nets"]), tuple(pins), results[0])


# DIFFERENCES

@dataclass(frozen=True)
class Difference:
    kind: str
    fields: tuple        # (name, value) pairs that identify it
    detail: str = field(default="", compare=False)

    def value(self, name):
        return dict(self.fields)[name]

    def text(self):
        get = self.value
        if self.kind == "devices":
            return (f"{get('class')} after netgen's merging: layout {get('layout')} "
                    f"({get('layout_read')} read), schematic {get('schematic')} "
                    f"({get('schematic_read')} read)")
        if self.kind == "nets":
            return f"nets: layout {get('layout')}, schematic {get('schematic')}"
        if self.kind == "pin":
            return f"pin row: layout {get('layout')}, schematic {get('schematic')}"
        if self.kind == "result":
            return f"netgen result: {get('text')}"
        return (f"{get('model')} pieces with one end on a net that holds nothing else, other "
                f"end at {get('net')}: layout {get('layout')}, schematic {get('schematic')}"
                + (f" ({self.detail})" if self.detail else ""))


# the fields that identify a difference of each kind, and their types
FIELDS = {
    "devices": {"class": str, "layout": int, "schematic": int, "layout_read": int,
                "schematic_read": int},
    "nets": {"layout": int, "schematic": int},
    "pin": {"layout": str, "schematic": str},
    "result": {"text": str},
    "stubs": {"model": str, "net": str, "layout": int, "schematic": int},
}


def difference(kind, detail="", **values):
    return Difference(kind, tuple((name, values[name]) for name in FIELDS[kind]), detail)


def summary_differences(summary):
    found = []
    layout, schematic = summary.classes
    for name in sorted(set(layout) | set(schematic)):
        layout_read, layout_count = layout.get(name, (0, 0))
        schematic_read, schematic_count = schematic.get(name, (0, 0))
        if layout_count != schematic_count:
            found.append(difference("devices", **{"class": name}, layout=layout_count,
                                    schematic=schematic_count, layout_read=layout_read,
                                    schematic_read=schematic_read))
    if summary.nets[0] != summary.nets[1]:
        found.append(difference("nets", layout=summary.nets[0], schematic=summary.nets[1]))
    for left, right in summary.pins:
        found.append(difference("pin", layout=left, schematic=right))
    if summary.result != CLEAN_RESULT:
        found.append(difference("result", text=summary.result))
    return found


def stub_differences(layout, schematic):
    found = []
    for model, net in sorted(set(layout) | set(schematic)):
        sides = sorted(layout.get((model, net), [])), sorted(schematic.get((model, net), []))
        if len(sides[0]) != len(sides[1]):
            detail = "; ".join(f"{side} {', '.join(names)}" for side, names
                               in zip(("layout", "schematic"), sides) if names)
            found.append(difference("stubs", detail, model=model, net=net,
                                    layout=len(sides[0]), schematic=len(sides[1])))
    return found


# TABLE OF EXPLAINED DIFFERENCES

@dataclass(frozen=True)
class Entry:
    difference: Difference
    reason: str


def read_table(table_path):
    try:
        with open(table_path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CompareError(f"table of differences {table_path} cannot be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"table of differences {table_path} is not TOML: {error}") from None
    if set(data) != {"difference"} or not isinstance(data["difference"], list):
        raise CompareError(f"{table_path} must hold [[difference]] entries and nothing else")
    entries = []
    for number, item in enumerate(data["difference"], 1):
        where = f"{table_path} entry {number}"
        if not isinstance(item, dict):
            raise CompareError(f"{where} is not a table")
        kind, reason = item.get("kind"), item.get("reason")
        if kind not in FIELDS:
            raise CompareError(f"{where}: kind {kind!r} is not one of {', '.join(FIELDS)}")
        if not isinstance(reason, str) or not reason.strip():
            raise CompareError(f"{where} has no reason")
        names = set(item) - {"kind", "reason"}
        if names != set(FIELDS[kind]):
            raise CompareError(f"{where}: a {kind} entry has the fields "
                               f"{', '.join(FIELDS[kind])}, not {', '.join(sorted(names))}")
        for name, expected in FIELDS[kind].items():
            value = item[name]
            if type(value) is not expected:
                raise CompareError(f"{where}: {name} must be {expected.__name__}, "
                                   f"not {value!r}")
        entry = Entry(difference(kind, **{name: item[name] for name in FIELDS[kind]}),
                      " ".join(reason.split()))
        if any(other.difference == entry.difference for other in entries):
            raise CompareError(f"{where} repeats an earlier entry")
        entries.append(entry)
    return entries


def match(differences, entries):
    listed = {entry.difference: entry for entry in entries}
    missing = [found for found in differences
               if found not in listed or listed[found].reason.startswith(NOT_EXPLAINED)]
    stale = [entry for entry in entries if entry.difference not in differences]
    return missing, stale


def unexplained(differences, table_path):
    """The differences that no entry explains and the entries that match no difference. An entry
    whose reason begins with 'not explained:' explains nothing."""
    return match(differences, read_table(table_path))


# COMPARISON

@dataclass(frozen=True)
class Comparison:
    lines: list          # for the preparation log, one per difference with its reason
    report_path: str
    differences: list
    unexplained: list
    stale: list
    pieces: dict         # side: {model: count} before shorting
    netgen_seconds: float


def inside(path, folder):
    path, folder = os.path.realpath(path), os.path.realpath(folder)
    return os.path.commonpath([path, folder]) == folder


def compare(lvs_path, kit_path, folder, sheet, table_path=DIFFERENCES_TABLE, pdk_root=None):
    """Compares the layout's netlist for netgen with the kit's schematic, both flat with the metal
    pieces shorted, and explains every difference from the table."""
    if pdk_root is None:
        pdk_root = kit_files.pdk_root()
    setup = os.path.join(pdk_root, "sky130A", NETGEN_SETUP)
    if not os.path.isfile(setup):
        raise CompareError(f"netgen setup {setup} not found")
    if inside(folder, pdk_root):
        raise CompareError(f"comparison folder {folder} lies in the PDK {pdk_root}")

    layout = layout_circuit(lvs_path)
    schematic = flatten_schematic(kit_path, CELL)
    sides = {"layout": layout, "schematic": schematic}
    pieces = {side: piece_counts(circuit.devices) for side, circuit in sides.items()}

    # flat netlists with the pieces shorted
    os.makedirs(folder, exist_ok=True)
    shorted, groups = {}, {}
    for (side, circuit), name, source in ((("layout", layout), LAYOUT_NAME, lvs_path),
                                         (("schematic", schematic), SCHEMATIC_NAME,
                                          f"{kit_path} {CELL}")):
        devices, shorted[side], nodes = short_pieces(circuit.ports, circuit.devices, sheet)
        groups[side] = stub_groups(circuit, nodes)
        with open(os.path.join(folder, name), "w", encoding="latin-1") as handle:
            handle.write(netlist_text(source, circuit.ports, devices))

    report_path, seconds = run_netgen(folder, setup)
    with open(report_path, "rb") as handle:
        summary = parse_report(handle.read().decode("latin-1"))
    found = summary_differences(summary) + stub_differences(groups["layout"],
                                                            groups["schematic"])
    entries = read_table(table_path)
    missing, stale = match(found, entries)

    reasons = {entry.difference: entry.reason for entry in entries}
    lines = [f"netgen comparison of {lvs_path} (layout) with {CELL} of {kit_path} (schematic), "
             f"report {report_path}"]
    for side in sides:
        counts = ", ".join(f"{count} {model}" for model, count in pieces[side].items())
        dangling = sum(len(names) for names in groups[side].values())
        lines.append(f"{side} metal pieces before shorting: {counts or 'none'}, "
                     f"{shorted[side]} shorted, {dangling} with one end on a net that holds "
                     f"nothing else")
    lines.append(f"after netgen's merging: layout {summary.devices[0]} devices and "
                 f"{summary.nets[0]} nets, schematic {summary.devices[1]} devices and "
                 f"{summary.nets[1]} nets")
    lines.append(f"netgen result: {summary.result}")
    for item in found:
        reason = reasons.get(item)
        lines.append(f"difference: {item.text().rstrip('.')}. " + (
            f"Reason: {reason}" if reason else f"No entry in {table_path}."))
    for entry in stale:
        lines.append(f"stale entry in {table_path}: {entry.difference.text()}")
    return Comparison(lines, report_path, found, missing, stale, pieces, seconds)
