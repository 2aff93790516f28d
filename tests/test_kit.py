import math
import os

import pytest

from samplecap import kit, liberty, pins

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# SMALL LIBERTY OF OUR OWN

def test_small_liberty():
    capacitances = kit.kit_pin_capacitances(os.path.join(CASES, "liberty_kit_small.lib"))
    assert capacitances == {
        "DM[2]": (0.002, 0.0022, 0.0018),
        "DM[1]": (0.003, 0.0033, 0.0027),
        "OUT": (0.01, 0.011, 0.009),
        "PAD": (1.5, None, None),
    }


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
    with pytest.raises(ValueError):
        kit.kit_liberty_path("nokit")


def test_missing_kit_file(tmp_path):
    with pytest.raises(liberty.LibertyError):
        kit.kit_pin_capacitances(tmp_path / "nokit.lib")


# REAL KIT

def test_real_kit_liberty():
    path = kit.kit_liberty_path("tt_025C_1v80")
    assert path.startswith(os.environ["PDK_ROOT"])
    capacitances = kit.kit_pin_capacitances(path)

    for pin in pins.PINS:
        capacitance, rise, fall = capacitances[pin.name]
        assert capacitance > 0, pin.name
        if rise is not None:
            assert min(rise, fall) <= capacitance <= max(rise, fall), pin.name
    assert all(value is not None for value in capacitances["DM[0]"])

    finding = kit.kit_finding({name: values[0] for name, values in capacitances.items()}, capacitances)
    assert finding["median_abs_error"] == 0.0
    assert finding["uncompared"] == []
