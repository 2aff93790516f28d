import math
import os
import re

import pytest

from samplecap import kit
from samplecap.liberty import reader as liberty_reader
from samplecap.pad import pins

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

PIN_START = re.compile(r'^\s*pin\s*\(\s*"?([^")]+?)"?\s*\)\s*\{')
CAPACITANCE = re.compile(r"^\s*(capacitance|rise_capacitance|fall_capacitance)\s*:\s*([-+0-9.eE]+)\s*;")


def line_capacitances(path):
    """The pin groups' capacitance lines, read line by line with no Liberty parser."""
    found = {}
    pin = None
    with open(path) as handle:
        for line in handle:
            start = PIN_START.match(line)
            if start:
                pin = start.group(1)
                continue
            value = CAPACITANCE.match(line)
            if value and pin is not None:
                found.setdefault(pin, {})[value.group(1)] = float(value.group(2))
    return {name: tuple(values.get(key) for key in ("capacitance", "rise_capacitance", "fall_capacitance"))
            for name, values in found.items()}


# SMALL LIBERTY OF OUR OWN

def test_small_liberty():
    path = os.path.join(CASES, "liberty_kit_small.lib")
    capacitances = kit.kit_pin_capacitances(path)
    assert capacitances == {
        "DM[2]": (0.0042, 0.0045, 0.0039),
        "DM[1]": (0.0031, 0.0034, 0.0028),
        "OUT": (0.0125, 0.0131, 0.0119),
        "PAD": (2.25, None, None),
    }
    assert capacitances == line_capacitances(path)


def test_finding():
    kit_values = {"OUT": (0.01, 0.011, 0.009), "OE_N": (0.02, None, None), "PAD": (1.5, None, None),
                  "HLD_OVR": (0.004, 0.0041, 0.0039)}
    ours = {"OUT": 0.011, "OE_N": 0.017, "PAD": 1.8, "HLD_OVR": 0.004, "SLOW": 0.01}
    finding = kit.kit_finding(ours, kit_values)

    assert sorted(finding["errors"]) == ["HLD_OVR", "OE_N", "OUT", "PAD"]
    assert math.isclose(finding["errors"]["OUT"], 0.1)
    assert math.isclose(finding["errors"]["OE_N"], -0.15)
    assert math.isclose(finding["errors"]["PAD"], 0.2)
    assert finding["errors"]["HLD_OVR"] == 0.0
    assert math.isclose(finding["median_abs_error"], 0.125)
    assert finding["uncompared"] == ["SLOW"]


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="no kit Liberty is known for corner nokit"):
        kit.kit_liberty_path("nokit")


def test_missing_kit_file(tmp_path):
    with pytest.raises(liberty_reader.LibertyError, match="cannot read .*nokit.lib"):
        kit.kit_pin_capacitances(tmp_path / "nokit.lib")


# REAL KIT

def test_real_kit_liberty():
    path = kit.kit_liberty_path("tt_025C_1v80")
    assert path.startswith(kit.pdk_root())
    capacitances = kit.kit_pin_capacitances(path)

    for pin in pins.PINS:
        capacitance, rise, fall = capacitances[pin.name]
        assert capacitance > 0, pin.name
        if rise is not None:
            assert min(rise, fall) <= capacitance <= max(rise, fall), pin.name
    assert all(value is not None for value in capacitances["DM[0]"])

    # a second reading of the same file
    assert capacitances == line_capacitances(path)
    assert len(capacitances) > len(pins.PINS)

    # every pin 10 percent above the kit
    ours = {name: 1.1 * values[0] for name, values in capacitances.items()}
    finding = kit.kit_finding(ours, capacitances)
    assert sorted(finding["errors"]) == sorted(capacitances)
    assert finding["median_abs_error"] == pytest.approx(0.1, rel=1e-12)
    assert finding["uncompared"] == []


# CORNERS AT WHICH THE KIT SHIPS PAD LIBERTY

def test_every_pin_is_compared_where_the_kit_vddio_is_ours():
    assert kit.compared_pins("tt_025C_1v80") == list(pins.DRIVEN)


@pytest.mark.parametrize("corner", ["ss_100C_1v40", "ff_n40C_1v95"])
def test_only_core_pins_are_compared_where_the_kit_vddio_differs(corner):
    compared = kit.compared_pins(corner)
    assert compared == [pin.name for pin in pins.PINS if pin.pin_class == "core"]
    assert "PAD" not in compared and "ENABLE_H" not in compared and "OUT" in compared
    assert kit.KIT_VDDIO[corner] != 3.3


def test_a_corner_without_kit_liberty_has_no_compared_pins():
    with pytest.raises(kit.KitError, match="no kit Liberty is known for corner tt_025C_1v40"):
        kit.compared_pins("tt_025C_1v40")


@pytest.mark.parametrize("corner", ["ss_100C_1v40", "ff_n40C_1v95"])
def test_kit_files_of_the_slow_and_fast_corners_hold_every_core_pin(corner):
    path = kit.kit_liberty_path(corner)
    vddio = f"{kit.KIT_VDDIO[corner]:.2f}".replace(".", "v")
    assert path.endswith(f"_{vddio}.lib")
    capacitances = kit.kit_pin_capacitances(path)
    assert all(capacitances[pin][0] > 0 for pin in kit.compared_pins(corner))
