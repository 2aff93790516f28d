import hashlib
import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

from samplecap import corners
from samplecap.cells import deck, library, measure
from samplecap.paths import ROOT

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
NOR = "sky130_fd_sc_hd__nor2_1"


def netlist(tmp_path, cell, ports):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f"* test\n.subckt {cell} {ports}\n.ends {cell}\n")
    return str(path)


# RENDERING

def test_arc_deck_holds_every_value(tmp_path):
    path = netlist(tmp_path, INV, "A VGND VNB VPB VPWR Y")
    point = deck.arc_point(INV, "A", "tt_025C_1v80", 0.1, 0.005)
    text = deck.render(point, path, "/models.lib")
    lines = text.splitlines()
    assert lines[0] == f"samplecap arc of {INV}, A to Y, tt_025C_1v80, tr 0.1 ns, load 0.005 pF"
    assert lines[1] == "* netlist sha256 " + hashlib.sha256(open(path, "rb").read()).hexdigest()
    for line in (".lib /models.lib tt", f".include {path}", ".temp 25", "V_VPWR vpwr 0 dc 1.8",
                 "V_VGND vgnd 0 dc 0", "V_A drive_a a 0", "C_LOAD y 0 5e-15",
                 f"X1 a vgnd vgnd vpwr vpwr y {INV}", deck.tran_command(point).replace("tran", ".tran")):
        assert line in lines, line
    assert "$" not in text


def test_ramp_meets_the_transition():
    point = deck.arc_point(INV, "A", "ss_100C_1v40", 0.3, 0.01)
    low, high, delay, rise, fall, width, period = deck.pulse_values(point)
    line = deck.timeline(point)
    assert (low, high) == (0.0, 1.4)
    # 20 to 80 percent of a straight ramp is 0.6 of it
    assert 0.6 * rise * 1e9 == pytest.approx(0.3) and fall == rise
    assert delay == line.rise and delay + rise + width == pytest.approx(line.fall)
    assert period > line.stop


def test_alter_commands_take_the_deck_to_the_point(tmp_path):
    path = netlist(tmp_path, INV, "A VGND VNB VPB VPWR Y")
    point = deck.arc_point(INV, "A", "tt_025C_1v80", 1.5, 0.04)
    text = deck.render(point, path, "/models.lib")
    pulse = " ".join(deck.format_number(value) for value in deck.pulse_values(point))
    assert f"pulse({pulse})" in text and "C_LOAD y 0 4e-14" in text
    assert deck.alter_commands(point) == ["alter c_load = 4e-14", f"alter @v_drive_a[pulse] = [ {pulse} ]"]


@pytest.mark.parametrize("cell, level", [(NAND, "1.8"), (NOR, "0")])
def test_side_input_held_where_the_arc_switches(tmp_path, cell, level):
    path = netlist(tmp_path, cell, "A B VGND VNB VPB VPWR Y")
    text = deck.render(deck.arc_point(cell, "A", "tt_025C_1v80", 0.1, 0.005), path, "/models.lib")
    assert f"V_DRIVE_B drive_b 0 dc {level}\n" in text
    assert "V_B drive_b b 0\n" in text


def test_leakage_deck_holds_the_state(tmp_path):
    path = netlist(tmp_path, NAND, "A B VGND VNB VPB VPWR Y")
    point = deck.leakage_point(NAND, (("A", 0), ("B", 1)), "ff_n40C_1v95")
    text = deck.render(point, path, "/models.lib")
    assert text.startswith(f"samplecap leakage of {NAND}, A=0 B=1, ff_n40C_1v95\n")
    for line in ("V_DRIVE_A drive_a 0 dc 0", "V_DRIVE_B drive_b 0 dc 1.95", ".temp -40",
                 ".lib /models.lib ff", f"X1 a b vgnd vgnd vpwr vpwr y {NAND}", ".op"):
        assert line in text.splitlines(), line


def test_missing_key_raises(tmp_path):
    path = netlist(tmp_path, INV, "A VGND VNB VPB VPWR Y")
    template = tmp_path / "broken.sp"
    template.write_text("title\n.lib $models $process\nC1 a 0 $unknown_value\n.end\n")
    with pytest.raises(KeyError, match="unknown_value"):
        deck.render(deck.arc_point(INV, "A", "tt_025C_1v80", 0.1, 0.005), path, "/models.lib",
                    template=str(template))


@pytest.mark.parametrize("ports", ["A VGND VNB VPB VPWR", "A VGND VNB VPB VPWR X", None])
def test_netlist_of_another_cell_raises(tmp_path, ports):
    path = netlist(tmp_path, INV, ports) if ports else netlist(tmp_path, NAND, "A B VGND VNB VPB VPWR Y")
    with pytest.raises(deck.DeckError):
        deck.render(deck.arc_point(INV, "A", "tt_025C_1v80", 0.1, 0.005), path, "/models.lib")


def test_leakage_state_must_name_every_input(tmp_path):
    path = netlist(tmp_path, NAND, "A B VGND VNB VPB VPWR Y")
    with pytest.raises(deck.DeckError):
        deck.render(deck.leakage_point(NAND, (("A", 1),), "tt_025C_1v80"), path, "/models.lib")


def test_lock_corners_agree_with_the_project():
    for name, (process, vdd, temp) in deck.lock_corners().items():
        assert (process, vdd, temp) == (corners.corner(name).process, corners.corner(name).vccd,
                                        corners.corner(name).temp)


# CELL TABLE

def test_cell_table():
    assert [cell.name[len(library.PREFIX):] for cell in library.CELLS] == \
        ["inv_1", "inv_4", "buf_1", "buf_4", "nand2_1", "nor2_1"]
    assert [(arc.pin, arc.side, arc.when) for arc in library.cell(NOR).arcs] == \
        [("A", (("B", 0),), "!B"), ("B", (("A", 0),), "!A")]
    assert library.arc(NAND, "B").when == "A" and library.arc(INV, "A").when is None
    assert library.output_level(NAND, (("A", 1), ("B", 1))) == 0


def test_area_from_lef_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(f"MACRO {INV}\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND {INV}\n")
    assert library.lef_areas([INV], str(lef))[INV] == pytest.approx(1.38 * 2.72)
    with pytest.raises(library.LibraryError, match=NAND):
        library.lef_areas([NAND], str(lef))


# ONE REAL RUN

# Each load of the kit's models into one libngspice takes longer than the last, and other tests
# load them in this process, so each load has a process of its own. The first loads the deck of
# one point, runs it, alters it to a second point and runs that; the second loads the second
# point's deck afresh.
ARC_PROBE = """
import json, sys
from samplecap import kit
from samplecap.cells import deck, measure
from samplecap.engine.ngspice import Ngspice
points = [deck.arc_point("sky130_fd_sc_hd__inv_1", "A", "tt_025C_1v80", tr, load)
          for tr, load in json.loads(sys.argv[2])]
spice = Ngspice()
spice.load(deck.render(points[0], sys.argv[1], kit.models_path()))
figures = [measure.run_arc(spice, points[0])]
for point in points[1:]:
    spice.run_commands(deck.alter_commands(point))
    figures.append(measure.run_arc(spice, point))
print(json.dumps(figures))
"""


def test_inverter_runs_are_physical_and_an_altered_deck_runs_as_a_fresh_one(tmp_path):
    """signoff's own extraction of inv_1, then arc runs at tt_025C_1v80."""
    (tmp_path / "signoff").mkdir()
    for name in ("hd.toml", "hd.limits.toml"):
        shutil.copy(f"{ROOT}/signoff/{name}", tmp_path / "signoff" / name)
    subprocess.run(["signoff", "extract", "signoff/hd.toml", INV], cwd=tmp_path, check=True,
                   capture_output=True)
    path = str(tmp_path / "build" / "extracted" / f"{INV}.spice")

    def runs(points):
        run = subprocess.run([sys.executable, "-c", ARC_PROBE, path, json.dumps(points)],
                             cwd=tmp_path, check=True, capture_output=True, text=True)
        return json.loads(run.stdout.splitlines()[-1])

    altered_first, altered = runs([[0.1, 0.005], [1.5, 0.04]])
    (fresh,) = runs([[1.5, 0.04]])
    for figures in (altered_first, altered):
        assert set(figures) == set(measure.ARC_FIGURES)
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert 0.0 < figures[name] < 1.5, name
        assert 0.0005 < figures["c_in_rise"] < 0.01 and 0.0005 < figures["c_in_fall"] < 0.01
        assert figures["rise_energy"] > 0.0
    # the slower input and the larger load make every edge slower
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert altered[name] > 2 * altered_first[name], name
    for name in measure.ARC_FIGURES:
        assert altered[name] == pytest.approx(fresh[name], rel=1e-4, abs=1e-9), name
