import os
import tomllib
from dataclasses import dataclass

from samplecap.paths import ROOT

CELL = "sky130_fd_io__top_gpiov2"

# port order of the kit's subcircuit
PORTS = (
    "AMUXBUS_A", "AMUXBUS_B", "ANALOG_EN", "ANALOG_POL", "ANALOG_SEL", "DM[2]", "DM[1]", "DM[0]",
    "ENABLE_H", "ENABLE_INP_H", "ENABLE_VDDA_H", "ENABLE_VDDIO", "ENABLE_VSWITCH_H", "HLD_H_N",
    "HLD_OVR", "IB_MODE_SEL", "IN", "IN_H", "INP_DIS", "OE_N", "OUT", "PAD", "PAD_A_ESD_0_H",
    "PAD_A_ESD_1_H", "PAD_A_NOESD_H", "SLOW", "TIE_HI_ESD", "TIE_LO_ESD", "VCCD", "VCCHIB",
    "VDDA", "VDDIO", "VDDIO_Q", "VSSA", "VSSD", "VSSIO", "VSSIO_Q", "VSWITCH", "VTRIP_SEL",
)

SUPPLY_NODES = {
    "VCCD": "vccd", "VCCHIB": "vccd", "VDDA": "vddio", "VDDIO": "vddio", "VDDIO_Q": "vddio",
    "VSWITCH": "vddio", "VSSA": "0", "VSSD": "0", "VSSIO": "0", "VSSIO_Q": "0",
}

# outputs and analog inouts left on their own nodes
OPEN_NODES = ("AMUXBUS_A", "AMUXBUS_B", "IN", "IN_H", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H",
              "PAD_A_NOESD_H", "TIE_HI_ESD", "TIE_LO_ESD")


@dataclass(frozen=True)
class Pin:
    name: str
    pin_class: str      # core, hv or pad
    supply: str         # the rail that sets the swing
    power_pin: str      # related_power_pin
    ground_pin: str     # related_ground_pin


PINS = (
    Pin("OUT", "core", "vccd", "VCCHIB", "VSSD"),
    Pin("OE_N", "core", "vccd", "VCCHIB", "VSSD"),
    Pin("INP_DIS", "core", "vccd", "VCCD", "VSSD"),
    Pin("DM[2]", "core", "vccd", "VCCD", "VSSD"),
    Pin("DM[1]", "core", "vccd", "VCCD", "VSSD"),
    Pin("DM[0]", "core", "vccd", "VCCD", "VSSD"),
    Pin("SLOW", "core", "vccd", "VCCD", "VSSD"),
    Pin("VTRIP_SEL", "core", "vccd", "VCCD", "VSSD"),
    Pin("IB_MODE_SEL", "core", "vccd", "VCCD", "VSSD"),
    Pin("HLD_OVR", "core", "vccd", "VCCD", "VSSD"),
    Pin("ANALOG_EN", "core", "vccd", "VCCD", "VSSD"),
    Pin("ANALOG_POL", "core", "vccd", "VCCD", "VSSD"),
    Pin("ANALOG_SEL", "core", "vccd", "VCCD", "VSSD"),
    Pin("ENABLE_VDDIO", "core", "vccd", "VCCHIB", "VSSD"),
    Pin("ENABLE_H", "hv", "vddio", "VDDIO", "VSSIO"),
    Pin("ENABLE_INP_H", "hv", "vddio", "VDDIO", "VSSIO"),
    Pin("ENABLE_VDDA_H", "hv", "vddio", "VDDA", "VSSA"),
    Pin("ENABLE_VSWITCH_H", "hv", "vddio", "VSWITCH", "VSSA"),
    Pin("HLD_H_N", "hv", "vddio", "VDDIO", "VSSIO"),
    Pin("PAD", "pad", "vddio", "VDDIO", "VSSIO"),
)

PIN_BY_NAME = {pin.name: pin for pin in PINS}
DRIVEN = tuple(pin.name for pin in PINS)

SIDE_STATE_FILE = os.path.join(ROOT, "decks", "side_states.toml")


def load_states(path=SIDE_STATE_FILE):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for state, levels in table.items():
        missing = set(DRIVEN) - set(levels)
        unknown = set(levels) - set(DRIVEN)
        wrong = {pin: level for pin, level in levels.items() if level not in ("0", "vccd", "vddio")}
        if missing or unknown or wrong:
            raise ValueError(f"{path}: state {state}: missing {sorted(missing)}, "
                             f"unknown {sorted(unknown)}, bad levels {wrong}")
    return table


STATES = load_states()

# the state each pin class is written from
CLASS_STATE = {"core": "operating", "hv": "operating", "pad": "driver_off"}

# other side states, measured and printed only
SIDE_STATES = (("OUT", "oe_n_high"), ("OE_N", "driver_off"))


def node(port):
    return port.lower().replace("[", "").replace("]", "")


def state_for(pin_name, state=None):
    return state or CLASS_STATE[PIN_BY_NAME[pin_name].pin_class]
