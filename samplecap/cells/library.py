import itertools
from dataclasses import dataclass

from samplecap import kit
from samplecap.errors import ProjectError

PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class LibraryError(ProjectError):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str                # related input
    output: str
    sense: str              # Liberty's timing_sense
    side: tuple             # (pin, level) of every other input, at the level that lets the arc switch
    when: str               # Liberty condition of the side levels, None for a one-input cell


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str           # Liberty syntax, as the kit writes it
    arcs: tuple
    area: float             # um2, from the kit's LEF


# KIT LEF

def lef_path():
    return kit.kit_path("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")


def lef_areas(names, path=None):
    """Width times height of each named MACRO's SIZE in the kit's LEF, in um2."""
    path = path or lef_path()
    areas = {}
    for name in names:
        try:
            areas[name] = kit.cell_area(path, name)
        except kit.KitError as error:
            raise LibraryError(f"area of {name}: {error}") from error
    return areas


# CELL TABLE

def condition(side):
    """Liberty's when of the side levels: B, !B, A&!B."""
    if not side:
        return None
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def arcs_of(name, inputs, output, sense, side_level):
    arcs = []
    for pin in inputs:
        side = tuple((other, side_level) for other in inputs if other != pin)
        arcs.append(Arc(name, pin, output, sense, side, condition(side)))
    return tuple(arcs)


# name, inputs, output, function, timing_sense, level of the side inputs
SHAPES = (
    ("inv_1", ("A",), "Y", "(!A)", "negative_unate", None),
    ("inv_4", ("A",), "Y", "(!A)", "negative_unate", None),
    ("buf_1", ("A",), "X", "(A)", "positive_unate", None),
    ("buf_4", ("A",), "X", "(A)", "positive_unate", None),
    ("nand2_1", ("A", "B"), "Y", "(!A) | (!B)", "negative_unate", 1),
    ("nor2_1", ("A", "B"), "Y", "(!A&!B)", "negative_unate", 0),
)


def build_cells(lef=None):
    names = [PREFIX + shape[0] for shape in SHAPES]
    areas = lef_areas(names, lef)
    cells = []
    for shape, name in zip(SHAPES, names):
        inputs, output, function, sense, level = shape[1:]
        arcs = arcs_of(name, inputs, output, sense, level)
        cells.append(Cell(name, inputs, output, function, arcs, areas[name]))
    return tuple(cells)


CELLS = build_cells()
CELL_BY_NAME = {cell.name: cell for cell in CELLS}


def cell(name):
    if name not in CELL_BY_NAME:
        raise LibraryError(f"unknown cell {name}; cells: {', '.join(CELL_BY_NAME)}")
    return CELL_BY_NAME[name]


def arc(cell_name, pin):
    for candidate in cell(cell_name).arcs:
        if candidate.pin == pin:
            return candidate
    raise LibraryError(f"{cell_name} has no arc from {pin}")


def ports(cell_name):
    """The cell's ports in any order: inputs, output and the four supplies."""
    found = cell(cell_name)
    return set(found.inputs) | {found.output} | set(SUPPLIES)


def leakage_states(cell_name):
    """Every input state as a tuple of (pin, level), A first, lowest state first."""
    inputs = cell(cell_name).inputs
    return [tuple(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def output_level(cell_name, state):
    """The output's level in an input state, from the cell's Liberty function."""
    found = cell(cell_name)
    levels = dict(state)
    if sorted(levels) != sorted(found.inputs):
        raise LibraryError(f"state {state} of {cell_name} must give every input a level")
    expression = found.function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    values = {pin: bool(levels[pin]) for pin in found.inputs}
    return int(bool(eval(expression, {"__builtins__": {}}, values)))
