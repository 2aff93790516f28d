import os
import re
import statistics

from samplecap.pad import pins as pin_table
from samplecap.errors import ProjectError
from samplecap.liberty.reader import LibertyError, read_library

KIT = "sky130A"
DEFAULT_PDK_ROOT = "/opt/pdk"

# our corner to the kit's Liberty corner of the pad cell, and that file's VDDIO in V
KIT_CORNERS = {"tt_025C_1v80": "tt_tt_025C_1v80_3v30", "ss_100C_1v40": "ss_ss_100C_1v40_1v65",
               "ff_n40C_1v95": "ff_ff_n40C_1v95_5v50"}
KIT_VDDIO = {"tt_025C_1v80": 3.3, "ss_100C_1v40": 1.65, "ff_n40C_1v95": 5.5}


class KitError(ProjectError):
    pass


# KIT FILES

def pdk_root():
    """PDK_ROOT, or /opt/pdk where it is unset; it must hold sky130A."""
    root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    if not os.path.isdir(os.path.join(root, KIT)):
        raise KitError(f"no {KIT} in {root} (set PDK_ROOT to the folder that holds {KIT}; "
                       f"unset, it is {DEFAULT_PDK_ROOT})")
    return root


def kit_path(*parts, root=None):
    return os.path.join(root or pdk_root(), KIT, *parts)


def models_path():
    path = kit_path("libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise KitError(f"model library not found: {path}")
    return path


def kit_lef_path():
    return kit_path("libs.ref", "sky130_fd_io", "lef", "sky130_fd_io.lef")


def kit_liberty_path(corner):
    if corner not in KIT_CORNERS:
        raise KitError(f"no kit Liberty is known for corner {corner}; known: {', '.join(KIT_CORNERS)}")
    return kit_path("libs.ref", "sky130_fd_io", "lib", f"{pin_table.CELL}_{KIT_CORNERS[corner]}.lib")


def cell_area(lef_path=None, cell=pin_table.CELL):
    lef_path = lef_path or kit_lef_path()
    try:
        with open(lef_path) as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"cannot read the kit LEF {lef_path}: {error}") from error

    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise KitError(f"MACRO {cell} not found in {lef_path}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise KitError(f"MACRO {cell} in {lef_path} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# KIT FINDING

def kit_pin_capacitances(path, cell=pin_table.CELL):
    parsed = read_library(path)
    if cell not in parsed["cells"]:
        raise LibertyError(f"{path} has no cell {cell}")

    capacitances = {}
    for name, pin in parsed["cells"][cell]["pins"].items():
        figures = [pin["attributes"].get(key) for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
        if any(isinstance(value, float) for value in figures):
            capacitances[name] = tuple(value if isinstance(value, float) else None for value in figures)
    return capacitances


def compared_pins(corner_name):
    """The pins compared with the kit's Liberty at a corner: every measured pin where the kit's
    VDDIO is ours, and only the core-class pins where it is not, because the hv pins and PAD
    swing to VDDIO."""
    from samplecap.corners import corner
    if corner_name not in KIT_VDDIO:
        raise KitError(f"no kit Liberty is known for corner {corner_name}; known: "
                       f"{', '.join(KIT_VDDIO)}")
    if KIT_VDDIO[corner_name] == corner(corner_name).vddio:
        return list(pin_table.DRIVEN)
    return [pin.name for pin in pin_table.PINS if pin.pin_class == "core"]


def kit_finding(ours, kit):
    """Relative error of our capacitance against the kit's, per pin; a report, not a pass or fail."""
    errors = {}
    uncompared = []
    for name in sorted(ours):
        theirs = kit.get(name, (None,))[0]
        if theirs is None or theirs == 0 or ours[name] is None:
            uncompared.append(name)
            continue
        errors[name] = (ours[name] - theirs) / theirs

    median = statistics.median(abs(error) for error in errors.values()) if errors else None
    return {"errors": errors, "median_abs_error": median, "uncompared": uncompared}
