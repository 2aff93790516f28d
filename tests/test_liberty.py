import math
import os
import re
import shutil
import subprocess

import pytest

from samplecap.models import bound
from samplecap import corners
from samplecap import kit
from samplecap.engine.thresholds import HD
from samplecap.liberty import header
from samplecap.liberty import writer as liberty
from samplecap.liberty import reader as liberty_reader
from samplecap.pad import pins
from samplecap.paths import ROOT

INDEX = [0.01, 0.03, 0.1, 0.3, 0.6, 1.0, 1.5]
TYPICAL = INDEX.index(0.1)


def curves(scale):
    """Six curves of unequal values; c_rise and c_fall dip in the middle, their greatest at opposite ends."""
    shape = [1.3, 1.1, 1.0, 0.95, 1.05, 1.2, 1.4]
    return {
        "c_rise": [scale * 1.234567 * value for value in reversed(shape)],
        "c_fall": [scale * 0.987654 * value for value in shape],
        "c1_rise": [scale * (0.5 + 0.01 * step) for step in range(len(INDEX))],
        "c1_fall": [scale * (0.6 - 0.01 * step) for step in range(len(INDEX))],
        "c2_rise": [scale * (0.7 + 0.003 * step * step) for step in range(len(INDEX))],
        "c2_fall": [scale * (0.8 - 0.002 * step * step) for step in range(len(INDEX))],
    }


def sample_library(absent=()):
    measured = {}
    for number, pin in enumerate(pins.PINS):
        if pin.name in absent:
            continue
        measured[pin.name] = curves(0.001 * (number + 1) * 1.0123456789)
    # greatest first on c_rise and greatest last on c_fall
    if "OUT" in measured:
        measured["OUT"]["c_rise"] = [0.0412345678, 0.0371111111, 0.0365432101, 0.0360000001, 0.0362222222,
                                     0.0383333333, 0.0399999999]
        measured["OUT"]["c_fall"] = [0.0351234567, 0.0349876543, 0.0355555555, 0.0348765432, 0.0360987654,
                                     0.0377777777, 0.0423456789]
    return {
        "name": "samplecap_gpiov2", "corner": "tt_025C_1v80", "process": "tt",
        "vccd": 1.8, "vddio": 3.3, "temp": 25.0,
        "generator": "samplecap build --corner tt_025C_1v80",
        "index": list(INDEX), "pins": measured,
    }


def rounded(value):
    return float(format(value, ".6g"))


def written(tmp_path, library=None):
    path = tmp_path / "samplecap_gpiov2__tt_025C_1v80.lib"
    liberty.write_library(library or sample_library(), path)
    return path


# ROUND TRIP

def test_round_trip(tmp_path):
    library = sample_library()
    parsed = liberty_reader.read_library(written(tmp_path, library))

    assert parsed["name"] == "samplecap_gpiov2"
    cell = parsed["cells"][pins.CELL]
    assert cell["attributes"]["area"] == kit.cell_area() > 0
    assert cell["attributes"]["dont_use"] == "true"
    assert parsed["voltage_map"]["VCCHIB"] == 1.8
    assert parsed["voltage_map"]["VSWITCH"] == 3.3
    assert parsed["voltage_map"]["VSSIO_Q"] == 0.0

    for name, measured in library["pins"].items():
        figures = liberty_reader.pin_figures(parsed, name)
        rise, fall = measured["c_rise"], measured["c_fall"]
        assert figures["capacitance"] == rounded((rise[TYPICAL] + fall[TYPICAL]) / 2)
        assert figures["rise_capacitance"] == rounded(rise[TYPICAL])
        assert figures["fall_capacitance"] == rounded(fall[TYPICAL])
        assert figures["rise_capacitance_range"] == (rounded(min(rise)), rounded(max(rise)))
        assert figures["fall_capacitance_range"] == (rounded(min(fall)), rounded(max(fall)))
        for table, curve in liberty_reader.RECEIVER_TABLES.items():
            assert figures[table]["index"] == INDEX
            assert figures[table]["values"] == [rounded(value) for value in measured[curve]]


def test_ranges_are_least_and_greatest(tmp_path):
    figures = liberty_reader.pin_figures(liberty_reader.read_library(written(tmp_path)), "OUT")
    assert figures["rise_capacitance_range"] == (0.036, 0.0412346)
    assert figures["fall_capacitance_range"] == (0.0348765, 0.0423457)


def test_pin_directions_and_absent_pin(tmp_path):
    parsed = liberty_reader.read_library(written(tmp_path))
    cell = parsed["cells"][pins.CELL]
    signal_ports = [port for port in pins.PORTS if port not in pins.SUPPLY_NODES]
    assert sorted(cell["pins"]) == sorted(signal_ports)
    assert sorted(cell["pg_pins"]) == sorted(pins.SUPPLY_NODES)

    slow = cell["pins"]["SLOW"]["attributes"]
    assert (slow["direction"], slow["related_power_pin"], slow["related_ground_pin"]) \
        == ("input", "VCCD", "VSSD")
    pad = cell["pins"]["PAD"]["attributes"]
    assert (pad["direction"], pad["function"], pad["three_state"]) == ("inout", "OUT", "OE_N")
    assert cell["pins"]["IN_H"]["attributes"]["related_power_pin"] == "VDDIO_Q"
    assert cell["pins"]["DM[1]"]["bus"] == "DM"
    assert "capacitance" not in cell["pins"]["AMUXBUS_A"]["attributes"]

    # SLOW absent: refused, nothing written
    folder = tmp_path / "absent"
    folder.mkdir()
    with pytest.raises(liberty.WriteError, match=re.escape("SLOW")):
        liberty.write_library(sample_library(absent=("SLOW",)), folder / "absent.lib")
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("name", pins.DRIVEN)
def test_every_measured_pin_is_required(tmp_path, name):
    with pytest.raises(liberty.WriteError) as raised:
        liberty.write_library(sample_library(absent=(name,)), tmp_path / "absent.lib")
    assert name in str(raised.value)
    assert not [other for other in pins.DRIVEN if other != name and other in str(raised.value)]
    assert list(tmp_path.iterdir()) == []


def test_two_absent_pins_are_both_named(tmp_path):
    with pytest.raises(liberty.WriteError) as raised:
        liberty.write_library(sample_library(absent=("PAD", "OUT")), tmp_path / "absent.lib")
    assert "PAD" in str(raised.value) and "OUT" in str(raised.value)
    assert list(tmp_path.iterdir()) == []


def test_direction_only_pins_are_the_other_ports(tmp_path):
    parsed = liberty_reader.read_library(written(tmp_path))
    cell = parsed["cells"][pins.CELL]
    bare = {name for name, pin in cell["pins"].items()
            if not pin["receiver"] and not pin["complex"]
            and not {"capacitance", "rise_capacitance", "fall_capacitance"} & set(pin["attributes"])}
    assert bare == {"IN", "IN_H", "TIE_HI_ESD", "TIE_LO_ESD", "AMUXBUS_A", "AMUXBUS_B",
                    "PAD_A_NOESD_H", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H"}
    assert bare == set(liberty.OTHER_PORTS)
    assert not bare & set(pins.DRIVEN)

    for name in bare:
        direction, power, ground, function = liberty.OTHER_PORTS[name]
        expected = {"direction": direction, "related_power_pin": power, "related_ground_pin": ground}
        if function:
            expected["function"] = function
        assert cell["pins"][name]["attributes"] == expected, name
    for name in pins.DRIVEN:
        liberty_reader.pin_figures(parsed, name)


# HEADER

def header_lines(text):
    """The lines from the library's opening to default_operating_conditions."""
    lines = text.splitlines()
    end = next(number for number, line in enumerate(lines) if "default_operating_conditions" in line)
    return lines[:end + 1]


def test_header_is_the_shared_one(tmp_path):
    library = sample_library()
    text = written(tmp_path, library).read_text()
    rails = {"vccd": 1.8, "vddio": 3.3, "0": 0.0}
    writer = header.Writer()
    header.open_library(writer, "samplecap_gpiov2", library["generator"],
                        "Corner tt_025C_1v80, process tt, VCCD 1.8 V, VDDIO 3.3 V, 25 C.",
                        "tt_025C_1v80", 1.8, 25.0,
                        [(supply, rails[pins.SUPPLY_NODES[supply]])
                         for supply in liberty.POWER_PINS + liberty.GROUND_PINS])
    assert header_lines(text) == writer.lines

    # thresholds from the one object that sets the measurement's triggers
    attributes = re.findall(r"^\t(\w+_threshold_pct_\w+|slew_derate_from_library) : (\S+);$", text,
                            re.MULTILINE)
    assert attributes == HD.liberty_attributes()


def test_header_names_no_pad():
    with open(header.__file__) as handle:
        source = handle.read()
    for word in ["gpiov2", "pad", "VCCD", "VDDIO"] + list(pins.SUPPLY_NODES):
        assert word not in source, word


@pytest.mark.parametrize("name", corners.CORNERS)
def test_committed_headers_are_the_shared_one(name):
    """Each committed pad Liberty opens as the shared header writes it today."""
    corner = corners.CORNERS[name]
    with open(os.path.join(ROOT, "liberty", name, "samplecap_gpiov2.lib")) as handle:
        text = handle.read()
    generator = re.match(r"/\* Generated by (.+), do not edit\.", text).group(1)
    rails = {"vccd": corner.vccd, "vddio": corner.vddio, "0": 0.0}
    writer = header.Writer()
    header.open_library(writer, "samplecap_gpiov2", generator,
                        f"Corner {name}, process {corner.process}, VCCD {header.number(corner.vccd)} V, "
                        f"VDDIO {header.number(corner.vddio)} V, {header.number(corner.temp)} C.",
                        name, corner.vccd, corner.temp,
                        [(supply, rails[pins.SUPPLY_NODES[supply]])
                         for supply in liberty.POWER_PINS + liberty.GROUND_PINS])
    assert header_lines(text) == writer.lines


# INTERPOLATION

def test_interpolate():
    values = [5.0, 4.2, 3.9, 3.1, 2.0, 2.6, 7.5]
    assert len(set(INDEX)) == len(INDEX) and len(set(values)) == len(values)
    for point, value in zip(INDEX, values):
        assert bound.interpolate(INDEX, values, point) == value

    # first interval
    assert math.isclose(bound.interpolate(INDEX, values, 0.02), 4.6)
    assert math.isclose(bound.interpolate(INDEX, values, 0.015), 4.8)

    # a middle interval
    assert math.isclose(bound.interpolate(INDEX, values, 0.2), 3.5)

    # last interval
    assert math.isclose(bound.interpolate(INDEX, values, 1.25), 5.05)
    assert math.isclose(bound.interpolate(INDEX, values, 1.4), 6.52)

    for outside in (0.005, 1.6, 0.01 - 1e-9, 1.5 + 1e-9):
        with pytest.raises(ValueError):
            bound.interpolate(INDEX, values, outside)


@pytest.mark.parametrize("index, values", [
    ([0.01, 0.1, 1.5], [1.0, 2.0]),
    ([0.01, 0.1], [1.0, 2.0, 3.0]),
    ([], []),
    ([0.01, 0.1, 0.1], [1.0, 2.0, 3.0]),
    ([0.01, 1.5, 0.1], [1.0, 2.0, 3.0]),
], ids=["short values", "short index", "empty", "repeated point", "not increasing"])
def test_interpolate_refuses_bad_tables(index, values):
    with pytest.raises(ValueError):
        bound.interpolate(index, values, 0.05)


# GARBLED INPUT

def garble(tmp_path, change):
    text = written(tmp_path).read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change", [
    lambda text: text[: len(text) // 2],
    lambda text: "\n".join(text.splitlines()[:300]),
    lambda text: text.rstrip().removesuffix("}"),
    lambda text: text + "}\n",
    lambda text: text.replace("\t\tpad_cell : true;\n", "\t\tpad_cell : true;\n\t\tthis line is not liberty\n"),
    lambda text: text.replace("direction : input;", "direction input;", 1),
    lambda text: text.replace('values ("', 'values ("0.1, nope, ', 1),
    lambda text: "",
], ids=["truncated", "truncated at a line end", "closing brace missing", "extra brace", "garbage line",
        "colon missing", "word in table", "empty"])
def test_garbled_file_raises(tmp_path, change):
    with pytest.raises(liberty_reader.LibertyError):
        liberty_reader.read_library(garble(tmp_path, change))


def test_missing_file_raises(tmp_path):
    with pytest.raises(liberty_reader.LibertyError):
        liberty_reader.read_library(tmp_path / "absent.lib")


def spoil_value(library, value):
    library["pins"]["OE_N"]["c1_fall"][3] = value


def spoil_length(library):
    library["pins"]["OE_N"]["c2_rise"].pop()


def spoil_curve(library):
    del library["pins"]["OE_N"]["c2_fall"]


def spoil_index(library, index):
    library["index"] = index


@pytest.mark.parametrize("spoil", [
    lambda library: spoil_value(library, float("nan")),
    lambda library: spoil_value(library, -1e-3),
    lambda library: spoil_value(library, None),
    spoil_length,
    spoil_curve,
    lambda library: spoil_index(library, [0.01, 0.03, 0.2, 0.3, 0.6, 1.0, 1.5]),
    lambda library: spoil_index(library, [0.01, None, 0.1, 0.3, 0.6, 1.0, 1.5]),
    lambda library: library.pop("index"),
    lambda library: library["pins"].update(NOPIN=curves(1.0)),
    lambda library: library["pins"].pop("SLOW"),
], ids=["nan", "negative", "none", "short list", "curve missing", "index without 0.1", "index entry missing",
        "no index", "unknown pin", "measured pin absent"])
def test_bad_library_writes_nothing(tmp_path, spoil):
    library = sample_library()
    spoil(library)
    path = tmp_path / "bad.lib"
    with pytest.raises(liberty.WriteError):
        liberty.write_library(library, path)
    assert list(tmp_path.iterdir()) == []


def test_area_needs_the_macro(tmp_path):
    lef = tmp_path / "other.lef"
    lef.write_text("MACRO other_cell\n  SIZE 1.000 BY 2.000 ;\nEND other_cell\n")
    with pytest.raises(kit.KitError):
        kit.cell_area(str(lef))
    with pytest.raises(kit.KitError):
        kit.cell_area(str(tmp_path / "absent.lef"))
    assert kit.cell_area(str(lef), "other_cell") == 2.0


# TOOLS

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_opensta_reads_without_warning(tmp_path):
    path = written(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {pins.CELL}\n")
    result = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert "DM[2:0] input" in output
    assert "PAD bidirect" in output


def test_yosys_reads(tmp_path):
    path = written(tmp_path)
    verilog = tmp_path / "cell.v"
    result = subprocess.run([tool("yosys"), "-q", "-p",
                             f"read_liberty -lib {path}; write_verilog -blackboxes -noattr {verilog}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    text = verilog.read_text()
    assert "input [2:0] DM;" in text
    assert "inout PAD;" in text


def test_empty_index_and_foreign_bytes_raise_liberty_errors(tmp_path):
    text = written(tmp_path).read_text()
    start = text.index("receiver_capacitance1_rise")
    end = text.index(");", text.index("index_1", start)) + 2
    empty = text[:text.index("index_1", start)] + "index_1 ();" + text[end:]
    (tmp_path / "empty.lib").write_text(empty)
    with pytest.raises(liberty_reader.LibertyError, match="index_1"):
        liberty_reader.read_library(tmp_path / "empty.lib")
    (tmp_path / "bytes.lib").write_bytes(text.encode()[:200] + b"\xff\xfe" + text.encode()[200:])
    with pytest.raises(liberty_reader.LibertyError, match="UTF-8"):
        liberty_reader.read_library(tmp_path / "bytes.lib")
