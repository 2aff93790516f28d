import math

import pytest

from samplecap import corners
from samplecap.cells import build, holdout, library
from samplecap.errors import BuildFailed
from samplecap.liberty import cells
from samplecap.liberty.reader import LibertyError

CELL, OTHER, PIN = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "A"
CORNER = "tt_025C_1v80"
TABLES = build.TIMING_TABLES + cells.POWER_TABLES
LEFT_OUT = build.LEFT_OUT_KEY.format(cell=CELL, corner=CORNER)


def plane(table, tr, load):
    """Linear in each axis, unequal from table to table."""
    return 0.02 + 0.3 * tr + 4.0 * load + 0.5 * tr * load + 0.001 * TABLES.index(table)


def floor_share(ratio, low, middle, high):
    """Curvature of load squared whose chord misses the midpoint by ratio times REFINE_SHARE of the
    bound floor."""
    return ratio * build.REFINE_SHARE * build.BOUND_FLOOR / ((middle - low) * (high - middle))


def arc_figures(arc, value):
    """Figures of every grid point and midpoint of the arc."""
    points = build.grid_points(arc) + [(arc.cell, arc.pin, *check[3]) for check in build.interval_checks(arc)]
    return {point: {table: value(table, *point[2:]) for table in build.TIMING_TABLES} for point in points}


class AnalyticRuns:
    """Runs of a corner whose figures come from value(table, tr, load)."""

    def __init__(self, value):
        self.value, self.figures, self.stages = value, {}, []

    def arc_figures(self, wanted, stage):
        self.stages.append(stage)
        for point in wanted:
            if point not in self.figures:
                self.figures[point] = {table: self.value(table, *point[2:]) for table in TABLES}
        return self.figures


def runs_class(value, made):
    """A stand-in for build.Runs, each instance kept in made."""
    class Runs(AnalyticRuns):
        def __init__(self, corner_name, jobs, build_dir, progress):
            super().__init__(value)
            self.corner_name = corner_name
            self.corner = corners.corner(corner_name)
            made.append(self)
    return Runs


# LIBRARIES

def cell_entry(name, value, index_1, index_2):
    return {"name": name, "area": 3.75, "output": "Y", "function": "(!A)", "max_capacitance": index_2[-1],
            "pins": {PIN: {"rise_capacitance": 0.0023, "fall_capacitance": 0.0022}},
            "leakage": [{"when": "A", "value": 0.011}, {"when": "!A", "value": 0.0042}],
            "arcs": [{"related_pin": PIN, "sense": "negative_unate", "when": None,
                      "index_1": list(index_1), "index_2": list(index_2),
                      "tables": {table: [[value(table, tr, load) for load in index_2] for tr in index_1]
                                 for table in TABLES}}]}


def written(path, *entries):
    path.parent.mkdir(parents=True, exist_ok=True)
    cells.write_cells_library({"name": f"samplecap_hd__{CORNER}", "corner": corners.corner(CORNER),
                               "generator": "pytest tests/test_cell_build.py", "cells": list(entries)}, path)
    return path


def small(path, value=plane, names=(CELL, OTHER)):
    return written(path, *(cell_entry(name, value, [0.01, 0.1, 1.5], [0.0005, 0.01, 0.2]) for name in names))


# INDEX

@pytest.mark.parametrize("first, last", [(build.TR_FIRST, build.TR_LAST), (build.LOAD_FIRST, 0.1234)])
def test_geometric(first, last):
    points = build.geometric(first, last)
    assert len(points) == 7 and points[0] == first and points[-1] == last
    assert all(later > earlier for earlier, later in zip(points, points[1:]))
    ratio = (last / first) ** (1 / 6)
    for k, point in enumerate(points):
        exact = first * ratio ** k
        assert build.rounded(point, build.INDEX_DIGITS) == point
        assert abs(point - exact) <= 0.5 * 10 ** (math.floor(math.log10(exact)) - build.INDEX_DIGITS + 1)


def test_round_down_rounds_down_at_four_digits():
    assert build.round_down(0.145678) == 0.1456
    assert build.round_down(2.34599) == 2.345
    assert build.round_down(0.145) == 0.145


@pytest.mark.parametrize("value", [0.01002, 1.001])
def test_round_down_keeps_an_exact_value(value):
    assert build.round_down(value) == value


@pytest.mark.parametrize("direct, expected", [(0.039, build.BOUND_FLOOR), (0.041, 0.00205),
                                              (-0.041, 0.00205), (0.0, build.BOUND_FLOOR)])
def test_bound(direct, expected):
    assert build.bound(direct) == pytest.approx(expected, rel=1e-12)


# INTERVAL MISSES

def test_linear_function_misses_nowhere():
    arc = build.ArcTable(CELL, PIN, [0.01, 0.1, 1.5], [0.0005, 0.01, 0.2])
    assert build.interval_misses(arc, arc_figures(arc, plane)) == {}


@pytest.mark.parametrize("axis, curve", [("index_1", lambda tr, load: 1.0 * tr ** 2),
                                         ("index_2", lambda tr, load: 100.0 * load ** 2)])
def test_curvature_is_flagged_on_its_axis_only(axis, curve):
    arc = build.ArcTable(CELL, PIN, [0.1, 0.3, 0.5], [0.01, 0.03, 0.05])
    misses = build.interval_misses(arc, arc_figures(arc, lambda table, tr, load:
                                                    0.01 + 0.02 * tr + 0.1 * load + curve(tr, load)))
    index = arc.index_1 if axis == "index_1" else arc.index_2
    assert set(misses) == {(axis, low, high) for low, high in zip(index, index[1:])}


@pytest.mark.parametrize("ratio, flagged", [(1.02, True), (0.98, False)])
def test_miss_at_refine_share(ratio, flagged):
    arc = build.ArcTable(CELL, PIN, [0.1, 0.3], [0.01, 0.05])
    curvature = floor_share(ratio, 0.01, 0.03, 0.05)
    misses = build.interval_misses(arc, arc_figures(arc, lambda table, tr, load:
                                                    0.01 + 0.02 * tr + 0.1 * load + curvature * load ** 2))
    if flagged:
        assert list(misses) == [("index_2", 0.01, 0.05)]
        assert misses["index_2", 0.01, 0.05][1] == pytest.approx(ratio * build.REFINE_SHARE, rel=1e-6)
    else:
        assert misses == {}


@pytest.mark.parametrize("worse, better", [("cell_rise", "fall_transition"), ("fall_transition", "cell_rise")])
def test_worse_table_of_an_interval_is_reported(worse, better):
    arc = build.ArcTable(CELL, PIN, [0.1, 0.3], [0.01, 0.05])
    ratios = {worse: 3.0, better: 2.0}

    def value(table, tr, load):
        return 0.01 + 0.02 * tr + 0.1 * load + floor_share(ratios.get(table, 0.0), 0.01, 0.03, 0.05) * load ** 2

    name, miss = build.interval_misses(arc, arc_figures(arc, value))["index_2", 0.01, 0.05]
    assert name == worse and miss == pytest.approx(3.0 * build.REFINE_SHARE, rel=1e-6)


def test_missing_midpoint_fails():
    arc = build.ArcTable(CELL, PIN, [0.1, 0.3], [0.01, 0.05])
    figures = arc_figures(arc, plane)
    del figures[CELL, PIN, 0.2, 0.01]
    with pytest.raises(KeyError):
        build.interval_misses(arc, figures)


# REFINEMENT

def test_refine_splits_until_the_criterion_is_met():
    arc = build.ArcTable(CELL, PIN, [0.1, 0.3], [0.01, 0.05])
    runs = AnalyticRuns(lambda table, tr, load: 0.01 + 0.02 * tr + 0.1 * load + 30.0 * load ** 2)
    assert build.refine([arc], runs) == []
    assert arc.index_1 == [0.1, 0.3] and len(arc.index_2) > 3
    assert len(arc.splits) == len(arc.index_2) - 2
    assert {split[0] for split in arc.splits} == {"index_2"}
    assert all(split[4] > build.REFINE_SHARE for split in arc.splits)
    assert build.interval_misses(arc, runs.figures) == {}
    assert set(build.grid_points(arc)) <= set(runs.figures) and runs.stages[-1] == "tables"


def test_refine_returns_what_it_cannot_meet(monkeypatch):
    monkeypatch.setattr(build, "REFINE_ROUNDS", 1)
    arc = build.ArcTable(CELL, PIN, [0.1, 0.3], [0.01, 0.05])
    left = build.refine([arc], AnalyticRuns(lambda table, tr, load: 0.01 + 1000.0 * load ** 2))
    assert arc.index_2 == [0.01, 0.03, 0.05] and len(arc.splits) == 1
    assert [entry[:5] for entry in left] == [(CELL, PIN, "index_2", 0.01, 0.03), (CELL, PIN, "index_2", 0.03, 0.05)]
    assert all(entry[5] in build.TIMING_TABLES and entry[6] > build.REFINE_SHARE for entry in left)


# MAX CAPACITANCE

TARGET = build.MAX_TRANSITION - 0.05     # rise above the 0.05 ns of no load
SLOPES = {"sky130_fd_sc_hd__inv_1": 6.0, "sky130_fd_sc_hd__inv_4": 1.7, "sky130_fd_sc_hd__buf_1": 7.0,
          "sky130_fd_sc_hd__buf_4": 2.3, "sky130_fd_sc_hd__nand2_1": 9.0, "sky130_fd_sc_hd__nor2_1": 13.0}  # ns/pF


def search(monkeypatch, transition):
    """search_max_capacitance on transition(cell, pin, edge, load), with the runs it made."""
    made = []

    class Runs:
        def __init__(self, corner_name, jobs, build_dir, progress):
            self.corner_name, self.figures = corner_name, {}
            made.append(self)

        def arc_figures(self, wanted, stage):
            for cell, pin, tr, load in wanted:
                assert tr == build.SEARCH_TR
                self.figures[cell, pin, tr, load] = {f"{edge}_transition": transition(cell, pin, edge, load)
                                                     for edge in ("rise", "fall")}
            return self.figures

    monkeypatch.setattr(build, "Runs", Runs)
    return build.search_max_capacitance(1, "unused", False), made


def test_search_finds_each_cells_load(monkeypatch):
    found, made = search(monkeypatch, lambda cell, pin, edge, load:
                         0.05 + SLOPES[cell] * (load + load ** 2))
    assert [runs.corner_name for runs in made] == [build.SLOW_CORNER]
    assert set(found) == {cell.name for cell in library.CELLS}
    for cell, slope in SLOPES.items():
        true = (math.sqrt(1.0 + 4.0 * TARGET / slope) - 1.0) / 2.0
        allowed = build.SEARCH_TOLERANCE * build.MAX_TRANSITION / slope
        step = 10 ** (math.floor(math.log10(true)) - build.INDEX_DIGITS + 1)
        assert true - allowed - step <= found[cell] <= true + allowed, cell
        assert build.rounded(found[cell], build.INDEX_DIGITS) == found[cell]


def test_search_recovers_from_an_overshoot(monkeypatch):
    # from 0.02 and 0.1 pF the secant lands on 0.5817 pF, 1.84 ns past the target
    found, _ = search(monkeypatch, lambda cell, pin, edge, load: 0.05 + 1.7 * load + 6.8 * load ** 2)
    assert found["sky130_fd_sc_hd__inv_4"] == pytest.approx(0.3534, abs=0.001)


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slowest_edge_and_arc_govern(monkeypatch, pin, edge):
    cell = "sky130_fd_sc_hd__nand2_1"

    def transition(name, related, direction, load):
        steeper = 1.25 if (name, related, direction) == (cell, pin, edge) else 1.0
        return 0.05 + steeper * SLOPES[name] * load

    found, _ = search(monkeypatch, transition)
    # 1.45 / 11.25 = 0.128888..., which rounds to 0.1289 but down to 0.1288
    assert found[cell] == 0.1288
    assert found["sky130_fd_sc_hd__inv_1"] == build.round_down(TARGET / 6.0) == 0.2416


@pytest.mark.parametrize("share, met", [(1.03, False), (0.97, True)])
def test_search_tolerance(monkeypatch, share, met):
    past = share * build.SEARCH_TOLERANCE * build.MAX_TRANSITION     # at the second load, 0.1 pF
    found, made = search(monkeypatch, lambda cell, pin, edge, load: 0.05 + (TARGET + past) * load / 0.1)
    runs = {load for cell, _, _, load in made[0].figures if cell == CELL}
    assert (found[CELL] == 0.1) == met and (runs == {0.02, 0.1}) == met


def test_equal_transitions_fail(monkeypatch):
    with pytest.raises(BuildFailed, match="are equal"):
        search(monkeypatch, lambda cell, pin, edge, load: 0.3)


def test_search_that_never_converges_fails(monkeypatch):
    # saturates 4 ps short of MAX_TRANSITION, beyond the 3 ps tolerance
    with pytest.raises(BuildFailed, match=f"within {build.SEARCH_ROUNDS} runs"):
        search(monkeypatch, lambda cell, pin, edge, load: build.MAX_TRANSITION - 0.004 - 0.01 / load)


# UNSEEN POINTS

def unseen(share):
    """An entry of CELL whose miss is share."""
    return build.Unseen(CELL, PIN, "cell_rise", 0.1, 0.01, 0.1, 0.1 + share * build.bound(0.1))


@pytest.mark.parametrize("share, outside", [(1.001, True), (0.999, False)])
def test_unseen_miss_at_the_bound(share, outside):
    entry = unseen(share)
    assert entry.miss == pytest.approx(share, rel=1e-9) and (entry.miss > 1.0) == outside


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_by_arc(order):
    found = [unseen(share) for share in order] + [build.Unseen(OTHER, PIN, "cell_fall", 0.1, 0.01, 0.1, 0.1)]
    worst = build.worst_by_arc(found)
    assert set(worst) == {(CELL, PIN), (OTHER, PIN)}
    assert worst[CELL, PIN].miss == pytest.approx(0.7)


def curved(table, tr, load):
    return 0.02 + 0.3 * tr + 2.0 * load + 400.0 * load ** 2


@pytest.mark.parametrize("value, bilinear", [(plane, True), (curved, False)])
def test_unseen_points(tmp_path, value, bilinear):
    index = (build.geometric(build.TR_FIRST, build.TR_LAST), build.geometric(build.LOAD_FIRST, 0.2))
    path = written(tmp_path / "all.lib", cell_entry(CELL, value, *index))
    made = []
    runs = runs_class(value, made)(CORNER, 1, "unused", False)
    positions = {(CELL, PIN, CORNER): (holdout.Position(3, 0.5, 3, 0.5),),
                 (CELL, PIN, "ss_100C_1v40"): (holdout.Position(0, 0.3, 0, 0.3),),
                 (OTHER, PIN, CORNER): (holdout.Position(0, 0.3, 0, 0.3),)}
    found = build.unseen_points(runs, path, {CELL: index}, positions=positions)
    tr, load = holdout.resolve(holdout.Position(3, 0.5, 3, 0.5), *index)
    assert [(entry.table, entry.tr_ns, entry.load_pf) for entry in found] \
        == [(table, build.rounded(tr, 6), build.rounded(load, 6)) for table in build.TIMING_TABLES]
    assert made[0].corner_name == CORNER
    if bilinear:
        assert max(entry.miss for entry in found) < 1e-3
    else:
        assert min(entry.miss for entry in found) > 1.0


def test_unseen_points_of_a_missing_library_fail(tmp_path):
    with pytest.raises(LibertyError):
        build.unseen_points(runs_class(plane, [])(CORNER, 1, "unused", False), tmp_path / "absent.lib",
                            {}, positions={})


# COMMITTED LIBRARY

def test_identical_libraries_do_not_differ(tmp_path):
    assert build.differences(small(tmp_path / "one.lib"), small(tmp_path / "two.lib")) == []


def test_one_changed_entry(tmp_path):
    def changed(table, tr, load):
        return plane(table, tr, load) + (0.001 if (table, tr, load) == ("cell_fall", 0.1, 0.2) else 0.0)

    index = ([0.01, 0.1, 1.5], [0.0005, 0.01, 0.2])
    one = written(tmp_path / "one.lib", cell_entry(CELL, changed, *index), cell_entry(OTHER, plane, *index))
    found = build.differences(one, small(tmp_path / "two.lib"))
    assert found == [((CELL, PIN, "cell_fall", 1, 2), pytest.approx(plane("cell_fall", 0.1, 0.2) + 0.001),
                      pytest.approx(plane("cell_fall", 0.1, 0.2)))]


def test_missing_cell_gives_its_entries(tmp_path):
    whole = small(tmp_path / "whole.lib")
    found = build.differences(small(tmp_path / "part.lib", names=(CELL,)), whole)
    expected = {key: value for key, value in build.entries(whole).items() if key[0] == OTHER}
    assert {key: (new, old) for key, new, old in found} == {key: (None, value) for key, value in expected.items()}
    assert (OTHER, PIN, "cell_rise", 2, 2) in expected and (OTHER, "area") in expected


@pytest.mark.parametrize("spoil", [lambda path: path.write_text(path.read_text()[:-400]), lambda path: path.unlink()],
                         ids=["garbled", "missing"])
def test_unreadable_library_fails(tmp_path, spoil):
    good, bad = small(tmp_path / "good.lib"), small(tmp_path / "bad.lib")
    spoil(bad)
    with pytest.raises(LibertyError):
        build.entries(bad)
    with pytest.raises(LibertyError):
        build.differences(good, bad)


# REPORT

def pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("# checks awaiting a fix\n\n" + "".join(f"{key} its hold-out points miss\n" for key in keys))
    return path


def report(tmp_path, keys=(), missed=(), path=None, compare=False, committed=None):
    path = path or small(tmp_path / "built" / "samplecap_hd.lib")
    results = {CORNER: (str(path), None, [unseen(1.5 if missed else 0.4)], list(missed))}
    return build.report(results, compare=compare, pending=pending(tmp_path, *keys),
                        committed=committed or str(tmp_path / "committed" / "{corner}.lib"))


def test_report_of_pending_rows(tmp_path):
    assert report(tmp_path) == 0
    assert report(tmp_path, missed=[CELL]) == 1
    assert report(tmp_path, keys=[LEFT_OUT], missed=[CELL]) == 0
    assert report(tmp_path, keys=[LEFT_OUT]) == 1


def test_report_of_a_missing_library(tmp_path):
    assert report(tmp_path, path=tmp_path / "absent.lib") == 1


def test_report_compares_with_the_committed_library(tmp_path):
    small(tmp_path / "committed" / f"{CORNER}.lib")
    assert report(tmp_path, compare=True) == 0
    small(tmp_path / "committed" / f"{CORNER}.lib", names=(CELL,))
    assert report(tmp_path, compare=True) == 1


def test_report_without_a_committed_library(tmp_path):
    assert report(tmp_path, compare=True) == 1


def test_report_without_a_pending_list(tmp_path):
    with pytest.raises(BuildFailed, match="pending list"):
        build.report({}, pending=tmp_path / "absent")
