import math
import numbers
import re

from samplecap.corners import Corner
from samplecap.liberty.header import WriteError, Writer, number, number_list, open_library, write_text

LIBRARY_KEYS = ("name", "corner", "generator", "cells")
CELL_KEYS = ("name", "area", "output", "function", "max_capacitance", "pins", "leakage", "arcs")
PIN_KEYS = ("rise_capacitance", "fall_capacitance")
LEAKAGE_KEYS = ("when", "value")
ARC_KEYS = ("related_pin", "sense", "when", "index_1", "index_2", "tables")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")    # ns
POWER_TABLES = ("rise_power", "fall_power")                                        # pJ, may be negative
# a slow input into a light load crosses its 50 percent point after the output does
SIGNED_TABLES = POWER_TABLES + ("cell_rise", "cell_fall")
SENSES = ("positive_unate", "negative_unate", "non_unate")

MAX_TRANSITION = 1.5               # ns, the slew up to which the pad is characterised
POWER, GROUND, NWELL, PWELL = "VPWR", "VGND", "VPB", "VNB"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
LITERAL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)$")


# CHECKS

def checked_number(value, where, negative=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise WriteError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise WriteError(f"{where}: {value!r} is not finite")
    if value < 0 and not negative:
        raise WriteError(f"{where}: {value!r} is negative")
    return value


def checked_keys(entry, keys, where):
    if not isinstance(entry, dict):
        raise WriteError(f"{where}: expected a mapping, found {type(entry).__name__}")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise WriteError(f"{where} lacks {', '.join(missing)}")


def checked_name(value, where):
    if not isinstance(value, str) or not NAME.match(value):
        raise WriteError(f"{where}: {value!r} is not a cell or pin name")
    return value


def checked_index(values, where):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise WriteError(f"{where}: {values!r} is not a list")
    values = [checked_number(value, f"{where}[{position}]") for position, value in enumerate(values)]
    if len(values) < 2:
        raise WriteError(f"{where} has {len(values)} points, a table needs two or more")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise WriteError(f"{where} is not strictly increasing: {values}")
    return values


def checked_table(rows, index_1, index_2, where, negative):
    if isinstance(rows, (str, bytes)) or not hasattr(rows, "__iter__"):
        raise WriteError(f"{where}: {rows!r} is not a list of rows")
    rows = list(rows)
    if len(rows) != len(index_1):
        raise WriteError(f"{where} has {len(rows)} rows for {len(index_1)} index_1 points")
    checked = []
    for row_number, row in enumerate(rows):
        if isinstance(row, (str, bytes)) or not hasattr(row, "__iter__"):
            raise WriteError(f"{where} row {row_number}: {row!r} is not a list")
        row = list(row)
        if len(row) != len(index_2):
            raise WriteError(f"{where} row {row_number} has {len(row)} values for {len(index_2)} "
                             f"index_2 points")
        checked.append([checked_number(value, f"{where}[{row_number}][{column}]", negative)
                        for column, value in enumerate(row)])
    return checked


def condition_literals(when, inputs, where):
    """The (pin, level) pairs of a condition written as literals joined by &, such as A&!B."""
    if not isinstance(when, str):
        raise WriteError(f"{where}: when {when!r} is not a condition")
    literals = []
    for term in when.split("&"):
        match = LITERAL.match(term.strip())
        if not match:
            raise WriteError(f"{where}: when {when!r} is not a conjunction of input levels")
        pin = match.group(2)
        if pin not in inputs:
            raise WriteError(f"{where}: when {when!r} names {pin}, which is not an input")
        literals.append((pin, 0 if match.group(1) else 1))
    if len({pin for pin, _ in literals}) != len(literals):
        raise WriteError(f"{where}: when {when!r} names a pin twice")
    return literals


def sdf_condition(literals):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in literals)


def checked_arc(arc, cell, inputs, where):
    checked_keys(arc, ARC_KEYS, where)
    related = arc["related_pin"]
    if related not in inputs:
        raise WriteError(f"{where}: related_pin {related!r} is not an input of {cell}")
    where = f"{where} from {related}"
    if arc["sense"] not in SENSES:
        raise WriteError(f"{where}: sense {arc['sense']!r} is not one of {', '.join(SENSES)}")
    literals = None
    if arc["when"] is not None:
        literals = condition_literals(arc["when"], inputs, where)
        if related in [pin for pin, _ in literals]:
            raise WriteError(f"{where}: when {arc['when']!r} holds the related pin")

    index_1 = checked_index(arc["index_1"], f"{where} index_1")
    index_2 = checked_index(arc["index_2"], f"{where} index_2")
    checked_keys(arc["tables"], DELAY_TABLES + POWER_TABLES, f"{where} tables")
    tables = {}
    for name in DELAY_TABLES + POWER_TABLES:
        tables[name] = checked_table(arc["tables"][name], index_1, index_2, f"{where} {name}",
                                     negative=name in SIGNED_TABLES)
    return {"related_pin": related, "sense": arc["sense"], "when": arc["when"],
            "sdf_cond": sdf_condition(literals) if literals else None,
            "index_1": index_1, "index_2": index_2, "tables": tables}


def checked_cell(cell, where):
    checked_keys(cell, CELL_KEYS, where)
    name = checked_name(cell["name"], f"{where} name")
    where = f"cell {name}"
    output = checked_name(cell["output"], f"{where} output")
    if not isinstance(cell["function"], str) or not cell["function"].strip():
        raise WriteError(f"{where}: function {cell['function']!r} is not a Boolean expression")

    if not isinstance(cell["pins"], dict) or not cell["pins"]:
        raise WriteError(f"{where}: pins must map every input to its capacitances")
    pins = {}
    for pin, figures in cell["pins"].items():
        checked_name(pin, f"{where} pin")
        if pin == output:
            raise WriteError(f"{where}: pin {pin} is both input and output")
        checked_keys(figures, PIN_KEYS, f"{where} pin {pin}")
        pins[pin] = {key: checked_number(figures[key], f"{where} pin {pin} {key}") for key in PIN_KEYS}

    if not isinstance(cell["leakage"], (list, tuple)) or not cell["leakage"]:
        raise WriteError(f"{where}: leakage must list one or more states")
    leakage = []
    for position, state in enumerate(cell["leakage"]):
        checked_keys(state, LEAKAGE_KEYS, f"{where} leakage[{position}]")
        condition_literals(state["when"], pins, f"{where} leakage[{position}]")
        if state["when"] in [when for when, _ in leakage]:
            raise WriteError(f"{where}: leakage state {state['when']!r} given twice")
        leakage.append((state["when"], checked_number(state["value"], f"{where} leakage {state['when']}")))

    if not isinstance(cell["arcs"], (list, tuple)) or not cell["arcs"]:
        raise WriteError(f"{where}: arcs must list one or more arcs")
    arcs = [checked_arc(arc, name, pins, f"{where} arc {position}")
            for position, arc in enumerate(cell["arcs"])]
    # the reader keys a table by cell, related pin and table name
    related = [arc["related_pin"] for arc in arcs]
    repeated = sorted({pin for pin in related if related.count(pin) > 1})
    if repeated:
        raise WriteError(f"{where}: more than one arc from {', '.join(repeated)}")

    return {"name": name, "area": checked_number(cell["area"], f"{where} area"), "output": output,
            "function": cell["function"],
            "max_capacitance": checked_number(cell["max_capacitance"], f"{where} max_capacitance"),
            "pins": pins, "leakage": leakage, "arcs": arcs}


def checked_library(library):
    checked_keys(library, LIBRARY_KEYS, "library")
    checked_name(library["name"], "library name")
    corner = library["corner"]
    if not isinstance(corner, Corner):
        raise WriteError(f"library corner: {corner!r} is not a samplecap.corners.Corner")
    checked_number(corner.vccd, f"corner {corner.name} vccd")
    checked_number(corner.temp, f"corner {corner.name} temp", negative=True)
    if not isinstance(library["generator"], str) or not library["generator"].strip():
        raise WriteError(f"library generator: {library['generator']!r} is not a command")

    if not isinstance(library["cells"], (list, tuple)) or not library["cells"]:
        raise WriteError("library cells must list one or more cells")
    cells = [checked_cell(cell, f"library cell {position}")
             for position, cell in enumerate(library["cells"])]
    names = [cell["name"] for cell in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WriteError(f"cells given twice: {', '.join(repeated)}")
    return cells


# WRITING

def template_name(kind, rows, columns):
    return f"{kind}_{rows}x{columns}"


def table(writer, name, template, index_1, index_2, rows):
    writer.open(f"{name} ({template})")
    writer.line(f"index_1 ({number_list(index_1)});")
    writer.line(f"index_2 ({number_list(index_2)});")
    if len(rows) == 1:
        writer.line(f"values ({number_list(rows[0])});")
    else:
        writer.line(f"values ({number_list(rows[0])}, \\")
        writer.depth += 1
        for row in rows[1:-1]:
            writer.line(f"{number_list(row)}, \\")
        writer.line(f"{number_list(rows[-1])});")
        writer.depth -= 1
    writer.close()


def pg_pin(writer, name, pg_type, bias=None):
    writer.open(f"pg_pin ({name})")
    writer.attribute("voltage_name", name)
    writer.attribute("pg_type", pg_type)
    if bias:
        writer.attribute("related_bias_pin", bias)
    writer.close()


def write_cell(writer, cell):
    writer.open(f'cell ("{cell["name"]}")')
    writer.attribute("area", number(cell["area"]))
    values = [value for _, value in cell["leakage"]]
    writer.attribute("cell_leakage_power", number(sum(values) / len(values)))
    for when, value in cell["leakage"]:
        writer.open("leakage_power ()")
        writer.attribute("when", f'"{when}"')
        writer.attribute("value", number(value))
        writer.close()

    pg_pin(writer, POWER, "primary_power", NWELL)
    pg_pin(writer, GROUND, "primary_ground", PWELL)
    pg_pin(writer, NWELL, "nwell")
    pg_pin(writer, PWELL, "pwell")

    # inputs
    for name, figures in cell["pins"].items():
        writer.open(f'pin ("{name}")')
        writer.attribute("direction", "input")
        rise, fall = figures["rise_capacitance"], figures["fall_capacitance"]
        writer.attribute("capacitance", number((rise + fall) / 2))
        writer.attribute("rise_capacitance", number(rise))
        writer.attribute("fall_capacitance", number(fall))
        writer.attribute("max_transition", number(MAX_TRANSITION))
        writer.attribute("related_power_pin", POWER)
        writer.attribute("related_ground_pin", GROUND)
        writer.close()

    # output
    writer.open(f'pin ("{cell["output"]}")')
    writer.attribute("direction", "output")
    writer.attribute("function", f'"{cell["function"]}"')
    writer.attribute("max_capacitance", number(cell["max_capacitance"]))
    writer.attribute("max_transition", number(MAX_TRANSITION))
    writer.attribute("related_power_pin", POWER)
    writer.attribute("related_ground_pin", GROUND)
    for arc in cell["arcs"]:
        delay = template_name("delay", len(arc["index_1"]), len(arc["index_2"]))
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{arc["related_pin"]}"')
        writer.attribute("timing_sense", arc["sense"])
        writer.attribute("timing_type", "combinational")
        if arc["when"] is not None:
            writer.attribute("when", f'"{arc["when"]}"')
            writer.attribute("sdf_cond", f'"{arc["sdf_cond"]}"')
        for name in DELAY_TABLES:
            table(writer, name, delay, arc["index_1"], arc["index_2"], arc["tables"][name])
        writer.close()
    for arc in cell["arcs"]:
        power = template_name("power", len(arc["index_1"]), len(arc["index_2"]))
        writer.open("internal_power ()")
        writer.attribute("related_pin", f'"{arc["related_pin"]}"')
        if arc["when"] is not None:
            writer.attribute("when", f'"{arc["when"]}"')
        for name in POWER_TABLES:
            table(writer, name, power, arc["index_1"], arc["index_2"], arc["tables"][name])
        writer.close()
    writer.close()
    writer.close()


def render_cells_library(library):
    cells = checked_library(library)
    corner = library["corner"]

    writer = Writer()
    open_library(writer, library["name"], library["generator"],
                 f"Corner {corner.name}, process {corner.process}, VDD {number(corner.vccd)} V, "
                 f"{number(corner.temp)} C.",
                 corner.name, corner.vccd, corner.temp,
                 [(POWER, corner.vccd), (GROUND, 0.0), (NWELL, corner.vccd), (PWELL, 0.0)])

    # templates, one of each kind per table size
    # Their index only counts the points, as the kit's templates do. Every table states its own
    # index_1 and index_2, which the tools and our reader take instead.
    sizes = dict.fromkeys((len(arc["index_1"]), len(arc["index_2"]))
                          for cell in cells for arc in cell["arcs"])
    for kind, group in (("delay", "lu_table_template"), ("power", "power_lut_template")):
        for rows, columns in sizes:
            writer.open(f"{group} ({template_name(kind, rows, columns)})")
            writer.attribute("variable_1", "input_net_transition")
            writer.attribute("variable_2", "total_output_net_capacitance")
            writer.line(f"index_1 ({number_list(range(1, rows + 1))});")
            writer.line(f"index_2 ({number_list(range(1, columns + 1))});")
            writer.close()

    for cell in cells:
        write_cell(writer, cell)
    writer.close()
    return writer.text()


def write_cells_library(library, path):
    write_text(render_cells_library(library), path)
