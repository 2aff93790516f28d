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

    def load_key(self, point):
        return None              # a cell deck loads in milliseconds, so every point loads afresh

    def render(self, point, netlist, models):
        return deck.render(point, netlist.format(cell=point.cell), models)

    def measure(self, worker, point):
        figures = measure.run_arc(worker.spice, point, worker.netlist.format(cell=point.cell),
                                  worker.models)
        return Outcome(True, figures)


class CellLeakage(CellArc):
    name = "cell_leakage"
    templates = ("decks/cell_leakage.sp",)
    figures = measure.LEAKAGE_FIGURES
    columns = ("cell", "state", "corner", "status") + measure.LEAKAGE_FIGURES + ("deck_key", "message")
    liberty_group = "leakage_power"

    def sort_key(self, point):
        return (point.process, point.temp, point.vdd, point.cell, point.state)

    def measure(self, worker, point):
        figures = measure.run_leakage(worker.spice, point, worker.netlist.format(cell=point.cell),
                                      worker.models)
        return Outcome(True, figures)


PROCEDURES = {"cell_arc": CellArc(), "cell_leakage": CellLeakage()}
