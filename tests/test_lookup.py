import math
import os
import re
import shutil
import subprocess

import pytest

from samplecap.liberty import cells_reader
from samplecap.liberty.lookup import TableError, bilinear
from samplecap.paths import ROOT

# 3 by 4, every corner different; the cell_rise table of tests/cases/hd_lookup.lib
INDEX_1 = [0.02, 0.2, 1.2]
INDEX_2 = [0.001, 0.01, 0.05, 0.15]
VALUES = [[0.031, 0.078, 0.262, 0.701],
          [0.052, 0.101, 0.289, 0.733],
          [0.148, 0.215, 0.418, 0.880]]
HAND_LIBRARY = os.path.join(ROOT, "tests", "cases", "hd_lookup.lib")


# INSIDE THE INDEX

@pytest.mark.parametrize("x, y, expected", [
    # first interval of both axes, a quarter in:
    # 0.5625 * 0.031 + 0.1875 * 0.052 + 0.0625 * 0.101 + 0.1875 * 0.078
    (0.065, 0.00325, 0.048125),
    # last interval of both axes, three quarters in:
    # 0.0625 * 0.289 + 0.1875 * 0.418 + 0.5625 * 0.880 + 0.1875 * 0.733
    (0.95, 0.125, 0.728875),
    # first transition interval, last load interval, both halfway: mean of 0.262, 0.289, 0.733, 0.701
    (0.11, 0.1, 0.49625),
    # last transition interval, first load interval, both halfway: mean of 0.052, 0.148, 0.215, 0.101
    (0.7, 0.0055, 0.129),
    # a quarter along index_1, three quarters along the second load interval:
    # 0.1875 * 0.078 + 0.0625 * 0.101 + 0.1875 * 0.289 + 0.5625 * 0.262, which a swap of the axes misses
    (0.065, 0.04, 0.2225),
    # on an index_1 point, halfway along index_2
    (0.2, 0.03, 0.195),
], ids=["first both", "last both", "first tr last load", "last tr first load", "unequal shares",
        "on index_1"])
def test_hand_values(x, y, expected):
    assert math.isclose(bilinear(INDEX_1, INDEX_2, VALUES, x, y), expected, rel_tol=1e-12)


def test_grid_points_give_the_table():
    for row, x in enumerate(INDEX_1):
        for column, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[row][column], rel=1e-15)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.2, 0.05) == 0.289


# OUTSIDE THE INDEX

@pytest.mark.parametrize("x, y", [
    (0.019, 0.03), (1.21, 0.03), (0.3, 0.0009), (0.3, 0.16), (0.01, 0.0005), (1.5, 0.2),
    (0.02 - 1e-12, 0.001), (1.2 + 1e-12, 0.15),
])
def test_outside_the_index_fails(x, y):
    with pytest.raises(TableError, match="outside the index"):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("x, y", [(float("nan"), 0.03), (0.3, float("inf")), (None, 0.03), ("0.3", 0.03)])
def test_a_point_that_is_no_number_fails(x, y):
    with pytest.raises(TableError):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


# GARBLED TABLES

@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, VALUES[:2]),
    (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1][:3], VALUES[2]]),
    (INDEX_1, INDEX_2, [[value for row in VALUES for value in row]]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [0.148, float("nan"), 0.418, 0.880]]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [0.148, "x", 0.418, 0.880]]),
    ([0.02, 1.2, 0.2], INDEX_2, VALUES),
    (INDEX_1, [0.001, 0.01, 0.01, 0.15], VALUES),
    ([0.02, float("nan"), 1.2], INDEX_2, VALUES),
    ([0.2], INDEX_2, VALUES[1:2]),
    ([[0.02, 0.2, 1.2]], INDEX_2, VALUES),
], ids=["rows missing", "columns missing", "ragged", "flat", "nan value", "word value", "index_1 unordered",
        "index_2 repeated", "nan in index", "one point", "nested index"])
def test_garbled_table_fails(index_1, index_2, values):
    with pytest.raises(TableError):
        bilinear(index_1, index_2, values, 0.3, 0.03)


# AGAINST OPENSTA

def test_hand_library_holds_the_table():
    table = cells_reader.read_cells_library(HAND_LIBRARY)["tables"]["handcell_inv", "A", "cell_rise"]
    assert table.index_1.tolist() == INDEX_1
    assert table.index_2.tolist() == INDEX_2
    assert table.values.tolist() == VALUES


@pytest.mark.parametrize("tr, load", [(0.065, 0.00325), (0.95, 0.125), (0.37, 0.0217), (0.2, 0.03)])
def test_opensta_looks_up_the_same_value(tmp_path, tr, load):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    (tmp_path / "top.v").write_text("module top (in, out);\n  input in;\n  output out;\n"
                                    "  handcell_inv u1 (.A(in), .Y(out));\nendmodule\n")
    (tmp_path / "lookup.tcl").write_text(
        f"read_liberty {HAND_LIBRARY}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        f"set_input_transition {tr} [get_ports in]\nset_load {load} [get_ports out]\n"
        f"report_dcalc -from u1/A -to u1/Y -digits 8\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(tmp_path / "lookup.tcl")],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output

    # the output rises on the falling input; its first table is cell_rise
    rising = output.split("A v -> Y ^", 1)[1]
    found = float(re.search(r"Table value = (\S+)", rising).group(1))
    # OpenSTA keeps its tables and axes in single precision
    assert math.isclose(found, bilinear(INDEX_1, INDEX_2, VALUES, tr, load), rel_tol=2e-6)
