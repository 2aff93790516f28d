import hashlib
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field

from samplecap import kit as kit_files
from samplecap.errors import ProjectError
from samplecap.pad.pins import CELL, PORTS

KITS = ("sky130A",)
KIT_FILE = os.path.join("libs.ref", "sky130_fd_io", "spice", "sky130_fd_io.spice")
KIT_GDS = os.path.join("libs.ref", "sky130_fd_io", "gds", "sky130_fd_io.gds")
NETLIST_NAME = CELL + ".spice"
LOG_NAME = "changes.log"

VIEWS = ("extracted", "devices", "schematic")
LIBERTY_VIEW = "extracted"

CLAMP_SUBCIRCUIT = "sky130_fd_io__signal_5_sym_hv_local_5term"
CLAMP_MODEL = "sky130_fd_pr__esd_nfet_g5v0d10v5"
CLAMP_REPLACEMENT = "sky130_fd_pr__nfet_g5v0d10v5"
CLAMP_REASON = (
    f"The kit's {CLAMP_MODEL} model is binned for widths of 17.5 um and more, and ngspice "
    f"finds no valid model for this 5.4 um device. The device is a grounded-gate clamp that "
    f"is off in operation, so it is simulated as {CLAMP_REPLACEMENT} of the same size."
)

CLAMP_PATTERN = re.compile(r"(?<!\S)" + re.escape(CLAMP_MODEL) + r"(?!\S)", re.IGNORECASE)


class NetlistError(ProjectError, RuntimeError):
    pass


@dataclass(frozen=True)
class Change:
    subcircuit: str
    line_number: int     # in the kit file, counted from 1
    original: str
    new: str
    reason: str


@dataclass(frozen=True)
class Prepared:
    netlist_path: str
    log_path: str
    changes: list
    view: str = "schematic"
    summary: list = field(default_factory=list)


def kit_file(kit, pdk_root=None):
    if kit not in KITS:
        raise NetlistError(f"unknown kit {kit!r} (accepted: {', '.join(KITS)})")
    if pdk_root is None:
        pdk_root = kit_files.pdk_root()
    path = os.path.abspath(os.path.join(pdk_root, kit, KIT_FILE))
    if not os.path.isfile(path):
        raise NetlistError(f"kit file {path} not found")
    return path


# PARSING

def statements(lines):
    """Index lists of the physical lines of each statement, continuations joined.

    Comment and blank lines between a statement and its '+' lines are skipped, as ngspice does.
    """
    current = None
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and current is not None:
            current.append(index)
            continue
        if current is not None:
            yield current
        current = [index]
    if current is not None:
        yield current


def first_word(line):
    words = line.split()
    return words[0].lower() if words else ""


def subcircuit_names(lines):
    names = []
    for indices in statements(lines):
        words = " ".join(lines[i].strip().lstrip("+") for i in indices).split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.append(words[1])
    return names


def replace_clamp(lines):
    """Lines with the clamp model replaced inside CLAMP_SUBCIRCUIT, and the changes made."""
    result = list(lines)
    changes = []
    stack = []
    for indices in statements(lines):
        head = lines[indices[0]].strip()
        keyword = first_word(head)
        if keyword == ".subckt":
            words = " ".join(lines[i].strip().lstrip("+") for i in indices).split()
            stack.append(words[1] if len(words) > 1 else "")
            continue
        if keyword == ".ends":
            if stack:
                stack.pop()
            continue
        if head.startswith(".") or not stack or stack[-1].lower() != CLAMP_SUBCIRCUIT.lower():
            continue
        for index in indices:
            new, count = CLAMP_PATTERN.subn(CLAMP_REPLACEMENT, lines[index])
            for _ in range(count):
                changes.append(Change(stack[-1], index + 1, lines[index].rstrip("\r"),
                                      new.rstrip("\r"), CLAMP_REASON))
            result[index] = new
    return result, changes


# OUTPUT

def sha256(data):
    return hashlib.sha256(data).hexdigest()


def log_text(kit_path, kit_data, netlist_data, changes):
    lines = [
        f"changes made by samplecap.netlist to {NETLIST_NAME}",
        f"kit file: {kit_path}",
        f"kit file sha256: {sha256(kit_data)}",
        f"prepared file sha256: {sha256(netlist_data)}",
    ]
    for number, change in enumerate(changes, 1):
        lines += [
            "",
            f"change {number}",
            f"subcircuit: {change.subcircuit}",
            f"kit line: {change.line_number}",
            f"original: {change.original}",
            f"new: {change.new}",
            f"reason: {change.reason}",
        ]
    return "\n".join(lines) + "\n"


def stage(folder, name, data):
    """Temporary file beside the target, or None when the target already holds these bytes."""
    target = os.path.join(folder, name)
    try:
        with open(target, "rb") as handle:
            if handle.read() == data:
                return None
    except FileNotFoundError:
        pass
    descriptor, temporary = tempfile.mkstemp(dir=folder, prefix=f".{name}.", suffix=".tmp")
    try:
        with os.fdopen(descriptor, "wb") as handle:
            handle.write(data)
        os.chmod(temporary, 0o644)
    except BaseException:
        os.unlink(temporary)
        raise
    return temporary


def prepare_schematic(kit, pdk_root, out_dir):
    kit_path = kit_file(kit, pdk_root)
    with open(kit_path, "rb") as handle:
        kit_data = handle.read()

    # latin-1 maps every byte to one character, so untouched lines keep their bytes
    lines = kit_data.decode("latin-1").split("\n")

    if CELL.lower() not in (name.lower() for name in subcircuit_names(lines)):
        raise NetlistError(f"{kit_path} has no subcircuit {CELL}")

    lines, changes = replace_clamp(lines)
    if len(changes) != 1:
        raise NetlistError(
            f"expected exactly one {CLAMP_MODEL} device in subcircuit {CLAMP_SUBCIRCUIT} "
            f"of {kit_path}, found {len(changes)}")

    # the module's name before the stages had folders, kept because these bytes key the runs
    header = f"* generated by samplecap.netlist from {kit_path}, not to be edited\n"
    netlist_data = (header + "\n".join(lines)).encode("latin-1")
    log_data = log_text(kit_path, kit_data, netlist_data, changes).encode("latin-1")

    write_pair(out_dir, netlist_data, log_data)
    summary = [f"{len(changes)} {CLAMP_MODEL} in {CLAMP_SUBCIRCUIT} simulated as {CLAMP_REPLACEMENT}"]
    return Prepared(os.path.join(out_dir, NETLIST_NAME), os.path.join(out_dir, LOG_NAME), changes,
                    "schematic", summary)


def write_pair(out_dir, netlist_data, log_data):
    """Both files, renamed only once both are staged."""
    os.makedirs(out_dir, exist_ok=True)
    staged = []
    try:
        for name, data in ((NETLIST_NAME, netlist_data), (LOG_NAME, log_data)):
            temporary = stage(out_dir, name, data)
            if temporary is not None:
                staged.append((temporary, os.path.join(out_dir, name)))
        for temporary, target in staged:
            os.replace(temporary, target)
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
