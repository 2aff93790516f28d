import contextlib
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from samplecap import kit as kit_files
from samplecap.pad.netlist import (CLAMP_MODEL, CLAMP_REPLACEMENT, KIT_GDS, LOG_NAME, NETLIST_NAME,
                                   NetlistError, Prepared, kit_file, sha256, write_pair)
from samplecap.pad.pins import CELL, PORTS
from samplecap.paths import ROOT

SCRIPTS = os.path.join(ROOT, "extract")
FLATTEN_SCRIPT = os.path.join(SCRIPTS, "flatten.py")
EXTRACT_SCRIPT = os.path.join(SCRIPTS, "extract.tcl")
MAGICRC = os.path.join("libs.tech", "magic", "sky130A.magicrc")
RESISTOR_PARAMETERS = os.path.join("libs.tech", "combined", "continuous",
                                   "parameters_res_nom.spice")
from samplecap.paths import ROOT

SHORT_LIMIT_OHM = 1.0        # metal and local-interconnect pieces below this are shorted
TIE_OHM = 1e12               # floating net to VSSD; 3.3 V for 100 ns moves 3.3e-4 fF of charge
TIE_NODE = "VSSD"
CLAMP_SMALLEST_WIDTH = 17.5  # um, the smallest bin of the clamp model
TOOL_LIMIT_S = 900           # one extraction takes about 30 s on one core

# metal resistor pieces and the kit's sheet-resistance parameter of each
METAL_PIECES = {
    "sky130_fd_pr__res_generic_l1": "sw_rl1",
    "sky130_fd_pr__res_generic_m1": "sw_sky130_fd_pr__res_generic_m1_rs",
    "sky130_fd_pr__res_generic_m2": "sw_sky130_fd_pr__res_generic_m2_rs",
    "sky130_fd_pr__res_generic_m3": "sw_sky130_fd_pr__res_generic_m3_rs",
    "sky130_fd_pr__res_generic_m4": "sw_sky130_fd_pr__res_generic_m4_rs",
    "sky130_fd_pr__res_generic_m5": "sw_sky130_fd_pr__res_generic_m5_rs",
}
RESISTOR_DEVICES = ("sky130_fd_pr__res_generic_po",)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class ExtractionError(NetlistError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES[(match.group(2) or "").lower()]


# EXTRACTION

def file_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        with open(path, "rb") as handle:
            digest.update(handle.read())
    return digest.hexdigest()


def run_tool(command, folder, name, environment=None):
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, timeout=TOOL_LIMIT_S)
        except FileNotFoundError:
            raise ExtractionError(f"{command[0]} not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise ExtractionError(f"{name} did not end within {TOOL_LIMIT_S} s "
                                  f"(log {log_path})") from None
    if result.returncode != 0:
        raise ExtractionError(f"{name} ended with exit code {result.returncode} (log {log_path})")
    return log_path


@contextlib.contextmanager
def extraction_lock(folder):
    """One process at a time extracts and compares in the folder; the others wait and reuse."""
    os.makedirs(os.path.dirname(os.path.abspath(folder)), exist_ok=True)
    with open(os.path.abspath(folder) + ".lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def extract(pdk_root, folder):
    """The raw C-only netlist and the netlist for netgen, made again only when the kit's GDS or
    our scripts change."""
    gds = os.path.join(pdk_root, "sky130A", KIT_GDS)
    magicrc = os.path.join(pdk_root, "sky130A", MAGICRC)
    for path in (gds, magicrc):
        if not os.path.isfile(path):
            raise ExtractionError(f"kit file {path} not found")
    stamp = file_digest([gds, FLATTEN_SCRIPT, EXTRACT_SCRIPT])
    raw, lvs = os.path.join(folder, "raw.spice"), os.path.join(folder, "lvs.spice")
    stamp_path = os.path.join(folder, "stamp")
    try:
        with open(stamp_path) as handle:
            if handle.read().strip() == stamp and os.path.isfile(raw) and os.path.isfile(lvs):
                return raw, lvs, gds
    except FileNotFoundError:
        pass

    # a fresh folder, so no file of an earlier extraction is read
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    run_tool(["klayout", "-b", "-r", FLATTEN_SCRIPT, "-rd", f"gds={gds}", "-rd", f"cell={CELL}",
              "-rd", "out=flat.gds"], folder, "flatten")
    # the kit's magicrc reads PDK_ROOT and falls back to a folder under HOME
    environment = dict(os.environ, PDK_ROOT=pdk_root)
    log_path = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, EXTRACT_SCRIPT],
                        folder, "magic", environment)
    with open(log_path) as handle:
        if "extract.tcl: done" not in handle.read():
            raise ExtractionError(f"Magic did not finish extract.tcl (log {log_path})")
    for path in (raw, lvs):
        if not os.path.isfile(path):
            raise ExtractionError(f"Magic wrote no {os.path.basename(path)} (log {log_path})")
    with open(stamp_path, "w") as handle:
        handle.write(stamp + "\n")
    return raw, lvs, gds


# PARSING

@dataclass(frozen=True)
class Element:
    kind: str            # X, R or C
    nodes: tuple
    model: str           # model or subcircuit; empty for a plain R or C
    parameters: tuple    # name=value words, in order
    value: str           # a plain R or C value


def joined_lines(text):
    current = None
    for raw_line in text.split("\n"):
        line = raw_line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise ExtractionError(f"continuation without a statement: {line!r}")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield current
        current = line
    if current is not None:
        yield current


def parse_flat(text):
    """Ports and elements of a flat netlist with one subcircuit, as Magic writes it."""
    ports, elements, inside, ended = None, [], False, False
    for line in joined_lines(text):
        line = line.split("$", 1)[0].strip()
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or ports is not None:
                raise ExtractionError("more than one subcircuit in the extracted netlist")
            if len(words) < 2 or words[1] != CELL:
                raise ExtractionError(f"extracted subcircuit is not {CELL}: {line!r}")
            ports, inside = words[2:], True
        elif head == ".ends":
            inside, ended = False, True
        elif head.startswith(".") or not inside:
            raise ExtractionError(f"unexpected line in the extracted netlist: {line!r}")
        elif head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ExtractionError(f"device without nodes or model: {line!r}")
            elements.append(Element("X", tuple(plain[:-1]), plain[-1],
                                    tuple(word for word in words[1:] if "=" in word), ""))
        elif head[0] in "rc":
            if len(words) < 4:
                raise ExtractionError(f"short element line: {line!r}")
            kind = head[0].upper()
            if kind == "R" and "=" in " ".join(words[4:]):
                elements.append(Element("R", tuple(words[1:3]), words[3], tuple(words[4:]), ""))
            elif len(words) == 4:
                spice_number(words[3])
                elements.append(Element(kind, tuple(words[1:3]), "", (), words[3]))
            else:
                raise ExtractionError(f"element not understood: {line!r}")
        else:
            raise ExtractionError(f"element not understood: {line!r}")
    if ports is None or not ended:
        raise ExtractionError(f"the extracted netlist holds no complete subcircuit {CELL}")
    return ports, elements


def parameter(element, name):
    for word in element.parameters:
        key, _, value = word.partition("=")
        if key.lower() == name:
            return spice_number(value)
    raise ExtractionError(f"{element.model} without {name}: {element}")


# PREPARATION

def sheet_resistances(pdk_root):
    path = os.path.join(pdk_root, "sky130A", RESISTOR_PARAMETERS)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractionError(f"kit file {path} cannot be read: {error}") from None
    values = {}
    for model, name in METAL_PIECES.items():
        match = re.search(r"^\.param\s+" + re.escape(name) + r"\s*=\s*\{?\s*(\d+\.?\d*(?:[eE][-+]?\d+)?)", text,
                          re.MULTILINE)
        if not match:
            raise ExtractionError(f"{path} gives no {name} for {model}")
        values[model] = float(match.group(1))
    return values


class Nodes:
    """Union of nodes; a set is named by its port, or by its least name."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        a, b = self.find(first), self.find(second)
        if a == b:
            return
        if a in self.ports and b in self.ports:
            raise ExtractionError(f"nodes of the ports {a} and {b} cannot be merged")
        if b in self.ports or (a not in self.ports and b < a):
            a, b = b, a
        self.parent[b] = a


def dc_nodes(element):
    """Nodes that an element joins at DC: a FET's drain, source and body (through its junctions
    and channel), both ends of a resistor."""
    if element.kind == "C":
        return ()
    if element.kind == "R" or element.model in RESISTOR_DEVICES:
        return element.nodes
    if len(element.nodes) == 4:
        drain, _, source, body = element.nodes
        return (drain, source, body)
    raise ExtractionError(f"device of unknown kind: {element}")


def capacitance_key(element):
    first, second = sorted(element.nodes)
    return (first, second, spice_number(element.value), element.value)


def prepare_elements(ports, elements, sheet, short_limit=SHORT_LIMIT_OHM):
    """Shorts, clamp substitution, ties and canonical order; returns elements and the log."""
    log = {"shorted": [], "kept": [], "clamps": [], "ties": [], "links": set(), "zero": 0,
           "within": 0}

    # short the metal pieces
    pieces = Nodes(())
    rest = []
    for element in elements:
        for node in element.nodes:
            pieces.find(node)
        if element.kind == "R" and element.model in METAL_PIECES:
            ohms = sheet[element.model] * parameter(element, "l") / parameter(element, "w")
            if ohms < short_limit:
                pieces.join(*element.nodes)
                log["shorted"].append((element, ohms))
                continue
            log["kept"].append((element, ohms))
        elif element.kind == "R":
            raise ExtractionError(f"resistor of unknown kind: {element}")
        rest.append(element)

    # Each shorted set is named by its least port, or by its least node. A port keeps its own
    # name, and every other port of the set is joined to the first by a 0 V source, so that no
    # port is left with nothing inside.
    members = {}
    for node in list(pieces.parent):
        members.setdefault(pieces.find(node), []).append(node)
    name = {}
    port_set = set(ports)
    for group in members.values():
        in_ports = sorted(node for node in group if node in port_set)
        first = in_ports[0] if in_ports else min(group)
        for node in group:
            name[node] = node if node in port_set else first
        log["links"].update((first, other) for other in in_ports[1:])

    devices, capacitors = [], []
    for element in rest:
        renamed = Element(element.kind, tuple(name[node] for node in element.nodes),
                          element.model, element.parameters, element.value)
        if renamed.kind == "C":
            if spice_number(renamed.value) == 0.0:
                log["zero"] += 1
            elif renamed.nodes[0] == renamed.nodes[1]:
                log["within"] += 1
            else:
                capacitors.append(renamed)
            continue
        if renamed.model == CLAMP_MODEL and parameter(renamed, "w") < CLAMP_SMALLEST_WIDTH:
            log["clamps"].append(renamed)
            renamed = Element("X", renamed.nodes, CLAMP_REPLACEMENT, renamed.parameters, "")
        devices.append(renamed)

    # nets without a DC path to a port
    dc = {}

    def root(node):
        dc.setdefault(node, node)
        while dc[node] != node:
            dc[node] = dc[dc[node]]
            node = dc[node]
        return node

    named = set()
    for element in devices + capacitors:
        named.update(element.nodes)
        joined = dc_nodes(element)
        for node in joined[1:]:
            dc[root(node)] = root(joined[0])
    held = {root(port) for port in ports}
    log["ties"] = sorted(node for node in named if root(node) not in held)

    devices, log["merged"] = merge_parallel(devices)
    devices.sort(key=lambda element: (element.model, element.nodes, element.parameters))
    capacitors.sort(key=capacitance_key)
    return devices, capacitors, log


SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def oriented(element):
    """A FET with drain and source in name order, its areas and perimeters going with them, so
    that two fingers drawn in opposite directions compare equal."""
    if element.kind != "X" or len(element.nodes) != 4 or element.nodes[0] <= element.nodes[2]:
        return element
    drain, gate, source, body = element.nodes
    words = []
    for word in element.parameters:
        key, _, value = word.partition("=")
        words.append(f"{SWAPPED.get(key.lower(), key)}={value}")
    order = {"ad": 0, "pd": 1, "as": 2, "ps": 3}
    words.sort(key=lambda word: order.get(word.split("=")[0].lower(), 4))
    return Element("X", (source, gate, drain, body), element.model, tuple(words), "")


def merge_parallel(devices):
    """Identical parallel devices as one with the multiplier m, which ngspice applies to every
    current and charge of the instance; returns the devices and the number merged away."""
    groups = {}
    for element in devices:
        element = oriented(element)
        if any(word.lower().startswith("m=") for word in element.parameters):
            raise ExtractionError(f"device already carries a multiplier: {element}")
        key = (element.model, element.nodes, element.parameters)
        groups.setdefault(key, [element, 0])[1] += 1
    merged = []
    for element, count in groups.values():
        if count > 1:
            element = Element(element.kind, element.nodes, element.model,
                              element.parameters + (f"m={count}",), element.value)
        merged.append(element)
    return merged, len(devices) - len(merged)


def element_lines(devices, links, ties, capacitors):
    lines = [f"VLINK{number} {second} {first} 0" for number, (first, second)
             in enumerate(sorted(links))]
    counts = {"X": 0, "R": 0}
    for element in devices:
        name = f"{element.kind}{counts[element.kind]}"
        counts[element.kind] += 1
        words = [name, *element.nodes] + ([element.model] if element.model else []) \
            + list(element.parameters) + ([element.value] if element.value else [])
        lines.append(" ".join(words))
    for number, node in enumerate(ties):
        lines.append(f"RTIE{number} {node} {TIE_NODE} {TIE_OHM:g}")
    for number, element in enumerate(capacitors):
        first, second = sorted(element.nodes)
        lines.append(f"C{number} {first} {second} {element.value}")
    return lines


def netlist_text(source, view, lines):
    # The first line names the module as it was called when the stored runs were keyed. The
    # netlist's bytes enter every run's cache key, so the name stays.
    ports = " ".join(PORTS)
    return (f"* generated by samplecap.extracted from a Magic extraction of {source}, view {view},"
            f" not to be edited\n.subckt {CELL} {ports}\n" + "\n".join(lines) + "\n.ends\n")


def prepare(view, kit, pdk_root, out_dir, extract_dir, comparer, differences_table):
    """The prepared netlist of the extracted or devices view; comparer matches the extraction
    with the kit's schematic, whose accepted differences are in differences_table."""
    if pdk_root is None:
        pdk_root = kit_files.pdk_root()
    kit_file(kit, pdk_root)
    with extraction_lock(extract_dir):
        raw_path, lvs_path, gds = extract(pdk_root, extract_dir)
        sheet = sheet_resistances(pdk_root)
        comparison = comparer(lvs_path, kit_file(kit, pdk_root), os.path.join(extract_dir, "compare"),
                              sheet, pdk_root=pdk_root)
        with open(raw_path, "rb") as handle:
            raw_data = handle.read()
    ports, elements = parse_flat(raw_data.decode("latin-1"))
    missing = [port for port in PORTS if port not in ports]
    extra = [port for port in ports if port not in PORTS]
    if missing or extra:
        raise ExtractionError(f"extracted ports differ from the kit's: missing {missing}, "
                              f"extra {extra}")

    if comparison.unexplained or comparison.stale:
        raise ExtractionError("the extraction differs from the schematic where "
                              f"{differences_table} gives no reason, or the table holds "
                              "entries that match nothing:\n  " + "\n  ".join(comparison.lines))

    devices, capacitors, log = prepare_elements(ports, elements, sheet)
    if len(log["clamps"]) != 2:
        raise ExtractionError(f"expected 2 {CLAMP_MODEL} below {CLAMP_SMALLEST_WIDTH} um in the "
                              f"extraction, found {len(log['clamps'])}")
    if view == "devices":
        capacitors = []
    netlist_data = netlist_text(gds, view, element_lines(devices, log["links"], log["ties"], capacitors)) \
        .encode("latin-1")

    summary = [
        f"flat C-only Magic extraction of {CELL} from {gds}",
        f"{len(log['shorted'])} metal and local-interconnect pieces below {SHORT_LIMIT_OHM:g} Ohm "
        f"shorted, {len(log['kept'])} kept, {len(log['links'])} port pairs joined by a 0 V source",
        f"{len(log['ties'])} nets without a DC path tied to {TIE_NODE} through {TIE_OHM:g} Ohm",
        f"{log['merged']} identical parallel devices merged into others as the multiplier m",
        f"{len(log['clamps'])} {CLAMP_MODEL} below {CLAMP_SMALLEST_WIDTH:g} um simulated as "
        f"{CLAMP_REPLACEMENT}",
        f"{len(capacitors)} wiring capacitors" + (" (all removed in the devices view)"
                                                   if view == "devices" else
                                                   f", {log['zero']} of 0 F and {log['within']} "
                                                   f"within one shorted net dropped"),
    ]
    text = [f"changes made by samplecap.extracted to {NETLIST_NAME}, view {view}",
            f"kit GDS: {gds}", f"raw extraction sha256: {sha256(raw_data)}",
            f"prepared file sha256: {sha256(netlist_data)}", ""] + summary + [""]
    text += comparison.lines + [""]
    text += [f"shorted: {element.model} {' '.join(element.nodes)} "
             f"{' '.join(element.parameters)} ({ohms:.3g} Ohm)" for element, ohms in log["shorted"]]
    text += [f"kept: {element.model} {' '.join(element.nodes)} ({ohms:.3g} Ohm)"
             for element, ohms in log["kept"]]
    text += [f"port link: {first} {second} (0 V source)" for first, second in sorted(log["links"])]
    text += [f"tied: {node}" for node in log["ties"]]
    text += [f"clamp: {' '.join(element.nodes)} {' '.join(element.parameters)}: the kit's "
             f"{CLAMP_MODEL} is binned from {CLAMP_SMALLEST_WIDTH:g} um and ngspice finds no model "
             f"for it; it is a grounded-gate clamp, off in operation, so it is simulated as "
             f"{CLAMP_REPLACEMENT} of the same size" for element in log["clamps"]]
    log_data = ("\n".join(text) + "\n").encode("latin-1")
    write_pair(out_dir, netlist_data, log_data)
    return Prepared(os.path.join(out_dir, NETLIST_NAME), os.path.join(out_dir, LOG_NAME), [],
                    view, summary)
