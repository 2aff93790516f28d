import math

from samplecap import kit
from samplecap.pad import pins as pin_table
from samplecap.liberty.header import (PRINT_DIGITS, WriteError, Writer, number, number_list, open_library,
                                      write_text)
from samplecap.liberty.reader import RECEIVER_TABLES

POWER_PINS = ("VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSWITCH")
GROUND_PINS = ("VSSA", "VSSD", "VSSIO", "VSSIO_Q")

TYPICAL_TRANSITION = 0.1
CURVES = ("c_rise", "c_fall", "c1_rise", "c1_fall", "c2_rise", "c2_fall")
LIBRARY_KEYS = ("name", "corner", "process", "vccd", "vddio", "temp", "generator", "index", "pins")

DM_BUS = "DM"
DM_TYPE = "sky130_fd_io__top_gpiov2_dm_bus"
DM_BITS = ("DM[2]", "DM[1]", "DM[0]")

# signal ports outside the measured table: direction, power, ground, function
OTHER_PORTS = {
    "IN": ("output", "VCCHIB", "VSSD", "(PAD & !INP_DIS)"),
    "IN_H": ("output", "VDDIO_Q", "VSSD", "(PAD & !INP_DIS)"),
    "TIE_HI_ESD": ("output", "VDDIO", "VSSIO", None),
    "TIE_LO_ESD": ("output", "VDDIO", "VSSIO", None),
    "AMUXBUS_A": ("inout", "VDDA", "VSSA", None),
    "AMUXBUS_B": ("inout", "VDDA", "VSSA", None),
    "PAD_A_NOESD_H": ("inout", "VDDIO", "VSSIO", None),
    "PAD_A_ESD_0_H": ("inout", "VDDIO", "VSSIO", None),
    "PAD_A_ESD_1_H": ("inout", "VDDIO", "VSSIO", None),
}


# WRITING

def checked_value(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise WriteError(f"{where}: {value!r} is not a number")
    if math.isnan(value) or math.isinf(value):
        raise WriteError(f"{where}: {value!r} is not finite")
    if value < 0:
        raise WriteError(f"{where}: {value!r} is negative")
    return float(value)


def checked_library(library):
    missing = [key for key in LIBRARY_KEYS if key not in library]
    if missing:
        raise WriteError(f"library lacks {', '.join(missing)}")

    for key in ("vccd", "vddio"):
        checked_value(library[key], key)
    temp = library["temp"]
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise WriteError(f"temp: {temp!r} is not a finite number")

    index = list(library["index"])
    if not index:
        raise WriteError("index is empty")
    index = [checked_value(value, f"index[{position}]") for position, value in enumerate(index)]
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise WriteError(f"index is not strictly increasing: {index}")
    typical = [position for position, value in enumerate(index)
               if math.isclose(value, TYPICAL_TRANSITION, rel_tol=1e-9)]
    if not typical:
        raise WriteError(f"index lacks the typical transition {TYPICAL_TRANSITION} ns")

    # a measured pin is never written with direction only
    absent = [name for name in pin_table.DRIVEN if name not in library["pins"]]
    if absent:
        raise WriteError(f"measured pins without figures: {', '.join(absent)}")
    curves = {}
    for name, pin in library["pins"].items():
        if name not in pin_table.PIN_BY_NAME:
            raise WriteError(f"pin {name} is not in the pin table")
        for curve in CURVES:
            if curve not in pin:
                raise WriteError(f"pin {name} lacks {curve}")
            values = list(pin[curve])
            if len(values) != len(index):
                raise WriteError(f"pin {name} {curve} has {len(values)} values for {len(index)} index points")
            curves[name, curve] = [checked_value(value, f"pin {name} {curve}[{position}]")
                                   for position, value in enumerate(values)]
    return index, typical[0], curves


def pin_head(writer, name, direction, power, ground):
    writer.open(f'pin ("{name}")')
    writer.attribute("direction", direction)
    writer.attribute("related_power_pin", power)
    writer.attribute("related_ground_pin", ground)


def measured_pin(writer, name, figures, index, typical, template):
    pin = pin_table.PIN_BY_NAME[name]
    direction = "inout" if pin.pin_class == "pad" else "input"
    pin_head(writer, name, direction, pin.power_pin, pin.ground_pin)
    if name == "PAD":
        writer.attribute("is_pad", "true")
        writer.attribute("function", '"OUT"')
        writer.attribute("three_state", '"OE_N"')

    rise = figures["c_rise"]
    fall = figures["c_fall"]
    writer.attribute("capacitance", number((rise[typical] + fall[typical]) / 2))
    writer.attribute("rise_capacitance", number(rise[typical]))
    writer.attribute("fall_capacitance", number(fall[typical]))
    writer.line(f"rise_capacitance_range ({number(min(rise))}, {number(max(rise))});")
    writer.line(f"fall_capacitance_range ({number(min(fall))}, {number(max(fall))});")

    writer.open("receiver_capacitance ()")
    for table, curve in RECEIVER_TABLES.items():
        writer.open(f"{table} ({template})")
        writer.line(f"index_1 ({number_list(index)});")
        writer.line(f"values ({number_list(figures[curve])});")
        writer.close()
    writer.close()
    writer.close()


def render_library(library):
    index, typical, curves = checked_library(library)
    area = kit.cell_area()
    measured = {name: {curve: curves[name, curve] for curve in CURVES} for name in library["pins"]}
    corner = library["corner"]
    template = f"receiver_transition_{len(index)}"

    rails = {"vccd": library["vccd"], "vddio": library["vddio"], "0": 0.0}
    voltage_map = [(supply, rails[pin_table.SUPPLY_NODES[supply]]) for supply in POWER_PINS + GROUND_PINS]
    writer = Writer()
    open_library(writer, library["name"], library["generator"],
                 f"Corner {corner}, process {library['process']}, VCCD {number(library['vccd'])} V, "
                 f"VDDIO {number(library['vddio'])} V, {number(library['temp'])} C.",
                 corner, library["vccd"], library["temp"], voltage_map)

    writer.open(f"lu_table_template ({template})")
    writer.attribute("variable_1", "input_net_transition")
    writer.line(f"index_1 ({number_list(index)});")
    writer.close()

    writer.open(f"type ({DM_TYPE})")
    writer.attribute("base_type", "array")
    writer.attribute("data_type", "bit")
    writer.attribute("bit_width", "3")
    writer.attribute("bit_from", "2")
    writer.attribute("bit_to", "0")
    writer.attribute("downto", "true")
    writer.close()

    # cell
    writer.open(f'cell ("{pin_table.CELL}")')
    writer.attribute("area", number(area))
    writer.attribute("pad_cell", "true")
    writer.attribute("dont_touch", "true")
    writer.attribute("dont_use", "true")

    for supply in POWER_PINS + GROUND_PINS:
        writer.open(f"pg_pin ({supply})")
        writer.attribute("voltage_name", supply)
        writer.attribute("pg_type", "primary_power" if supply in POWER_PINS else "primary_ground")
        writer.close()

    for port in pin_table.PORTS:
        if port in pin_table.SUPPLY_NODES or port in DM_BITS[1:]:
            continue
        if port == DM_BITS[0]:
            writer.open(f"bus ({DM_BUS})")
            writer.attribute("bus_type", DM_TYPE)
            writer.attribute("direction", "input")
            for bit in DM_BITS:
                measured_pin(writer, bit, measured[bit], index, typical, template)
            writer.close()
        elif port in pin_table.PIN_BY_NAME:
            measured_pin(writer, port, measured[port], index, typical, template)
        else:
            direction, power, ground, function = OTHER_PORTS[port]
            pin_head(writer, port, direction, power, ground)
            if function:
                writer.attribute("function", f'"{function}"')
            writer.close()

    writer.close()
    writer.close()
    return writer.text()


def write_library(library, path):
    write_text(render_library(library), path)
