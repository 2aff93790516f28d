from samplecap.cells import deck, measure
from samplecap.engine import procedure
from samplecap.engine.runner import Outcome

CODE = ("samplecap/cells/measure.py", "samplecap/cells/deck.py", "samplecap/cells/procedure.py",
        "samplecap/cells/library.py", "samplecap/engine/thresholds.py",
        "samplecap/engine/runner.py", "samplecap/engine/ngspice.py")


class CellArc(procedure.Procedure):
    name = "cell_arc"
    version = "cells-1"          # changes whenever cells/measure.py changes a figure's meaning
    code = CODE
    templates = ("decks/cell_arc.sp",)
    figures = measure.ARC_FIGURES
    columns = ("cell", "pin", "corner", "tr_ns", "load_pf", "status") + measure.ARC_FIGURES \
        + ("deck_key", "message")
    failures = (measure.CellMeasurementError,)
    liberty_group = "timing"

    def sort_key(self, point):
        return (point.process, point.temp, point.vdd, point.cell, point.pin, point.tr_ns,
                point.load_pf)

    # Each load of the kit's models takes seconds, and longer in an instance that loaded before,
    # so the runner gives each load key a fresh worker, which loads the deck once and alters it.
    fresh_worker_per_load = True

    def load_key(self, point):
        return (point.process, point.temp, point.vdd, point.cell, point.pin)

    def render(self, point, netlist, models):
        return deck.render(point, netlist.format(cell=point.cell), models)

    def alter_commands(self, point):
        return deck.alter_commands(point)

    def key_text(self, point, netlist, models):
        # the netlist's hash, not its path, keys the run
        return deck.render(point, netlist.format(cell=point.cell), models,
                           names=(procedure.KEY_NETLIST, procedure.KEY_MODELS))

    def measure(self, worker, point):
        worker.load(point)
        return Outcome(True, measure.run_arc(worker.spice, point))


class CellLeakage(CellArc):
    name = "cell_leakage"
    templates = ("decks/cell_leakage.sp",)
    figures = measure.LEAKAGE_FIGURES
    columns = ("cell", "state", "corner", "status") + measure.LEAKAGE_FIGURES + ("deck_key", "message")
    liberty_group = "leakage_power"

    def sort_key(self, point):
        return (point.process, point.temp, point.vdd, point.cell, point.state)

    def load_key(self, point):
        return (point.process, point.temp, point.vdd, point.cell)

    def alter_commands(self, point):
        return deck.level_alter_commands(point)

    def measure(self, worker, point):
        worker.load(point)
        return Outcome(True, measure.run_leakage(worker.spice, point))


PROCEDURES = {"cell_arc": CellArc(), "cell_leakage": CellLeakage()}
