import os
import statistics

from . import pins as pin_table
from .liberty import LibertyError, pdk_root, read_library

# our corner to the kit's Liberty corner of the pad cell
KIT_CORNERS = {"tt_025C_1v80": "tt_tt_025C_1v80_3v30"}


def kit_liberty_path(corner):
    if corner not in KIT_CORNERS:
        raise ValueError(f"no kit Liberty is known for corner {corner}; known: {', '.join(KIT_CORNERS)}")
    return os.path.join(pdk_root(), "sky130A", "libs.ref", "sky130_fd_io", "lib",
                        f"{pin_table.CELL}_{KIT_CORNERS[corner]}.lib")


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
