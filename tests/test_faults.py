import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

import pytest

from samplecap import build, checks, netlist, pins

ROOT = build.ROOT
FAULT_FOLDER = os.path.join(ROOT, "tests", "faults")
CONFIGURATION = os.path.join(ROOT, "signoff", "gpiov2.toml")
CORNER = "tt_025C_1v80"
NAMES = ("pf_as_ff", "swapped_rise_fall", "pad_driver_on", "out_input_length")


def faults():
    with open(CONFIGURATION, "rb") as handle:
        entries = tomllib.load(handle)["fault"]
    return {entry["name"]: entry for entry in entries}


def project_copy(target):
    """The project's sources, tables and committed views, without its build or history."""
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(
        ".git", "build", ".pytest_cache", "__pycache__", "*.egg-info"))
    return target


def apply_patch(copy, name):
    path = os.path.join(FAULT_FOLDER, f"{name}.patch")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", path], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def run_in(copy, arguments):
    return subprocess.run([sys.executable] + arguments, cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))


def run_command(copy, command):
    words = shlex.split(command)
    assert words[:3] == ["python3", "-m", "samplecap"], command
    return run_in(copy, words[1:])


def python_in(copy, code):
    result = run_in(copy, ["-c", code])
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# CONFIGURATION

def test_every_fault_has_a_patch_and_a_command():
    entries = faults()
    assert sorted(entries) == sorted(NAMES)
    for name, entry in entries.items():
        assert entry["patch"] == f"tests/faults/{name}.patch"
        assert entry["command"].startswith("python3 -m samplecap check ")
        assert "build" not in entry
        with open(os.path.join(ROOT, entry["patch"])) as handle:
            text = handle.read()
        header = text[:text.index("\n--- ")]
        assert header.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("name", NAMES)
def test_patch_applies_cleanly(tmp_path, name):
    copy = project_copy(tmp_path / "project")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i",
                             os.path.join(FAULT_FOLDER, f"{name}.patch")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


# LIBERTY WRITER FAULTS, FROM THE COMMITTED TABLE

@pytest.mark.parametrize("name", ("pf_as_ff", "swapped_rise_fall"))
def test_writer_fault_is_caught(tmp_path, name):
    entry = faults()[name]

    clean = project_copy(tmp_path / "clean")
    result = run_command(clean, entry["command"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert entry["says"] not in result.stdout

    planted = project_copy(tmp_path / "planted")
    apply_patch(planted, name)
    result = run_command(planted, entry["command"])
    assert result.returncode != 0, result.stdout + result.stderr
    assert entry["says"] in result.stdout, result.stdout + result.stderr


def test_pf_as_ff_scales_every_value(tmp_path):
    copy = project_copy(tmp_path / "project")
    apply_patch(copy, "pf_as_ff")
    code = """
from samplecap import liberty
figures = {curve: [0.001 * (position + 1) for position in range(3)] for curve in liberty.CURVES}
library = {"name": "probe", "corner": "tt_025C_1v80", "process": "tt", "vccd": 1.8, "vddio": 3.3,
           "temp": 25.0, "generator": "probe", "index": [0.01, 0.1, 1.5], "pins": {"OUT": figures}}
liberty.write_library(library, "probe.lib")
print(liberty.read_library("probe.lib")["complex"]["capacitive_load_unit"])
figures = liberty.pin_figures(liberty.read_library("probe.lib"), "OUT")
print(figures["capacitance"], figures["rise_capacitance_range"][1],
      figures["receiver_capacitance1_fall"]["values"][2])
"""
    unit, values = python_in(copy, code).splitlines()
    assert unit == "[[1.0, 'pf']]"
    capacitance, highest, receiver = (float(value) for value in values.split())
    assert capacitance == pytest.approx(2.0)
    assert highest == pytest.approx(3.0)
    assert receiver == pytest.approx(3.0)


def test_swapped_pin_differs_most_and_enough():
    with open(os.path.join(FAULT_FOLDER, "swapped_rise_fall.patch")) as handle:
        swapped = re.search(r'^\+SWAPPED_PIN = "([^"]+)"', handle.read(), re.MULTILINE).group(1)
    _, rows = build.read_table(os.path.join(ROOT, "char", f"{CORNER}.csv"))
    difference = {}
    for row in rows:
        if row["role"] == "index" and row["status"] == "ok" and row["state"] == pins.state_for(row["pin"]):
            share = abs(row["c_rise"] - row["c_fall"]) / (0.5 * (row["c_rise"] + row["c_fall"]))
            difference[row["pin"]] = max(difference.get(row["pin"], 0.0), share)
    assert max(difference, key=difference.get) == swapped, difference
    assert difference[swapped] > checks.ORDER_THRESHOLD


# PAD DECK FAULT

def test_pad_driver_on_turns_the_driver_on(tmp_path):
    copy = project_copy(tmp_path / "project")
    clean = pins.load_states(os.path.join(copy, "decks", "side_states.toml"))
    apply_patch(copy, "pad_driver_on")
    planted = pins.load_states(os.path.join(copy, "decks", "side_states.toml"))

    # clean: driver off, OE_N high and DM = 001
    off = clean["driver_off"]
    assert (off["OE_N"], off["DM[2]"], off["DM[1]"], off["DM[0]"]) == ("vccd", "0", "0", "vccd")

    # planted: OE_N low and DM = 110, the rest as before
    on = planted["driver_off"]
    assert (on["OE_N"], on["DM[2]"], on["DM[1]"], on["DM[0]"]) == ("0", "vccd", "vccd", "0")
    assert {pin: level for pin, level in on.items() if pin not in ("OE_N", "DM[2]", "DM[1]", "DM[0]")} \
        == {pin: level for pin, level in off.items() if pin not in ("OE_N", "DM[2]", "DM[1]", "DM[0]")}
    assert {state: levels for state, levels in planted.items() if state != "driver_off"} \
        == {state: levels for state, levels in clean.items() if state != "driver_off"}

    # the PAD deck of the copy is the one that changed
    code = """
import json
from samplecap import deck, pins
point = deck.Point("PAD", pins.state_for("PAD"), "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, 0.1)
print(json.dumps(deck.source_values(point)))
"""
    values = json.loads(python_in(copy, code))
    assert values["V_LEVEL_OE_N"] == 0.0
    assert (values["V_LEVEL_DM2"], values["V_LEVEL_DM1"], values["V_LEVEL_DM0"]) == (1.8, 1.8, 0.0)
    assert values["V_SELECT_PAD"] == 1.0


# NETLIST FAULT

def parse_subcircuits(path):
    with open(path, encoding="latin-1") as handle:
        lines = handle.read().split("\n")
    found, current = {}, None
    for indices in netlist.statements(lines):
        words = " ".join(lines[i].strip().lstrip("+") for i in indices).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word], "items": []}
            found[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            current["items"].append(words)
    return found


def first_gates(subcircuits, cell, net, path=""):
    """Every transistor, by hierarchical path, whose gate the net reaches through instances only."""
    reached = {}
    for words in subcircuits[cell.lower()]["items"]:
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop().lower()
        name = f"{path}/{words[0]}"
        if model in subcircuits:
            for node, port in zip(nodes, subcircuits[model]["ports"]):
                if node == net:
                    reached.update(first_gates(subcircuits, model, port, name))
        elif "fet" in model and len(nodes) == 4 and nodes[1] == net:
            lengths = [float(word[2:]) for word in words if word.lower().startswith("l=")]
            reached[name] = (model, lengths[0])
    return reached


def test_out_input_length_doubles_only_outs_input_stage(tmp_path):
    copy = project_copy(tmp_path / "project")
    apply_patch(copy, "out_input_length")
    out_dir = tmp_path / "netlist"
    python_in(copy, f"from samplecap import netlist; netlist.prepare(out_dir={str(out_dir)!r})")

    kit = parse_subcircuits(netlist.kit_file("sky130A"))
    prepared = parse_subcircuits(out_dir / netlist.NETLIST_NAME)

    # OUT: the same devices, each twice as long
    before = first_gates(kit, pins.CELL, "OUT")
    after = first_gates(prepared, pins.CELL, "OUT")
    assert len(before) == 4
    assert sorted(after) == sorted(before)
    for device, (model, length) in before.items():
        assert after[device] == (model, pytest.approx(2 * length)), device

    # every other driven pin as in the kit
    for pin in pins.DRIVEN:
        if pin != "OUT":
            assert first_gates(prepared, pins.CELL, pin) == first_gates(kit, pins.CELL, pin), pin

    # each lengthened device is logged
    with open(out_dir / netlist.LOG_NAME) as handle:
        log = handle.read()
    assert log.count("reason: deliberate test bug") == 6
    for device in before:
        assert re.search(rf"^new: {re.escape(device.rsplit('/', 1)[1])} .* l=", log, re.MULTILINE)
