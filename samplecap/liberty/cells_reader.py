import math
import os
from typing import NamedTuple

import numpy as np

from samplecap.liberty.reader import LibertyError, float_list, parse_file

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")


class Table(NamedTuple):
    index_1: np.ndarray            # input transition, ns
    index_2: np.ndarray            # load, pF
    values: np.ndarray             # one row per index_1 point


# FIGURES

def figure(attributes, name, where):
    value = attributes.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise LibertyError(f"{where} has no numeric {name}")
    return value


def text(attributes, name, where):
    value = attributes.get(name)
    if not isinstance(value, str) or not value:
        raise LibertyError(f"{where} has no {name}")
    return value


def axis(group, name, where):
    found = group.complex.get(name)
    if not found:
        raise LibertyError(f"{where} has no {name} of its own")
    if len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"{where}: {name} must be given once, as one quoted list")
    values = float_list(found[0][0], f"{where} {name}")
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{where}: {name} must hold two or more finite points, found {values}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where}: {name} is not strictly increasing: {values}")
    return np.array(values)


def table(group, where):
    index_1 = axis(group, "index_1", where)
    index_2 = axis(group, "index_2", where)
    found = group.complex.get("values")
    if not found or len(found) != 1:
        raise LibertyError(f"{where} must give values once")
    rows = [float_list(row, f"{where} values") for row in found[0]]
    if len(rows) != len(index_1):
        raise LibertyError(f"{where}: {len(rows)} rows of values for {len(index_1)} index_1 points")
    for number, row in enumerate(rows):
        if len(row) != len(index_2):
            raise LibertyError(f"{where}: row {number} holds {len(row)} values for {len(index_2)} "
                               f"index_2 points")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{where}: values are not all finite")
    return Table(index_1, index_2, values)


def arc_tables(group, names, where):
    found = {}
    for child in group.groups:
        if child.kind in names:
            if child.kind in found:
                raise LibertyError(f"{where} gives {child.kind} twice")
            found[child.kind] = table(child, f"{where} {child.kind}")
    missing = [name for name in names if name not in found]
    if missing:
        raise LibertyError(f"{where} lacks {', '.join(missing)}")
    return found


# CELLS

def read_cell(cell, path, tables):
    cell_name = cell.name()
    where = f"{path} cell {cell_name}"
    result = {"area": figure(cell.attributes, "area", where),
              "cell_leakage_power": figure(cell.attributes, "cell_leakage_power", where),
              "leakage": {}, "pins": {}, "arcs": {}}

    for group in cell.children("leakage_power"):
        when = text(group.attributes, "when", f"{where} leakage_power")
        if when in result["leakage"]:
            raise LibertyError(f"{where}: leakage state {when} given twice")
        result["leakage"][when] = figure(group.attributes, "value", f"{where} leakage_power {when}")
    if not result["leakage"]:
        raise LibertyError(f"{where} has no leakage_power")

    outputs = []
    for pin in cell.children("pin"):
        pin_where = f"{where} pin {pin.name()}"
        direction = text(pin.attributes, "direction", pin_where)
        if direction == "input":
            result["pins"][pin.name()] = {name: figure(pin.attributes, name, pin_where)
                                          for name in PIN_FIGURES}
        elif direction == "output":
            outputs.append(pin)
        else:
            raise LibertyError(f"{pin_where}: direction {direction} is neither input nor output")
    if len(outputs) != 1:
        raise LibertyError(f"{where} has {len(outputs)} outputs, a cell of this library has one")
    output = outputs[0]
    out_where = f"{where} pin {output.name()}"
    result["output"] = output.name()
    result["function"] = text(output.attributes, "function", out_where)
    result["max_capacitance"] = figure(output.attributes, "max_capacitance", out_where)

    # timing and internal power, keyed by related pin
    power = {}
    for kind, names, holder in (("timing", DELAY_TABLES, result["arcs"]),
                                ("internal_power", POWER_TABLES, power)):
        for group in output.children(kind):
            related = text(group.attributes, "related_pin", f"{out_where} {kind}")
            if related not in result["pins"]:
                raise LibertyError(f"{out_where} {kind}: related_pin {related} is not an input")
            if related in holder:
                raise LibertyError(f"{out_where}: more than one {kind} from {related}")
            group_where = f"{out_where} {kind} from {related}"
            for table_name, found in arc_tables(group, names, group_where).items():
                tables[cell_name, related, table_name] = found
            holder[related] = {"when": group.attributes.get("when")}
            if kind == "timing":
                holder[related]["sense"] = text(group.attributes, "timing_sense", group_where)
    if not result["arcs"]:
        raise LibertyError(f"{out_where} has no timing")
    unpaired = sorted(set(result["arcs"]) ^ set(power))
    if unpaired:
        raise LibertyError(f"{out_where}: timing and internal_power differ in related pins {unpaired}")
    for related, arc in result["arcs"].items():
        if power[related]["when"] != arc["when"]:
            raise LibertyError(f"{out_where}: timing and internal_power from {related} differ in when")
    return result


def read_cells_library(path):
    """A cells library as its cells' figures and every table by (cell, related pin, table name)."""
    library = parse_file(path)
    path = os.fspath(path)
    cells, tables = {}, {}
    for cell in library.children("cell"):
        if cell.name() in cells:
            raise LibertyError(f"{path}: cell {cell.name()} given twice")
        cells[cell.name()] = read_cell(cell, path, tables)
    if not cells:
        raise LibertyError(f"{path} holds no cell")
    return {"name": library.name(), "attributes": dict(library.attributes), "cells": cells, "tables": tables}
