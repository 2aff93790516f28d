import os
import stat

import pytest

from samplecap.pad import compare
from samplecap.pad import extracted
from samplecap import kit
from samplecap.pad import netlist
from samplecap.pad.extracted import Element

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SCHEMATIC = os.path.join(CASES, "compare_schematic.spice")
LAYOUT = os.path.join(CASES, "compare_layout.spice")
LAYOUT_CLEAN = os.path.join(CASES, "compare_layout_clean.spice")
M1 = "sky130_fd_pr__res_generic_m1"
PO = "sky130_fd_pr__res_generic_po"

# the differences of compare_layout.spice against compare_schematic.spice
CASE_TABLE = f"""
[[difference]]
kind = "devices"
class = "{PO}"
layout = 2
schematic = 1
layout_read = 2
schematic_read = 1
reason = "The layout holds a poly scrap with both ends on Y."

[[difference]]
kind = "result"
text = "Netlists do not match."
reason = "Follows from the poly scrap."

[[difference]]
kind = "stubs"
model = "{M1}"
net = "VDD"
layout = 1
schematic = 0
reason = "A metal1 piece joins VDD to a stub in the layout only."
"""


def sheet():
    return extracted.sheet_resistances(kit.pdk_root())


def write(path, text):
    path.write_text(text)
    return str(path)


def run_case(tmp_path, layout, table_text, name="out"):
    table = write(tmp_path / f"{name}.toml", table_text)
    return compare.compare(layout, SCHEMATIC, str(tmp_path / name), sheet(), table_path=table)


@pytest.fixture(scope="module")
def case_report(tmp_path_factory):
    """netgen's report on the small case with differences."""
    folder = tmp_path_factory.mktemp("report")
    result = run_case(folder, LAYOUT, CASE_TABLE)
    with open(result.report_path) as handle:
        return handle.read()


# SCHEMATIC FLATTENING

def test_flatten_two_levels_with_parameters():
    circuit = compare.flatten_schematic(SCHEMATIC, netlist.CELL)

    assert circuit.ports == ("A", "Y", "VSS", "VDD", "P", "Q")
    found = {device.name: device.element for device in circuit.devices}
    assert found == {
        "Xbuf/XI1/X8": Element("X", ("Xbuf/mid", "A", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8",
                               ("m=1", "w=1.00", "l=0.15", "topography=normal"), ""),
        "Xbuf/XI1/X7": Element("X", ("Xbuf/mid", "A", "VDD", "VDD"), "sky130_fd_pr__pfet_01v8",
                               ("m=2", "w=0.42", "l=0.15", "topography=normal"), ""),
        "Xbuf/XI2/X8": Element("X", ("Y", "Xbuf/mid", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8",
                               ("m=2", "w=0.65", "l=0.15", "topography=normal"), ""),
        "Xbuf/XI2/X7": Element("X", ("Y", "Xbuf/mid", "VDD", "VDD"), "sky130_fd_pr__pfet_01v8",
                               ("m=1", "w=0.84", "l=0.15", "topography=normal"), ""),
        "Xbuf/RS": Element("R", ("Xbuf/mid", "Xbuf/tap"), M1, ("W=0.26", "L=0.01"), ""),
        "XR1": Element("X", ("Y", "Q"), PO, ("W=2", "L=3.15", "m=1"), ""),
        "RS0": Element("R", ("P", "Q"), "sky130_fd_pr__res_generic_m3",
                       ("W=1.07", "L=0.035"), ""),
    }


def test_flatten_fails_on_a_parameter_not_given():
    with pytest.raises(compare.CompareError, match=r"Xbuf/XI2/X7.*parameter pw"):
        compare.flatten_schematic(os.path.join(CASES, "compare_missing_parameter.spice"),
                                  netlist.CELL)


def test_flatten_fails_on_wrong_port_count(tmp_path):
    text = open(SCHEMATIC).read().replace("Xbuf A Y VSS VDD buffer", "Xbuf A Y VSS buffer")
    with pytest.raises(compare.CompareError, match="3 nodes for the 4 ports of buffer"):
        compare.flatten_schematic(write(tmp_path / "kit.spice", text), netlist.CELL)


def test_flatten_fails_on_a_statement_it_does_not_read(tmp_path):
    text = ".include models.spice\n" + open(SCHEMATIC).read()
    with pytest.raises(compare.CompareError, match=r"\.include not understood"):
        compare.flatten_schematic(write(tmp_path / "kit.spice", text), netlist.CELL)


def test_flatten_fails_on_a_missing_cell_or_file(tmp_path):
    with pytest.raises(compare.CompareError, match="no subcircuit nokit_top"):
        compare.flatten_schematic(SCHEMATIC, "nokit_top")
    with pytest.raises(compare.CompareError, match="cannot be read"):
        compare.flatten_schematic(str(tmp_path / "absent.spice"), netlist.CELL)


# SHORTING AND STUBS

def piece(name, first, second, length, width=1.0):
    return compare.Device(name, Element("R", (first, second), M1, (f"w={width}", f"l={length}"),
                                        ""))


def test_short_limit():
    """0.125 Ohm per square: 7.99 squares are shorted, 8.01 squares are kept."""
    devices = [piece("R0", "a", "b", 7.99), piece("R1", "b", "c", 8.01)]
    result, shorted, nodes = compare.short_pieces(("a", "c"), devices, {M1: 0.125})

    assert shorted == 1
    assert nodes.find("b") == "a"
    assert [device.name for device in result] == ["R1"]
    assert result[0].element.nodes == ("a", "c")


def test_piece_between_two_ports_is_kept():
    devices = [piece("R0", "P", "Q", 0.01), piece("R1", "Q", "n1", 0.01)]
    result, shorted, nodes = compare.short_pieces(("P", "Q"), devices, {M1: 0.125})

    assert shorted == 1
    assert [(device.name, device.element.nodes) for device in result] == [("R0", ("P", "Q"))]
    assert nodes.find("n1") == "Q"


@pytest.mark.parametrize("first, second", [("VDD", "stub"), ("stub", "VDD")])
def test_stub_found_at_either_end(first, second):
    devices = [piece("R0", first, second, 0.01),
               compare.Device("X0", Element("X", ("VDD", "g", "VSS", "VSS"), "nfet", (), ""))]
    found = compare.stubs({"VDD", "VSS"}, devices)

    assert [(device.name, net, stub) for device, net, stub in found] == [("R0", "VDD", "stub")]


def test_net_used_twice_is_no_stub():
    devices = [piece("R0", "VDD", "n1", 0.01), piece("R1", "n1", "VSS", 0.01)]
    assert compare.stubs({"VDD", "VSS"}, devices) == []


# COMPARISON WITH NETGEN

def test_clean_case_matches(tmp_path):
    result = run_case(tmp_path, LAYOUT_CLEAN, "difference = []\n")

    assert result.differences == [] and result.unexplained == [] and result.stale == []
    assert "netgen result: Circuits match uniquely." in result.lines
    assert result.pieces == {"layout": {M1: 2, "sky130_fd_pr__res_generic_m3": 1},
                             "schematic": {M1: 1, "sky130_fd_pr__res_generic_m3": 1}}
    for name in (compare.LAYOUT_NAME, compare.SCHEMATIC_NAME, compare.REPORT_NAME):
        assert os.path.isfile(tmp_path / "out" / name)


def test_case_differences_explained(tmp_path):
    result = run_case(tmp_path, LAYOUT, CASE_TABLE)

    assert [item.kind for item in result.differences] == ["devices", "result", "stubs"]
    assert result.differences[2].detail == "layout m1_30_30#"
    assert result.unexplained == [] and result.stale == []
    assert result.report_path == str(tmp_path / "out" / compare.REPORT_NAME)
    reasons = [line for line in result.lines if line.startswith("difference: ")]
    assert len(reasons) == 3
    assert any("layout 1, schematic 0" in line and "joins VDD to a stub" in line
               for line in reasons)


def test_difference_not_in_table_is_reported(tmp_path):
    table = CASE_TABLE.split("[[difference]]")
    result = run_case(tmp_path, LAYOUT, "[[difference]]".join(table[:3]))

    assert [item.kind for item in result.unexplained] == ["stubs"]
    assert result.stale == []
    assert any(line.endswith("No entry in " + str(tmp_path / "out.toml") + ".")
               for line in result.lines)


def test_stale_entry_is_reported(tmp_path):
    extra = '\n[[difference]]\nkind = "nets"\nlayout = 7\nschematic = 6\nreason = "Gone."\n'
    result = run_case(tmp_path, LAYOUT, CASE_TABLE + extra)

    assert result.unexplained == []
    assert [entry.difference.kind for entry in result.stale] == ["nets"]
    assert any(line.startswith("stale entry") for line in result.lines)


def test_entry_not_explained_explains_nothing(tmp_path):
    table = CASE_TABLE.replace('reason = "Follows from the poly scrap."',
                               'reason = "not explained: under study"')
    result = run_case(tmp_path, LAYOUT, table)

    assert [item.kind for item in result.unexplained] == ["result"]
    assert result.stale == []


def test_pin_difference(tmp_path):
    text = open(LAYOUT_CLEAN).read().replace(" Q", " Q2")
    result = run_case(tmp_path, write(tmp_path / "layout.spice", text), "difference = []\n")

    pins = [dict(item.fields) for item in result.differences if item.kind == "pin"]
    assert pins == [{"layout": "Q2", "schematic": "Q"}]


def test_folder_in_the_pdk_is_refused(tmp_path):
    root = tmp_path / "pdk"
    setup = root / "sky130A" / compare.NETGEN_SETUP
    setup.parent.mkdir(parents=True)
    setup.write_text("")
    folder = root / "sky130A" / "compare"
    with pytest.raises(compare.CompareError, match="lies in the PDK"):
        compare.compare(LAYOUT, SCHEMATIC, str(folder), sheet(), pdk_root=str(root))
    assert not folder.exists()


# TABLE

@pytest.mark.parametrize("text, message", [
    ("[[difference]\n", "is not TOML"),
    ("[[difference]]\nkind = \"result\"\ntext = \"x\"\n", "has no reason"),
    ("[[difference]]\nkind = \"size\"\ntext = \"x\"\nreason = \"r\"\n", "kind 'size'"),
    ("[[difference]]\nkind = \"nets\"\nlayout = \"7\"\nschematic = 6\nreason = \"r\"\n",
     "layout must be int"),
    ("[[difference]]\nkind = \"nets\"\nlayout = 7\nreason = \"r\"\n", "has the fields"),
    ("[[difference]]\nkind = \"result\"\ntext = \"x\"\nreason = \"r\"\n" * 2, "repeats"),
    ("title = \"x\"\n", "nothing else"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.unexplained([], write(tmp_path / "table.toml", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot be read"):
        compare.unexplained([], str(tmp_path / "absent.toml"))


def test_unexplained_and_stale_from_table(tmp_path):
    table = write(tmp_path / "table.toml", CASE_TABLE)
    nets = compare.difference("nets", layout=7, schematic=6)
    result = compare.difference("result", text="Netlists do not match.")

    missing, stale = compare.unexplained([nets, result], table)
    assert missing == [nets]
    assert sorted(entry.difference.kind for entry in stale) == ["devices", "stubs"]


# REPORT PARSING

def test_case_report_parses(case_report):
    summary = compare.parse_report(case_report)

    assert summary.classes[0][PO] == (2, 2) and summary.classes[1][PO] == (1, 1)
    assert summary.classes[0]["sky130_fd_pr__nfet_01v8"] == (3, 2)
    assert summary.devices == (7, 6) and summary.nets == (7, 7)
    assert summary.pins == () and summary.result == "Netlists do not match."


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__nfet_01v8 (3->2)", "sky130_fd_pr__nfet_01v8 (3->two)", "not understood"),
    ("sky130_fd_pr__res_generic_po (2)", "sky130_fd_pr__res_generic_po (2", "not understood"),
    ("Number of nets: 7", "Number of nets: seven", "not understood"),
    ("sky130_fd_pr__pfet_01v8 (3->2)", "sky130_fd_pr__pfet_01v8 (3->1)", "add up"),
    ("Final result:", "Result:", "final result"),
    ("Subcircuit summary:", "Summary:", "0 summary tables"),
])
def test_report_with_unparsed_figure_fails(case_report, old, new, message):
    assert old in case_report
    with pytest.raises(compare.CompareError, match=message):
        compare.parse_report(case_report.replace(old, new, 1))


def test_report_without_net_count_fails(case_report):
    lines = [line for line in case_report.split("\n") if not line.startswith("Number of nets")]
    with pytest.raises(compare.CompareError, match="no number of nets"):
        compare.parse_report("\n".join(lines))


# NETGEN FAILURES

def script(tmp_path, body):
    path = tmp_path / "fake_netgen"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return (str(path),)


def test_missing_netgen_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="not found on PATH"):
        compare.run_netgen(str(tmp_path), "setup.tcl", command=(str(tmp_path / "absent"),))


def test_netgen_time_out_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="did not end within 0.5 s"):
        compare.run_netgen(str(tmp_path), "setup.tcl", command=script(tmp_path, "sleep 30"),
                           limit=0.5)


def test_netgen_crash_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="exit code 3"):
        compare.run_netgen(str(tmp_path), "setup.tcl", command=script(tmp_path, "exit 3"))


def test_netgen_without_report_fails(tmp_path):
    (tmp_path / compare.REPORT_NAME).write_text("an earlier report")
    with pytest.raises(compare.CompareError, match="wrote no report"):
        compare.run_netgen(str(tmp_path), "setup.tcl", command=script(tmp_path, "exit 0"))


# REAL PAD

def test_real_comparison_is_explained(tmp_path):
    """Our extraction of the pad against the kit's schematic; every difference has an entry."""
    root = kit.pdk_root()
    _, lvs_path, _ = extracted.extract(root, os.path.join(compare.ROOT, "build", "extract"))
    result = compare.compare(lvs_path, netlist.kit_file("sky130A", root), str(tmp_path), sheet())

    assert result.unexplained == [] and result.stale == []
    assert result.pieces == {
        "layout": {"sky130_fd_pr__res_generic_l1": 8, M1: 135, "sky130_fd_pr__res_generic_m2": 78,
                   "sky130_fd_pr__res_generic_m3": 2, "sky130_fd_pr__res_generic_m4": 1},
        "schematic": {M1: 131, "sky130_fd_pr__res_generic_m2": 78,
                      "sky130_fd_pr__res_generic_m3": 2, "sky130_fd_pr__res_generic_m4": 1},
    }
    assert len(result.differences) == 5
