import os
import re
import shutil
import subprocess

from samplecap.paths import ROOT

LIBRARY = os.path.join(ROOT, "liberty", "tt_025C_1v80", "samplecap_hd.lib")
DESIGN = os.path.join(ROOT, "tests", "cases", "hd_map.v")
STA_SCRIPT = os.path.join(ROOT, "tests", "cases", "hd_map.tcl")
TOP = "hd_map"
PREFIX = "sky130_fd_sc_hd__"
NAND2 = PREFIX + "nand2_1"
NAND2_FUNCTION = 'function : "(!A) | (!B)";'
AND2_FUNCTION = 'function : "(A&B)";'
INSTANCE = re.compile(r"^\s+(\S+)\s+(\S+)\s+\($", re.MULTILINE)      # write_verilog's instance line
STA_CELL = re.compile(r"^\s+(?:\S+\s+){2}(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[v^]\s+\S+/\S+\s+\((\w+)\)$",
                      re.MULTILINE)


# TOOLS

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def yosys(commands):
    result = subprocess.run([tool("yosys"), "-p", "; ".join(commands)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def warnings(output):
    """Yosys's own warnings. ABC's chatter comes as ABC: Warning and is left out."""
    return [line for line in output.splitlines() if line.startswith("Warning")]


def library_cells(path):
    with open(path) as handle:
        return set(re.findall(r'^\s*cell \("(\w+)"\)', handle.read(), re.MULTILINE))


def mapped(tmp_path):
    assert os.path.isfile(LIBRARY), f"{LIBRARY} is missing (the cells build writes it)"
    netlist = tmp_path / "hd_map_mapped.v"
    code, output = yosys([f"read_verilog {DESIGN}", f"synth -top {TOP}", f"abc -liberty {LIBRARY}",
                          "opt_clean", f"stat -liberty {LIBRARY}",
                          f"write_verilog -noattr -noexpr {netlist}"])
    assert code == 0, output
    assert not warnings(output), output
    area = re.search(r"Chip area for module '\\" + TOP + r"': (\S+)", output)
    assert area and float(area.group(1)) > 0, output
    return netlist


def instances(netlist):
    return [cell for cell, _ in INSTANCE.findall(netlist.read_text())]


def proof(netlist, library):
    """Miter of the RTL against the mapped netlist, the cells taking their functions from library."""
    return yosys([f"read_verilog {DESIGN}", f"prep -top {TOP}", f"rename {TOP} gold",
                  f"read_liberty {library}", f"read_verilog {netlist}", f"rename {TOP} gate",
                  "miter -equiv -flatten -make_outputs gold gate miter", "hierarchy -top miter",
                  "sat -verify -prove trigger 0 -show-ports miter"])


# MAPPING

def test_mapped_netlist_uses_only_library_cells(tmp_path):
    used = instances(mapped(tmp_path))
    assert used
    assert not [cell for cell in used if "$" in cell], used
    assert set(used) <= library_cells(LIBRARY), used
    assert all(cell.startswith(PREFIX) for cell in used), used
    assert len(set(used)) >= 2, used


def test_mapped_netlist_is_equivalent_to_the_design(tmp_path):
    code, output = proof(mapped(tmp_path), LIBRARY)
    assert code == 0, output
    assert not warnings(output), output
    assert "SAT proof finished - no model found: SUCCESS!" in output, output


def test_wrong_cell_function_fails_the_proof(tmp_path):
    netlist = mapped(tmp_path)
    assert NAND2 in instances(netlist)

    # nand2_1 reads as and2
    with open(LIBRARY) as handle:
        text = handle.read()
    start = text.index(f'cell ("{NAND2}")')
    at = text.index(NAND2_FUNCTION, start)
    assert at < text.index("cell (", start + 1)
    wrong = tmp_path / "wrong_nand2.lib"
    wrong.write_text(text[:at] + AND2_FUNCTION + text[at + len(NAND2_FUNCTION):])

    code, output = proof(netlist, wrong)
    assert code != 0, output
    assert "proof did fail" in output, output


# TIMING

def test_opensta_times_the_mapped_netlist(tmp_path):
    netlist = mapped(tmp_path)
    environment = dict(os.environ, HD_MAP_LIBERTY=LIBRARY, HD_MAP_NETLIST=str(netlist))
    result = subprocess.run([tool("sta"), "-no_init", "-exit", STA_SCRIPT], env=environment,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output

    # path through library cells
    stages = STA_CELL.findall(output)
    assert stages, output
    assert all(cell.startswith(PREFIX) for _, _, cell in stages), output
    assert all(float(delay) > 0 for delay, _, _ in stages), output

    launched = re.search(r"^\s+\S+\s+(-?\d+\.\d+) [v^] input external delay$", output, re.MULTILINE)
    arrival = re.search(r"^\s+(-?\d+\.\d+)\s+data arrival time$", output, re.MULTILINE)
    assert launched and arrival, output
    delay = float(arrival.group(1)) - float(launched.group(1))
    assert delay > 0, output
    assert abs(delay - sum(float(stage[0]) for stage in stages)) < 1e-3, output
