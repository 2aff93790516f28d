import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

import pytest

from samplecap import build
from samplecap.liberty import release
from samplecap.models import stored
from samplecap.checks import pad as checks
from samplecap import corners
from samplecap.models import holdout
from samplecap.liberty import reader as liberty_reader
from samplecap.pad import netlist
from samplecap.pad import views
from samplecap.pad import pins
from samplecap.models import surrogate
from samplecap.models import sweep
from samplecap.pad import table

ROOT = build.ROOT
FAULT_FOLDER = os.path.join(ROOT, "tests", "faults")
CONFIGURATION = os.path.join(ROOT, "signoff", "gpiov2.toml")
CORNER = "tt_025C_1v80"
PROCESS = "tt"
SWEEP_TABLE = stored.sweep_table_path(PROCESS)
NAMES = ("pf_as_ff", "swapped_rise_fall", "pad_driver_on", "out_input_length")
COMMANDS = {"pf_as_ff": "check unseen", "swapped_rise_fall": "check order",
            "pad_driver_on": "check pad-deck", "out_input_length": "check reproduce --jobs 2"}
PROBE = """
import json
from samplecap.liberty import writer as liberty
from samplecap.liberty import reader as liberty_reader
from samplecap.pad import pins
index = [0.01, 0.1, 1.5]
measured = {}
for number, pin in enumerate(pins.DRIVEN):
    measured[pin] = {curve: [0.001 * (number + 1) * (1 + 0.1 * place) * (1 + 0.01 * position)
                             for position in range(len(index))]
                     for place, curve in enumerate(liberty.CURVES)}
library = {"name": "probe", "corner": "tt_025C_1v80", "process": "tt", "vccd": 1.8, "vddio": 3.3,
           "temp": 25.0, "generator": "probe", "index": index, "pins": measured}
liberty.write_library(library, "probe.lib")
parsed = liberty_reader.read_library("probe.lib")
figures = {pin: liberty_reader.pin_figures(parsed, pin) for pin in pins.DRIVEN}
print(json.dumps({"unit": parsed["complex"]["capacitive_load_unit"], "figures": figures}))
"""


def faults():
    with open(CONFIGURATION, "rb") as handle:
        entries = tomllib.load(handle)["fault"]
    return {entry["name"]: entry for entry in entries}


EXTRACTION = []           # the session's extraction, set for every test below


@pytest.fixture(autouse=True)
def shared_extraction(extraction):
    EXTRACTION[:] = [extraction]


def project_copy(target, models=None):
    """The project's sources, tables, committed hyperparameters and committed views, without its
    build or history, holding the session's extraction, which the copy reuses where its stamp
    matches."""
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(
        ".git", "build", ".pytest_cache", "__pycache__", "*.egg-info"))
    for extraction in EXTRACTION:
        shutil.copytree(extraction, os.path.join(target, "build", "extract"))
    if models is not None:
        assert os.path.exists(stored.models_path(PROCESS, root=str(target)))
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


def missed_pins(stdout, says):
    """(corner, pin) named on each problem line that follows the check's failure message; the
    corner is None on a line that names none. A line that names no pin, such as a pending row
    whose stated error differs, is left out."""
    found = set()
    for line in stdout.split(says, 1)[1].splitlines()[1:]:
        if not line.startswith("  "):
            continue
        words = line.split()
        corner = words[0].rstrip(":") if words[0].rstrip(":") in corners.CORNERS else None
        if corner is not None:
            words = words[1:]
        if words[0].split(":")[0] in pins.DRIVEN:
            found.add((corner, words[0].split(":")[0]))
    return found


# CONFIGURATION

def test_every_fault_has_a_patch_and_a_command():
    entries = faults()
    assert sorted(entries) == sorted(NAMES)
    for name, entry in entries.items():
        assert entry["patch"] == f"tests/faults/{name}.patch"
        assert entry["command"] == f"python3 -m samplecap {COMMANDS[name]}"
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

def process_corners():
    """The corners of the process whose Liberty is written: all but those the pending list
    leaves out."""
    return [corner.name for corner in corners.process_corners(PROCESS)
            if corner.name not in release.listed_corners()]


@pytest.mark.parametrize("name", ("pf_as_ff", "swapped_rise_fall"))
def test_writer_fault_is_caught(tmp_path, models_file, name):
    entry = faults()[name]

    clean = project_copy(tmp_path / "clean", models_file)
    result = run_command(clean, entry["command"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert entry["says"] not in result.stdout

    planted = project_copy(tmp_path / "planted", models_file)
    apply_patch(planted, name)
    result = run_command(planted, entry["command"])
    assert result.returncode != 0, result.stdout + result.stderr
    assert entry["says"] in result.stdout, result.stdout + result.stderr

    # pf_as_ff misses every pin of every written corner's Liberty hold-out points,
    # swapped_rise_fall the swapped pin alone, at every written corner
    listed = holdout.load_holdout(kind="liberty")
    expected = {"pf_as_ff": {(row["corner"], row["pin"]) for row in listed
                             if row["corner"] in process_corners()},
                "swapped_rise_fall": {(corner, "DM[1]") for corner in process_corners()}}[name]
    assert missed_pins(result.stdout, entry["says"]) == expected, result.stdout
    # a corner left out by the pending list keeps out, but its row's stated error is no longer
    # the measured one once every value is a thousand times too large
    if name == "pf_as_ff":
        every = {corner.name for corner in corners.process_corners(PROCESS)}
        for corner in every - set(process_corners()):
            assert f"{corner}: its pending row states" in result.stdout, result.stdout


def probe(copy):
    """A library of every measured pin, written and read back by the copy's own writer and reader."""
    return json.loads(python_in(copy, PROBE))


def written_values(figures):
    """Every capacitance value of a pin as written, by name."""
    values = {name: figures[name] for name in ("capacitance", "rise_capacitance", "fall_capacitance")}
    for name in ("rise_capacitance_range", "fall_capacitance_range"):
        values[f"{name} low"], values[f"{name} high"] = figures[name]
    for table_name in liberty_reader.RECEIVER_TABLES:
        for position, value in enumerate(figures[table_name]["values"]):
            values[f"{table_name}[{position}]"] = value
    return values


def test_pf_as_ff_scales_every_value(tmp_path):
    clean = probe(project_copy(tmp_path / "clean"))
    copy = project_copy(tmp_path / "project")
    apply_patch(copy, "pf_as_ff")
    planted = probe(copy)

    assert clean["unit"] == planted["unit"] == [[1.0, "pf"]]
    assert sorted(planted["figures"]) == sorted(pins.DRIVEN)
    for pin in pins.DRIVEN:
        before = written_values(clean["figures"][pin])
        after = written_values(planted["figures"][pin])
        assert sorted(after) == sorted(before)
        for name, value in before.items():
            assert after[name] == pytest.approx(1000.0 * value, rel=1e-5), (pin, name)

    # the clean writer gives the figures in pF
    out = clean["figures"]["OUT"]
    assert out["capacitance"] == pytest.approx(0.5 * (0.001 * 1.01 + 0.0011 * 1.01), rel=1e-5)
    assert out["rise_capacitance_range"][1] == pytest.approx(0.001 * 1.02, rel=1e-5)


def test_swapped_rise_fall_exchanges_one_pin(tmp_path):
    clean = probe(project_copy(tmp_path / "clean"))
    copy = project_copy(tmp_path / "project")
    apply_patch(copy, "swapped_rise_fall")
    planted = probe(copy)

    exchanged = {"rise_capacitance": "fall_capacitance", "fall_capacitance": "rise_capacitance",
                 "rise_capacitance_range": "fall_capacitance_range",
                 "fall_capacitance_range": "rise_capacitance_range",
                 "receiver_capacitance1_rise": "receiver_capacitance1_fall",
                 "receiver_capacitance1_fall": "receiver_capacitance1_rise",
                 "receiver_capacitance2_rise": "receiver_capacitance2_fall",
                 "receiver_capacitance2_fall": "receiver_capacitance2_rise",
                 "capacitance": "capacitance"}
    for pin in pins.DRIVEN:
        before, after = clean["figures"][pin], planted["figures"][pin]
        if pin == "DM[1]":
            assert before["rise_capacitance"] != before["fall_capacitance"]
            for name, other in exchanged.items():
                assert after[name] == before[other], name
        else:
            assert after == before, pin


def test_swapped_pin_differs_most_and_enough():
    """Over the direct runs that check order reads, the swapped pin's rise and fall differ most,
    and at every corner by more than the order threshold."""
    with open(os.path.join(FAULT_FOLDER, "swapped_rise_fall.patch")) as handle:
        swapped = re.search(r'^\+SWAPPED_PIN = "([^"]+)"', handle.read(), re.MULTILINE).group(1)
    overall = {}
    for corner in map(corners.corner, process_corners()):
        difference = {}
        for row in checks.direct_runs(corner):
            if row["status"] != "ok":
                continue
            share = abs(row["c_rise"] - row["c_fall"]) / (0.5 * (row["c_rise"] + row["c_fall"]))
            difference[row["pin"]] = max(difference.get(row["pin"], 0.0), share)
            overall[row["pin"]] = max(overall.get(row["pin"], 0.0), share)
        assert difference.get(swapped, 0.0) > checks.ORDER_THRESHOLD, (corner.name, difference)
    assert max(overall, key=overall.get) == swapped, overall


# FAULTS CAUGHT BY A RUN IN NGSPICE

def test_missed_pins_reads_the_problem_lines():
    stdout = ("  OE_N at 0.1 ns, 1.8 V, 25 C c_rise: rerun 8.1447 fF, stored 8.1447 fF "
              "(0.000 percent)\n"
              "samplecap: reproduction missed:\n"
              "  OUT at 0.0123 ns, 1.4 V, 60 C: run failed: measurement: low-rail step: current "
              "not settled\n"
              "  DM[0] at 0.3 ns, 1.95 V, -40 C c_fall: rerun 3.2000 fF, stored 3.1280 fF\n")
    assert missed_pins(stdout, "reproduction missed") == {(None, "OUT"), (None, "DM[0]")}
    stdout = ("samplecap: unseen-point check missed:\n"
              "  tt_025C_1v40: PAD at 1.357 ns (holdout): c_rise measured 14.4416 fF, Liberty "
              "14441.6 fF\n"
              "  tt_025C_1v80: DM[1]: rise_capacitance and fall_capacitance in the wrong order\n"
              "  HLD_H_N at 0.2 ns, 1.5 V, 60 C: hold-out point missing from the table\n"
              "  tt_025C_1v40: its pending row states 6.54 percent, 1.31 of the bound, but the "
              "worst measured point is INP_DIS at 1.0753 ns (holdout) c2_rise at 7.00 percent\n")
    assert missed_pins(stdout, "unseen-point check missed") \
        == {("tt_025C_1v40", "PAD"), ("tt_025C_1v80", "DM[1]"), (None, "HLD_H_N")}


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
from samplecap.pad import deck
from samplecap.pad import pins
point = deck.Point("PAD", pins.state_for("PAD"), "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, 0.1)
print(json.dumps(deck.source_values(point)))
"""
    values = json.loads(python_in(copy, code))
    assert values["V_LEVEL_OE_N"] == 0.0
    assert (values["V_LEVEL_DM2"], values["V_LEVEL_DM1"], values["V_LEVEL_DM0"]) == (1.8, 1.8, 0.0)
    assert values["V_SELECT_PAD"] == 1.0


# NETLIST FAULT

OUT_PROBE = """
import math
from samplecap.pad import deck
from samplecap import kit
from samplecap.pad import pins
from samplecap.engine import runner
point = deck.Point("OUT", pins.state_for("OUT"), "tt sweep", "tt", {vccd!r}, 3.3, {temp!r}, {tr_ns!r})
worker = runner.Worker("pin_cap", {path!r}, kit.models_path())
worker.load(point)
worker.spice.run_commands([f"alter V_WAVE dc = {{deck.STEP_DV / 2:.9g}}", "alter V_WAVE acmag = 1",
                           "save v_out#branch", "ac lin 1 1e6 1e6"])
current = worker.spice.complex_vector("v_out#branch")[0]
print(current.imag / (2 * math.pi * 1e6) * 1e15)
"""


@pytest.fixture(scope="module")
def length_fault(tmp_path_factory):
    """The planted copy, and its extracted netlist and the clean one, prepared from one
    extraction."""
    folder = tmp_path_factory.mktemp("out_input_length")
    copy = project_copy(folder / "project")
    apply_patch(copy, "out_input_length")
    python_in(copy, "from samplecap.pad import views; "
                    f"views.prepare('extracted', out_dir={str(folder / 'planted')!r})")
    clean = views.prepare("extracted", out_dir=str(folder / "clean"))
    return copy, clean.netlist_path, os.path.join(folder, "planted", "extracted", netlist.NETLIST_NAME)


def out_gate(line):
    """True for a transistor line whose gate is OUT."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    return line.startswith("X") and len(nodes) == 5 and nodes[1] == "OUT"


def test_out_input_length_doubles_only_outs_input_stage(length_fault):
    _, clean_path, planted_path = length_fault
    with open(clean_path, encoding="latin-1") as handle:
        clean = handle.read().split("\n")
    with open(planted_path, encoding="latin-1") as handle:
        planted = handle.read().split("\n")
    assert len(planted) == len(clean)

    # the five transistors whose gate is OUT, and no other line, differ
    gates = [number for number, line in enumerate(clean) if out_gate(line)]
    assert len(gates) == 5
    assert [number for number, (before, after) in enumerate(zip(clean, planted))
            if before != after] == gates

    # each only in its length, which doubles
    for number in gates:
        before, after = clean[number].split(), planted[number].split()
        assert len(after) == len(before)
        for old, new in zip(before, after):
            if old.startswith("l="):
                assert new.startswith("l=") and float(new[2:]) == pytest.approx(2 * float(old[2:]))
            else:
                assert new == old, clean[number]


def reproduction_condition(pin):
    """The start point at which check reproduce reruns a pin."""
    return sweep.start_conditions(PROCESS)[dict(checks.REPRODUCTION_SAMPLE[PROCESS])[pin]]


def test_out_input_length_is_caught(length_fault):
    """The doubled lengths move OUT's AC capacitance at the low rail, at the conditions at which
    check reproduce reruns OUT, past the reproduction limit."""
    copy, clean_path, planted_path = length_fault
    condition = reproduction_condition("OUT")
    values = {"vccd": condition.vccd, "temp": condition.temp, "tr_ns": condition.tr_ns}
    clean = float(python_in(copy, OUT_PROBE.format(path=clean_path, **values)).split()[-1])
    planted = float(python_in(copy, OUT_PROBE.format(path=planted_path, **values)).split()[-1])
    print(f"OUT AC capacitance at the low rail at {condition.label()}: clean {clean:.4f} fF, "
          f"planted {planted:.4f} fF")
    assert abs(planted - clean) / clean > checks.REPRODUCTION_LIMIT


# CELLS FAULT

def test_the_cells_fault_is_planted_and_applies_cleanly(tmp_path):
    with open(os.path.join(ROOT, "signoff", "hd.toml"), "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["fault"]}
    assert sorted(entries) == ["hd_swapped_transitions"]
    entry = entries["hd_swapped_transitions"]
    assert entry["command"] == "python3 -m samplecap build-cells --corner tt_025C_1v80"
    path = os.path.join(ROOT, entry["patch"])
    with open(path) as handle:
        assert handle.read().lower().startswith("deliberate test bug")
    copy = project_copy(tmp_path / "project")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", path], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
