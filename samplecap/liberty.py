import bisect
import math
import os
import re

from . import pins as pin_table

POWER_PINS = ("VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSWITCH")
GROUND_PINS = ("VSSA", "VSSD", "VSSIO", "VSSIO_Q")

TYPICAL_TRANSITION = 0.1
CURVES = ("c_rise", "c_fall", "c1_rise", "c1_fall", "c2_rise", "c2_fall")
RECEIVER_TABLES = {
    "receiver_capacitance1_rise": "c1_rise",
    "receiver_capacitance1_fall": "c1_fall",
    "receiver_capacitance2_rise": "c2_rise",
    "receiver_capacitance2_fall": "c2_fall",
}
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


class LibertyError(ValueError):
    pass


# KIT FILES

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set, so the kit's LEF and Liberty cannot be found")
    return root


def kit_lef_path():
    return os.path.join(pdk_root(), "sky130A", "libs.ref", "sky130_fd_io", "lef", "sky130_fd_io.lef")


def cell_area(lef_path=None, cell=pin_table.CELL):
    lef_path = lef_path or kit_lef_path()
    try:
        with open(lef_path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read the kit LEF {lef_path}: {error}") from error

    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise LibertyError(f"MACRO {cell} not found in {lef_path}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise LibertyError(f"MACRO {cell} in {lef_path} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# WRITING

def number(value):
    return format(float(value), ".6g")


def number_list(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def checked_value(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {value!r} is not a number")
    if math.isnan(value) or math.isinf(value):
        raise ValueError(f"{where}: {value!r} is not finite")
    if value < 0:
        raise ValueError(f"{where}: {value!r} is negative")
    return float(value)


def checked_library(library):
    missing = [key for key in LIBRARY_KEYS if key not in library]
    if missing:
        raise ValueError(f"library lacks {', '.join(missing)}")

    for key in ("vccd", "vddio"):
        checked_value(library[key], key)
    temp = library["temp"]
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"temp: {temp!r} is not a finite number")

    index = list(library["index"])
    if not index:
        raise ValueError("index is empty")
    index = [checked_value(value, f"index[{position}]") for position, value in enumerate(index)]
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ValueError(f"index is not strictly increasing: {index}")
    typical = [position for position, value in enumerate(index)
               if math.isclose(value, TYPICAL_TRANSITION, rel_tol=1e-9)]
    if not typical:
        raise ValueError(f"index lacks the typical transition {TYPICAL_TRANSITION} ns")

    curves = {}
    for name, pin in library["pins"].items():
        if name not in pin_table.PIN_BY_NAME:
            raise ValueError(f"pin {name} is not in the pin table")
        for curve in CURVES:
            if curve not in pin:
                raise ValueError(f"pin {name} lacks {curve}")
            values = list(pin[curve])
            if len(values) != len(index):
                raise ValueError(f"pin {name} {curve} has {len(values)} values for {len(index)} index points")
            curves[name, curve] = [checked_value(value, f"pin {name} {curve}[{position}]")
                                   for position, value in enumerate(values)]
    return index, typical[0], curves


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("\t" * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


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

    if figures is not None:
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
    area = cell_area()
    measured = {name: {curve: curves[name, curve] for curve in CURVES} for name in library["pins"]}
    corner = library["corner"]
    template = f"receiver_transition_{len(index)}"

    writer = Writer()
    writer.line(f"/* Generated by {library['generator']}, do not edit.")
    writer.line(f"   Corner {corner}, process {library['process']}, VCCD {number(library['vccd'])} V, "
                f"VDDIO {number(library['vddio'])} V, {number(library['temp'])} C. */")
    writer.open(f'library ("{library["name"]}")')

    # units and thresholds
    writer.attribute("delay_model", "table_lookup")
    writer.attribute("bus_naming_style", '"%s[%d]"')
    writer.attribute("time_unit", '"1ns"')
    writer.attribute("voltage_unit", '"1V"')
    writer.attribute("current_unit", '"1mA"')
    writer.attribute("pulling_resistance_unit", '"1kohm"')
    writer.attribute("leakage_power_unit", '"1nW"')
    writer.line("capacitive_load_unit (1, pf);")
    for edge in ("rise", "fall"):
        writer.attribute(f"input_threshold_pct_{edge}", "50")
        writer.attribute(f"output_threshold_pct_{edge}", "50")
        writer.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        writer.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    writer.attribute("slew_derate_from_library", "1")

    # operating point
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", number(library["temp"]))
    writer.attribute("nom_voltage", number(library["vccd"]))
    rails = {"vccd": library["vccd"], "vddio": library["vddio"], "0": 0.0}
    for supply in POWER_PINS + GROUND_PINS:
        writer.line(f"voltage_map ({supply}, {number(rails[pin_table.SUPPLY_NODES[supply]])});")
    writer.open(f'operating_conditions ("{corner}")')
    writer.attribute("process", "1")
    writer.attribute("temperature", number(library["temp"]))
    writer.attribute("voltage", number(library["vccd"]))
    writer.close()
    writer.attribute("default_operating_conditions", f'"{corner}"')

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
                measured_pin(writer, bit, measured.get(bit), index, typical, template)
            writer.close()
        elif port in pin_table.PIN_BY_NAME:
            measured_pin(writer, port, measured.get(port), index, typical, template)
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
    text = render_library(library)
    path = os.fspath(path)
    partial = path + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, path)


# TOKENS

PUNCTUATION = "{}():;,"
WORD = re.compile(r'[^\s{}():;,"\\]+')


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    length = len(text)
    while position < length:
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
        elif character.isspace():
            position += 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif character == "\\":
            # line continuation: a backslash followed only by blanks up to the line end
            rest = re.compile(r"\\[ \t\r]*\n").match(text, position)
            if not rest:
                raise LibertyError(f"{path}:{line}: stray backslash")
            line += 1
            position = rest.end()
        elif character == '"':
            end = position + 1
            while end < length and text[end] != '"':
                if text[end] == "\\" and end + 1 < length:
                    end += 1
                end += 1
            if end >= length:
                raise LibertyError(f"{path}:{line}: string never closed")
            value = re.sub(r"\\[ \t\r]*\n", "", text[position + 1:end])
            tokens.append(("string", value, line))
            line += text.count("\n", position, end)
            position = end + 1
        elif character in PUNCTUATION:
            tokens.append((character, character, line))
            position += 1
        else:
            word = WORD.match(text, position)
            tokens.append(("word", word.group(0), line))
            position = word.end()
    return tokens


# PARSING

class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def name(self):
        return str(self.arguments[0]) if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def token_value(token):
    kind, text, _ = token
    if kind == "word":
        try:
            return float(text)
        except ValueError:
            return text
    return text


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.position = 0
        self.path = path

    def fail(self, message):
        if self.position < len(self.tokens):
            line = self.tokens[self.position][2]
        else:
            line = self.tokens[-1][2] if self.tokens else 0
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.position >= len(self.tokens):
            self.fail("the file ends inside a group, so its braces are unbalanced")
        return self.tokens[self.position]

    def take(self, kind=None):
        token = self.peek()
        if kind and token[0] != kind:
            self.fail(f"expected {kind!r}, found {token[1]!r}")
        self.position += 1
        return token

    def arguments(self):
        self.take("(")
        values = []
        if self.peek()[0] == ")":
            self.take(")")
            return values
        while True:
            token = self.take()
            if token[0] not in ("word", "string"):
                self.fail(f"expected a value, found {token[1]!r}")
            values.append(token_value(token))
            separator = self.take()
            if separator[0] == ")":
                return values
            if separator[0] != ",":
                self.fail(f"expected ',' or ')', found {separator[1]!r}")

    def statement(self, parent):
        name_token = self.take()
        if name_token[0] != "word":
            self.fail(f"expected an attribute or group name, found {name_token[1]!r}")
        name = name_token[1]
        following = self.peek()

        if following[0] == ":":
            self.take(":")
            value = self.take()
            if value[0] not in ("word", "string"):
                self.fail(f"attribute {name} has no value")
            self.take(";")
            parent.attributes[name] = token_value(value)
            return

        if following[0] != "(":
            self.position -= 1
            self.fail(f"cannot parse statement beginning {name!r}")
        arguments = self.arguments()
        if self.position < len(self.tokens) and self.peek()[0] == "{":
            self.take("{")
            group = Group(name, arguments)
            while self.peek()[0] != "}":
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
            return
        self.take(";")
        parent.complex.setdefault(name, []).append(arguments)

    def library(self):
        root = Group("", [])
        if not self.tokens:
            raise LibertyError(f"{self.path}: empty file")
        self.statement(root)
        if self.position != len(self.tokens):
            self.fail("text after the library group")
        if len(root.groups) != 1 or root.groups[0].kind != "library":
            raise LibertyError(f"{self.path}: the file does not hold one library group")
        return root.groups[0]


def parse_file(path):
    path = os.fspath(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    return Parser(tokenize(text, path), path).library()


# LIBRARY CONTENTS

def float_list(value, where):
    try:
        return [float(item) for item in str(value).replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"{where}: {value!r} is not a list of numbers") from error


def receiver_table(group, templates, where):
    index = group.complex.get("index_1")
    if index:
        index = float_list(index[-1][0], where)
    else:
        index = templates.get(group.name())
        if index is None:
            raise LibertyError(f"{where}: no index_1 and no template {group.name()!r}")
    values = group.complex.get("values")
    if not values or len(values[-1]) != 1:
        raise LibertyError(f"{where}: values must be one row")
    values = float_list(values[-1][0], where)
    if len(values) != len(index):
        raise LibertyError(f"{where}: {len(values)} values for {len(index)} index points")
    return {"index": index, "values": values}


def pin_contents(group, templates, where, bus=None):
    receiver = {}
    for holder in group.children("receiver_capacitance"):
        for table in holder.groups:
            receiver[table.kind] = receiver_table(table, templates, f"{where} {table.kind}")
    return {"attributes": dict(group.attributes), "complex": dict(group.complex),
            "receiver": receiver, "bus": bus}


def read_library(path):
    library = parse_file(path)
    path = os.fspath(path)

    templates = {}
    for template in library.children("lu_table_template"):
        index = template.complex.get("index_1")
        if index:
            templates[template.name()] = float_list(index[-1][0], f"{path} template {template.name()}")

    cells = {}
    for cell in library.children("cell"):
        pins = {}
        for group in cell.groups:
            if group.kind == "pin":
                pins[group.name()] = pin_contents(group, templates, f"{path} pin {group.name()}")
            elif group.kind == "bus":
                for member in group.children("pin"):
                    contents = pin_contents(member, templates, f"{path} pin {member.name()}", group.name())
                    contents["attributes"] = dict(group.attributes, **contents["attributes"])
                    pins[member.name()] = contents
        pg_pins = {group.name(): dict(group.attributes) for group in cell.children("pg_pin")}
        cells[cell.name()] = {"attributes": dict(cell.attributes), "pins": pins, "pg_pins": pg_pins}

    voltage_map = {}
    for arguments in library.complex.get("voltage_map", []):
        if len(arguments) != 2 or not isinstance(arguments[1], float):
            raise LibertyError(f"{path}: voltage_map {arguments} is not a name and a voltage")
        voltage_map[str(arguments[0])] = arguments[1]

    return {"name": library.name(), "attributes": dict(library.attributes),
            "complex": dict(library.complex), "voltage_map": voltage_map,
            "templates": templates, "cells": cells}


# FIGURES

def interpolate(index, values, x):
    if len(index) != len(values) or not index:
        raise ValueError(f"{len(index)} index points for {len(values)} values")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ValueError("index is not strictly increasing")
    if not index[0] <= x <= index[-1]:
        raise ValueError(f"{x} is outside the index {index[0]} to {index[-1]}")

    upper = bisect.bisect_left(index, x)
    if index[upper] == x:
        return float(values[upper])
    lower = upper - 1
    fraction = (x - index[lower]) / (index[upper] - index[lower])
    return float(values[lower] + fraction * (values[upper] - values[lower]))


def pin_figures(parsed, pin, cell=pin_table.CELL):
    if cell not in parsed["cells"]:
        raise LibertyError(f"cell {cell} not in library {parsed['name']}")
    pins = parsed["cells"][cell]["pins"]
    if pin not in pins:
        raise LibertyError(f"pin {pin} not in cell {cell}")
    attributes = pins[pin]["attributes"]
    complex_attributes = pins[pin]["complex"]

    figures = {}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if not isinstance(attributes.get(name), float):
            raise LibertyError(f"pin {pin} has no numeric {name}")
        figures[name] = attributes[name]
    for name in ("rise_capacitance_range", "fall_capacitance_range"):
        ranges = complex_attributes.get(name)
        if not ranges or len(ranges[-1]) != 2 or not all(isinstance(value, float) for value in ranges[-1]):
            raise LibertyError(f"pin {pin} has no {name} of two numbers")
        figures[name] = tuple(ranges[-1])
    for table in RECEIVER_TABLES:
        if table not in pins[pin]["receiver"]:
            raise LibertyError(f"pin {pin} has no {table}")
        figures[table] = pins[pin]["receiver"][table]
    return figures
