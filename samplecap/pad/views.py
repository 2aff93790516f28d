import os

from samplecap.pad import compare, extracted
from samplecap.pad.netlist import LIBERTY_VIEW, VIEWS, NetlistError, prepare_schematic


def prepare(view=LIBERTY_VIEW, kit="sky130A", pdk_root=None, out_dir="build/netlist"):
    """The prepared netlist of one view in out_dir/<view>/, with its change log."""
    if view not in VIEWS:
        raise NetlistError(f"unknown view {view!r} (views: {', '.join(VIEWS)})")
    folder = os.path.join(out_dir, view)
    if view == "schematic":
        return prepare_schematic(kit, pdk_root, folder)
    return extracted.prepare(view, kit, pdk_root, folder,
                             os.path.join(os.path.dirname(os.path.abspath(out_dir)), "extract"),
                             compare.compare, compare.DIFFERENCES_TABLE)
