import hashlib
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from samplecap import build
from samplecap.models import stored
from samplecap.pad import compare
from samplecap.pad import extracted
from samplecap import kit
from samplecap.pad import netlist
from samplecap.pad import views
from samplecap.pad import pins
from samplecap.pad import table
from samplecap.pad.extracted import ExtractionError

CASES = Path(__file__).parent / "cases"
AC_LIMIT = 0.005           # shorts and merging move OUT's AC capacitance by less than 0.5 percent
AC_FREQUENCY = 1e6         # Hz

# the real pad's preparation today
REAL_COUNTS = {"ties": 150, "shorted": 224, "links": 1, "clamps": 2, "merged": 661}

AC_PROBE = """
import math, sys
from samplecap.pad import deck
from samplecap import kit
from samplecap.pad import pins
from samplecap.engine import runner
frequency = float(sys.argv[2])
point = deck.Point("OUT", pins.state_for("OUT"), "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, 0.1)
worker = runner.Worker("pin_cap", sys.argv[1], kit.models_path())
worker.load(point)
worker.spice.run_commands([f"alter V_WAVE dc = {deck.STEP_DV / 2:.9g}", "alter V_WAVE acmag = 1",
                           "save v_out#branch", f"ac lin 1 {frequency:g} {frequency:g}"])
current = worker.spice.complex_vector("v_out#branch")[0]
print(current.imag / (2 * math.pi * frequency) * 1e15)
"""


@pytest.fixture(scope="module")
def sheet():
    return extracted.sheet_resistances(kit.pdk_root())


def case(name):
    return (CASES / f"extracted_{name}.spice").read_text()


def prepared(text, sheet, **options):
    ports, elements = extracted.parse_flat(text)
    devices, capacitors, log = extracted.prepare_elements(ports, elements, sheet, **options)
    return extracted.element_lines(devices, log["links"], log["ties"], capacitors), log


def shuffled(text, seed):
    """The same netlist with its element lines in another order and every capacitor's nodes
    swapped."""
    lines = text.split("\n")
    elements = [number for number, line in enumerate(lines) if line[:1] in ("X", "R", "C")]
    order = [lines[number] for number in elements]
    random.Random(seed).shuffle(order)
    for number, line in zip(elements, order):
        words = line.split()
        if words[0].startswith("C"):
            words[1], words[2] = words[2], words[1]
        lines[number] = " ".join(words)
    return "\n".join(lines)


# PARSING

def test_parse_flat_reads_ports_and_elements():
    ports, elements = extracted.parse_flat(case("pieces"))
    assert sorted(ports) == sorted(pins.PORTS) and len(ports) == len(pins.PORTS)
    assert [element.kind for element in elements] == list("XRRRRX") + ["C"] * 9
    assert elements[0] == extracted.Element(
        "X", ("a_120_40#", "OUT", "a_200_40#", "VSSD"), "sky130_fd_pr__nfet_01v8",
        ("ad=0.14", "pd=1.28", "as=0.14", "ps=1.28", "w=1", "l=0.15"), "")
    assert elements[1] == extracted.Element("R", ("a_200_40#", "m1_300_40#"),
                                            "sky130_fd_pr__res_generic_m1", ("w=0.124", "l=0.99"), "")

    # the FLOATING comment is not part of the value
    assert elements[8] == extracted.Element("C", ("m1_300_40#", "VSSD"), "", (), "0.25f")


@pytest.mark.parametrize("name, message", [
    ("no_subcircuit", "unexpected line"),
    ("truncated", "no complete subcircuit"),
    ("two_subcircuits", "more than one subcircuit"),
    ("unparsable", "short element line"),
    ("continuation", "continuation without a statement"),
])
def test_garbled_extraction_fails(name, message):
    with pytest.raises(ExtractionError, match=message):
        extracted.parse_flat(case(name))


@pytest.mark.parametrize("name, message", [
    ("missing_port", r"missing \['DM\[1\]'\], extra \[\]"),
    ("extra_port", r"missing \[\], extra \['AMUXBUS_C'\]"),
])
def test_ports_that_differ_from_the_kit_fail(tmp_path, monkeypatch, name, message):
    """prepare refuses an extraction whose ports are not the kit's, before any preparation."""
    raw = tmp_path / "raw.spice"
    raw.write_text(case(name))
    monkeypatch.setattr(extracted, "extract",
                        lambda pdk_root, folder: (str(raw), str(tmp_path / "lvs.spice"), "flat.gds"))
    monkeypatch.setattr(compare, "compare", lambda *arguments, **options: None)
    with pytest.raises(ExtractionError, match=message):
        views.prepare("extracted", "sky130A", kit.pdk_root(), str(tmp_path / "netlist"))
    assert not (tmp_path / "netlist").exists()


# SHORTS AND PORT LINKS

def test_pieces_either_side_of_the_short_limit(sheet):
    lines, log = prepared(case("pieces"), sheet)

    # 0.99 and 1.01 Ohm with the kit's metal1 sheet resistance
    shorted = {element.nodes: ohms for element, ohms in log["shorted"]}
    kept = {element.nodes: ohms for element, ohms in log["kept"]}
    below = shorted[("a_200_40#", "m1_300_40#")]
    above = kept[("a_120_40#", "m1_400_40#")]
    assert 0.98 * extracted.SHORT_LIMIT_OHM < below < extracted.SHORT_LIMIT_OHM
    assert extracted.SHORT_LIMIT_OHM < above < 1.02 * extracted.SHORT_LIMIT_OHM
    assert below == pytest.approx(sheet["sky130_fd_pr__res_generic_m1"] * 0.99 / 0.124)
    assert len(log["shorted"]) == 3 and len(log["kept"]) == 1

    assert lines == [
        "VLINK0 PAD_A_NOESD_H PAD 0",
        "X0 a_120_40# OUT a_200_40# VSSD sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15",
        "X1 VCCD m1_400_40# a_120_40# VCCD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1.12 "
        "l=0.15",
        "R0 a_120_40# m1_400_40# sky130_fd_pr__res_generic_m1 w=0.124 l=1.01",
        "C0 OUT a_200_40# 0.04f",
        "C1 OUT a_200_40# 0.07f",
        "C2 OUT m1_400_40# 0.03f",
        "C3 PAD VSSIO 2f",
        "C4 PAD_A_NOESD_H VSSD 1.2f",
        "C5 VSSD a_200_40# 0.25f",
    ]


def test_short_limit_zero_keeps_every_piece(sheet):
    lines, log = prepared(case("pieces"), sheet, short_limit=0.0)
    assert log["shorted"] == [] and len(log["kept"]) == 4 and log["links"] == set()
    assert sum(line.startswith("R") for line in lines) == 4
    assert not any(line.startswith("VLINK") for line in lines)
    assert log["within"] == 0


def test_pieces_between_two_ports_become_one_source(sheet):
    """Two pieces between PAD and PAD_A_NOESD_H give one 0 V source, and both nets keep their
    port names."""
    lines, log = prepared(case("pieces"), sheet)
    assert log["links"] == {("PAD", "PAD_A_NOESD_H")}
    assert [line for line in lines if line.startswith("VLINK")] == ["VLINK0 PAD_A_NOESD_H PAD 0"]
    assert "C3 PAD VSSIO 2f" in lines and "C4 PAD_A_NOESD_H VSSD 1.2f" in lines


def test_zero_and_within_net_capacitors_are_dropped(sheet):
    lines, log = prepared(case("pieces"), sheet)
    assert log["zero"] == 2
    assert log["within"] == 1
    assert sum(line.startswith("C") for line in lines) == 9 - 2 - 1


# TIES

def test_ties_only_nets_without_a_dc_path(sheet):
    lines, log = prepared(case("ties"), sheet)

    # held by capacitors only, by a gate only, a channel of its own, a shorted floating piece
    assert log["ties"] == ["a_400_10#", "a_600_10#", "a_600_20#", "a_600_30#", "m1_100_10#",
                           "m1_700_20#"]
    assert [line for line in lines if line.startswith("RTIE")] == [
        f"RTIE{number} {node} VSSD 1e+12" for number, node in enumerate(log["ties"])]

    # drain, source, body, poly resistor, kept metal piece and a chain of two channels reach a port
    for node in ("a_300_10#", "a_300_20#", "a_300_30#", "a_300_40#", "a_300_50#", "a_800_10#",
                 "a_800_20#"):
        assert node not in log["ties"] and any(node in line.split() for line in lines), node


# CANONICAL ORDER

@pytest.mark.parametrize("name", ("pieces", "ties", "devices"))
def test_order_of_lines_and_capacitor_nodes_does_not_matter(sheet, name):
    text = case(name)
    reference, _ = prepared(text, sheet)
    for seed in range(5):
        other = shuffled(text, seed)
        assert other != text
        assert prepared(other, sheet)[0] == reference, seed


def test_net_between_two_ports_is_named_alike_in_either_order(sheet):
    """An internal net joined to two ports by one piece each is named the same whichever piece
    comes first."""
    text = case("bridge")
    first = text.index("R0 ")
    second = text.index("R1 ")
    end = text.index("\n", second) + 1
    swapped = text[:first] + text[second:end] + text[first:second] + text[end:]
    assert swapped != text
    assert prepared(swapped, sheet)[0] == prepared(text, sheet)[0]


# PARALLEL DEVICES AND CLAMPS

def devices_of(name):
    _, elements = extracted.parse_flat(case(name))
    return [element for element in elements if element.kind == "X"]


def test_identical_and_reversed_fingers_merge():
    devices = devices_of("devices")
    merged, count = extracted.merge_parallel(devices)
    assert count == 2 and len(merged) == len(devices) - 2

    # X0, X1 and X2, drawn the other way round, become one device with m=3
    multiplied = [element for element in merged if any(word.startswith("m=") for word in element.parameters)]
    assert multiplied == [extracted.Element(
        "X", ("VSSD", "OUT", "a_10_10#", "VSSD"), "sky130_fd_pr__nfet_01v8",
        ("ad=0.14", "pd=1.28", "as=0.265", "ps=2.53", "w=1", "l=0.15", "m=3"), "")]


def test_devices_differing_in_one_parameter_stay_apart():
    """X3 is reversed without its areas; X4 to X13 each differ from X0 in one value."""
    devices = devices_of("devices")
    first = devices[0]
    for other in devices[3:14]:
        merged, count = extracted.merge_parallel([first, other])
        assert count == 0 and len(merged) == 2, other


def test_device_with_a_multiplier_fails(sheet):
    with pytest.raises(ExtractionError, match="already carries a multiplier"):
        extracted.merge_parallel(devices_of("multiplier"))
    with pytest.raises(ExtractionError, match="already carries a multiplier"):
        prepared(case("multiplier"), sheet)


def test_clamp_model_replaced_below_its_smallest_bin(sheet):
    lines, log = prepared(case("devices"), sheet)
    assert [parameter for element in log["clamps"] for parameter in element.parameters
            if parameter.startswith("w=")] == ["w=17.4"]
    clamps = [line for line in lines if line.split()[1:4] == ["PAD", "VSSIO", "VSSIO"]]
    assert sorted(line.split()[5] + " " + line.split()[-2] for line in clamps) == [
        f"{netlist.CLAMP_MODEL} w=17.5", f"{netlist.CLAMP_REPLACEMENT} w=17.4"]
    assert extracted.CLAMP_SMALLEST_WIDTH == 17.5


# REAL EXTRACTION

@pytest.fixture(scope="module")
def first_extraction(tmp_path_factory):
    folder = tmp_path_factory.mktemp("first") / "extract"
    extracted.extract(kit.pdk_root(), str(folder))
    return folder


def table_hash():
    """The extracted netlist's hash that the committed measurement table records."""
    header = table.read_header(stored.table_path("tt_025C_1v80"))
    return header[table.netlist_hash_name("extracted")]


def read_raw(folder):
    return extracted.parse_flat((folder / "raw.spice").read_bytes().decode("latin-1"))


def gds_path():
    return os.path.join(kit.pdk_root(), "sky130A", netlist.KIT_GDS)


def test_two_extractions_prepare_to_the_shipped_bytes(first_extraction, tmp_path):
    second = tmp_path / "extract"
    extracted.extract(kit.pdk_root(), str(second))

    outputs = []
    for number, folder in enumerate((first_extraction, second)):
        result = extracted.prepare("extracted", "sky130A", kit.pdk_root(),
                                   str(tmp_path / f"netlist{number}"), str(folder), compare.compare,
                                   compare.DIFFERENCES_TABLE)
        outputs.append(Path(result.netlist_path).read_bytes())
    assert outputs[0] == outputs[1]
    assert hashlib.sha256(outputs[0]).hexdigest() == table_hash()
    assert result.summary[1].startswith(f"{REAL_COUNTS['shorted']} metal and local-interconnect")

    ports, elements = read_raw(first_extraction)
    _, _, log = extracted.prepare_elements(ports, elements, extracted.sheet_resistances(kit.pdk_root()))
    counts = {"ties": len(log["ties"]), "shorted": len(log["shorted"]), "links": len(log["links"]),
              "clamps": len(log["clamps"]), "merged": log["merged"]}
    assert counts == REAL_COUNTS


def ac_capacitance(path):
    """OUT's small-signal capacitance in fF at the middle of the low rail's step."""
    result = subprocess.run([sys.executable, "-c", AC_PROBE, str(path), str(AC_FREQUENCY)],
                            cwd=extracted.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return float(result.stdout.split()[-1])


def test_shorts_and_merging_keep_outs_ac_capacitance(first_extraction, tmp_path, monkeypatch):
    ports, elements = read_raw(first_extraction)
    sheet = extracted.sheet_resistances(kit.pdk_root())

    def write(name, **options):
        devices, capacitors, log = extracted.prepare_elements(ports, elements, sheet, **options)
        lines = extracted.element_lines(devices, log["links"], log["ties"], capacitors)
        path = tmp_path / f"{name}.spice"
        path.write_bytes(extracted.netlist_text(gds_path(), "extracted", lines).encode("latin-1"))
        return path, log

    shipped, _ = write("shipped")
    assert hashlib.sha256(shipped.read_bytes()).hexdigest() == table_hash()
    unshorted, log = write("unshorted", short_limit=0.0)
    assert log["shorted"] == [] and len(log["kept"]) == REAL_COUNTS["shorted"]
    monkeypatch.setattr(extracted, "merge_parallel", lambda devices: (list(devices), 0))
    unmerged, log = write("unmerged")
    assert log["merged"] == 0 and " m=" not in unmerged.read_text()

    figures = {name: ac_capacitance(path) for name, path in
               (("shipped", shipped), ("unshorted", unshorted), ("unmerged", unmerged))}
    print(f"OUT AC capacitance at the low rail, fF: {figures}")
    assert figures["unshorted"] == pytest.approx(figures["shipped"], rel=AC_LIMIT)
    assert figures["unmerged"] == pytest.approx(figures["shipped"], rel=AC_LIMIT)
