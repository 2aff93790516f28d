import csv
import hashlib
import io
import math
import os
import re
from types import SimpleNamespace

import pytest

from samplecap import bound, build, checks, cli, corners, holdout, liberty, netlist, pins, report
from samplecap import table
from samplecap.errors import ProjectError
from samplecap.liberty_reader import read_library
from samplecap.runner import Outcome

CORNER = corners.corner("tt_025C_1v80")
INDEX = (0.01, 0.0316, 0.1, 0.2449, 0.6, 1.5)
COMMITTED = build.table_path(CORNER.name)
VIEWS = ("extracted", "devices", "schematic")
COMMON_HASHES = ("deck_templates_sha256", "measurement_code_sha256", "ngspice", "measurement_version")
HASH_NAMES = tuple(f"netlist_sha256_{view}" for view in VIEWS) + COMMON_HASHES

# shapes over INDEX, like the committed table's: a peak inside the index, or a dip near its start
PEAK = (0.951, 0.987, 1.0, 1.026, 1.043, 1.038)
DIP = (1.012, 0.983, 1.0, 1.019, 1.034, 1.047)


def stored(value):
    return float(f"{value:.{table.DIGITS}g}")


def index_curves(pin):
    """C_rise and C_fall of a pin over INDEX in fF: rise and fall a few percent apart, either
    one the greater."""
    number = pins.DRIVEN.index(pin)
    scale = 3.0 + 0.7 * number
    split = (0.02 + 0.001 * number) * (1 if number % 2 else -1)
    rise_shape, fall_shape = (PEAK, DIP) if number % 3 else (DIP, PEAK)
    rise = [scale * (1 + split) * value for value in rise_shape]
    fall = [scale * (1 - split) * value for value in fall_shape]
    return rise, fall


@pytest.fixture(autouse=True)
def views(monkeypatch):
    """The netlist views, and a preparation that writes a small file per view."""
    monkeypatch.setattr(netlist, "VIEWS", VIEWS, raising=False)
    monkeypatch.setattr(netlist, "LIBERTY_VIEW", "extracted", raising=False)
    monkeypatch.setattr(netlist, "prepare", fake_prepare)


def netlist_text(view):
    return f"* {view} netlist written by the tests\n"


def netlist_hash(view):
    return hashlib.sha256(netlist_text(view).encode()).hexdigest()


def summary(view):
    return [f"{view} summary line one", f"{view} summary line two"]


def fake_prepare(view, kit="sky130A", pdk_root=None, out_dir="build/netlist"):
    folder = os.path.join(out_dir, view)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{pins.CELL}.spice")
    with open(path, "w") as handle:
        handle.write(netlist_text(view))
    return SimpleNamespace(view=view, netlist_path=path, log_path=os.path.join(folder, "changes.log"),
                           changes=[], summary=summary(view))


def row(pin, tr, role="index", state=None, status="ok", rise=None, fall=None, view="extracted",
        **figures):
    """A table row; off the index, C_rise and C_fall are interpolated linearly, and C1 and C2
    lie either side of them."""
    if rise is None or fall is None:
        curves = index_curves(pin)
        rise_here, fall_here = (bound.interpolate(list(INDEX), curve, tr) for curve in curves)
        rise = rise_here if rise is None else rise
        fall = fall_here if fall is None else fall
    values = {"c_rise": rise, "c_fall": fall, "c1_rise": 1.04 * rise, "c2_rise": 0.96 * rise,
              "c1_fall": 0.95 * fall, "c2_fall": 1.05 * fall, "c_static_low": 0.9 * rise,
              "c_static_high": 0.85 * fall, "c_whole_rise": 1.01 * rise, "c_whole_fall": 1.01 * fall,
              "miller_total_rise": 0.2, "miller_total_fall": 0.1, "miller_ramp_rise": 0.15,
              "miller_ramp_fall": 0.05, "after_rise": 0.01, "after_fall": 0.02,
              "q_whole_rise": 1.8 * rise, "q_whole_fall": -1.8 * fall, "i_dc_low": 1e-11,
              "i_dc_high": 2e-11}
    values = {name: stored(value) for name, value in values.items()}
    values.update(figures)
    entry = {"view": view, "pin": pin, "state": state or pins.state_for(pin), "role": role, "tr_ns": tr,
             "vccd": 1.8, "vddio": 3.3, "temp": 25.0, "status": status,
             "driver_off_current": "", "deck_sha256": "0" * 64,
             "message": "" if status == "ok" else "ngspice: timestep too small"}
    entry.update(values if status == "ok" else {name: "" for name in table.FIGURES})
    return entry


def hashes():
    """The hashes of a table header: every view's netlist and the common sources."""
    found = {f"netlist_sha256_{view}": netlist_hash(view) for view in VIEWS}
    found.update({name: f"{name} of the sources" for name in COMMON_HASHES})
    return found


def context_hashes(view="extracted"):
    """The hashes that a context of one view takes."""
    return {name: value for name, value in hashes().items()
            if name in COMMON_HASHES or name == f"netlist_sha256_{view}"}


def table_of(extra=(), holdout_rows=False):
    header = dict(hashes(), corner=CORNER.name, index=" ".join(f"{tr:g}" for tr in INDEX))
    rows = [row(pin, tr) for pin in pins.DRIVEN for tr in INDEX]
    if holdout_rows:
        rows += [row(entry["pin"], entry["tr_ns"], role="holdout") for entry in listed_holdout()]
    return header, rows + list(extra)


def listed_holdout():
    return [entry for entry in holdout.load_holdout() if entry["corner"] == CORNER.name]


def write_library(path, header, rows):
    library, misses = build.library_from_table(CORNER, header, rows, "test")
    assert not misses
    liberty.write_library(library, str(path))
    return path


def written(tmp_path, header, rows, name="lib.lib"):
    return read_library(str(write_library(tmp_path / name, header, rows)))


class FakeContext:
    """A context that runs nothing unless given outcomes."""

    def __init__(self, tmp_path, outcomes=None, table_hashes=None, view="extracted", jobs=2):
        self.corner = CORNER
        self.view = view
        self.jobs = jobs
        self.build_dir = str(tmp_path / "build")
        self.hashes = table_hashes or context_hashes(view)
        self.netlist_summary = summary(view)
        self.progress = True
        self.netlist = "netlist.spice"
        self.models = "models.spice"
        self.outcomes = outcomes
        self.stages = []

    def point(self, pin, tr_ns, state=None, vccd=None):
        return SimpleNamespace(pin=pin, tr_ns=float(tr_ns), state=pins.state_for(pin, state),
                               vccd=CORNER.vccd if vccd is None else vccd, vddio=CORNER.vddio,
                               temp=CORNER.temp)

    def run(self, points, use_cache=True, stage="runs"):
        if self.outcomes is None:
            raise AssertionError(f"run of {len(points)} points at stage {stage}")
        self.stages.append(stage)
        return [self.outcomes(point) for point in points], ["0" * 64] * len(points)


def point_table(monkeypatch, path):
    monkeypatch.setattr(build, "table_path", lambda corner_name: str(path))


# TABLE

def test_table_round_trip_and_garbled_tables(tmp_path):
    header, rows = table_of()
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    read_header, read_rows = table.read_table(str(path))
    assert read_header["index"] == header["index"]
    assert read_rows[5]["c_rise"] == pytest.approx(rows[5]["c_rise"])
    text = path.read_text()
    (tmp_path / "short.csv").write_text(text.rsplit(",", 3)[0] + "\n")
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "short.csv"))
    (tmp_path / "status.csv").write_text(text.replace(",ok,", ",maybe,", 1))
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "status.csv"))
    first_rise = f",{rows[0]['c_rise']},"
    (tmp_path / "nan.csv").write_text(text.replace(",ok,", ",ok,nan,", 1).replace(first_rise, ",", 1))
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "nan.csv"))
    (tmp_path / "columns.csv").write_text(text.replace("c_rise", "c_up", 1))
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "columns.csv"))
    with pytest.raises(table.TableError):
        table.read_table(str(tmp_path / "missing.csv"))


@pytest.mark.parametrize("view", ["layout", "", "Extracted"])
def test_table_refuses_a_garbled_view(tmp_path, view):
    header, rows = table_of()
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    assert {entry["view"] for entry in table.read_table(str(path))[1]} == {"extracted"}
    text = path.read_text()
    (tmp_path / "view.csv").write_text(text.replace("\nextracted,", f"\n{view},", 1))
    with pytest.raises(table.TableError, match=re.escape(
            f"row 2: view {view!r} is not one of extracted, devices, schematic")):
        table.read_table(str(tmp_path / "view.csv"))


def test_table_refuses_a_missing_view_column(tmp_path):
    header, rows = table_of()
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    lines = path.read_text().splitlines()
    dropped = [line if line.startswith("#") else line.split(",", 1)[1] for line in lines]
    assert dropped[-1].startswith(rows[-1]["pin"] + ",")
    (tmp_path / "no_view.csv").write_text("\n".join(dropped) + "\n")
    with pytest.raises(table.TableError, match="columns are not"):
        table.read_table(str(tmp_path / "no_view.csv"))


def test_a_pin_with_a_failed_index_run_is_left_out():
    header, rows = table_of()
    rows = [r for r in rows if not (r["pin"] == "SLOW" and r["tr_ns"] == 0.6)]
    rows.append(row("SLOW", 0.6, status="failed"))
    library, misses = build.library_from_table(CORNER, header, rows, "test")
    assert "SLOW" not in library["pins"]
    assert [miss[0] for miss in misses] == ["SLOW"]
    assert misses[0][2] == 0.6 and misses[0][3] == "ngspice: timestep too small"


# BOUND

def test_bound_is_five_percent_or_a_tenth_of_a_femtofarad():
    assert bound.within_bound(10.0, 10.49)
    assert not bound.within_bound(10.0, 10.51)
    assert bound.within_bound(1.0, 1.099)
    assert not bound.within_bound(1.0, 1.101)
    assert not bound.within_bound(1.0, 0.899)


def test_interval_miss_just_past_the_bound():
    header, rows = table_of()
    middle = round(math.sqrt(0.6 * 1.5), 4)
    left, right = row("OUT", 0.6), row("OUT", 1.5)
    predicted = bound.interpolate([0.6, 1.5], [left["c_rise"], right["c_rise"]], middle)
    inside = row("OUT", middle, role="middle", c_rise=predicted / 1.049)
    assert not [m for m in build.interval_misses(header, rows + [inside]) if m[1] == "c_rise"]
    past = row("OUT", middle, role="middle", c_rise=predicted / 1.051)
    misses = build.interval_misses(header, rows + [past])
    assert [(m[0], m[1], m[2], m[3]) for m in misses] == [("OUT", "c_rise", 0.6, 1.5)]


# A FAILED RUN NEVER PASSES

def failed_copy(source, target, pin="SLOW", tr=0.1, message="ngspice: timestep too small",
                header_values=None):
    """A copy of a table with one operating index run of the extracted view marked failed, and
    header entries replaced by header_values; returns its header."""
    with open(source) as handle:
        lines = handle.read().splitlines(keepends=True)
    head = [line for line in lines if line.startswith("#")]
    for name, value in (header_values or {}).items():
        head = [f"# {name} = {value}\n" if line.startswith(f"# {name} = ") else line for line in head]
    reader = csv.DictReader([line for line in lines if not line.startswith("#")])
    rows = list(reader)
    marked = 0
    for entry in rows:
        if (entry["view"], entry["pin"], entry["role"], entry["state"]) \
                == ("extracted", pin, "index", pins.state_for(pin)) and float(entry["tr_ns"]) == tr:
            entry.update({name: "" for name in table.FIGURES if name in entry})
            entry.update(status="failed", message=message)
            marked += 1
    assert marked == 1
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=reader.fieldnames, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    with open(target, "w") as handle:
        handle.write("".join(head) + buffer.getvalue())
    return table.read_header(str(target))


def test_ci_build_fails_on_a_failed_run_in_the_committed_table(tmp_path, monkeypatch):
    copy = tmp_path / "table.csv"
    header = failed_copy(COMMITTED, copy, header_values={
        f"netlist_sha256_{view}": netlist_hash(view) for view in ("devices", "schematic")})
    point_table(monkeypatch, copy)
    context = FakeContext(tmp_path, table_hashes={
        name: header[name] for name in ("netlist_sha256_extracted",) + COMMON_HASHES})
    with pytest.raises(build.BuildFailed) as failure:
        build.ci_build(context, "test", out=io.StringIO())
    text = str(failure.value)
    assert "SLOW" in text and "0.1 ns" in text and "ngspice: timestep too small" in text
    assert all(curve in text for curve in liberty.CURVES)
    assert not os.path.exists(os.path.join(context.build_dir, "lib"))


@pytest.mark.parametrize("check", [checks.check_values, checks.check_order, checks.check_unseen])
def test_checks_fail_on_a_failed_run_in_the_committed_table(tmp_path, monkeypatch, capsys, check):
    copy = tmp_path / "table.csv"
    failed_copy(COMMITTED, copy)
    point_table(monkeypatch, copy)
    with pytest.raises(checks.CheckFailed) as failure:
        check(FakeContext(tmp_path))
    text = str(failure.value)
    assert "SLOW" in text and "ngspice: timestep too small" in text
    assert "passed" not in capsys.readouterr().out


def direction_only(text, pin):
    """Liberty text in which a pin keeps its direction and nothing else."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.strip() == f'pin ("{pin}") {{'))
    closing = lines[start][:-len(lines[start].lstrip())] + "}"
    end = next(number for number in range(start + 1, len(lines)) if lines[number] == closing)
    kept = [line for line in lines[start + 1:end] if line.strip().startswith("direction ")]
    return "\n".join(lines[:start + 1] + kept + lines[end:]) + "\n"


def committed_like_liberty(tmp_path):
    header, rows = table_of()
    return write_library(tmp_path / "good.lib", header, rows).read_text()


@pytest.mark.parametrize("case", ["OUT direction only", "no pad cell", "garbled", "empty index",
                                  "not UTF-8", "missing"])
def test_reproduce_rejects_a_bad_liberty_before_any_run(tmp_path, case):
    text = committed_like_liberty(tmp_path)
    path = tmp_path / "bad.lib"
    if case == "OUT direction only":
        bad = direction_only(text, "OUT")
        assert 'pin ("OUT")' in bad and "direction : input;" in bad
        path.write_text(bad)
    elif case == "no pad cell":
        path.write_text(text.replace(f'cell ("{pins.CELL}")', 'cell ("nocell")'))
    elif case == "garbled":
        path.write_text(text[:len(text) // 2])
    elif case == "empty index":
        path.write_text(text.replace('index_1 ("', 'index_1 (); unread ("', 1))
    elif case == "not UTF-8":
        path.write_bytes(b"\xff\xfe" + text.encode())
    context = FakeContext(tmp_path)
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_reproduce(context, liberty_path=str(path))
    assert str(path) in str(failure.value)
    if case == "OUT direction only":
        assert "pin OUT" in str(failure.value)
    if case == "no pad cell":
        assert pins.CELL in str(failure.value)


def test_reproduce_reads_the_named_liberty_and_runs_at_its_stage(tmp_path, capsys):
    header, rows = table_of()
    path = write_library(tmp_path / "good.lib", header, rows)
    parsed = read_library(str(path))

    context = FakeContext(tmp_path, outcomes=lambda point: Outcome(True, liberty_figures(parsed, point)))
    checks.check_reproduce(context, liberty_path=str(path))
    assert context.stages == ["reproduce"]
    assert "reproduction check passed" in capsys.readouterr().out


# CHECKS ON A WRITTEN LIBRARY

def test_unseen_comparison_just_inside_and_past(tmp_path):
    header, rows = table_of()
    parsed = written(tmp_path, header, rows)
    tr = 0.8
    index, values = checks.liberty_curve(parsed, "OUT", "c1_rise")
    predicted = bound.interpolate(index, values, tr)
    inside = row("OUT", tr, role="holdout", c1_rise=predicted / 1.049)
    share, _ = checks.compare_row(parsed, inside, ["c1_rise"])
    assert share < 1.0
    past = row("OUT", tr, role="holdout", c1_rise=predicted / 1.051)
    share, (figure, _, _) = checks.compare_row(parsed, past, ["c1_rise"])
    assert share > 1.0 and figure == "c1_rise"


def test_unseen_reports_the_worst_row_of_a_class_in_either_order(tmp_path):
    header, rows = table_of()
    parsed = written(tmp_path, header, rows)
    near = row("OUT", 0.8, role="holdout", c1_rise=row("OUT", 0.8)["c1_rise"] * 1.01)
    far = row("OE_N", 0.8, role="holdout", c1_rise=row("OE_N", 0.8)["c1_rise"] * 1.03)
    for compared in ([near, far], [far, near]):
        problems, worst = checks.unseen_problems(parsed, compared)
        assert not problems
        assert worst["core"][1].startswith("OE_N at 0.8 ns")


def test_unseen_check_fails_when_a_holdout_point_is_missing(tmp_path, monkeypatch, capsys):
    header, rows = table_of(holdout_rows=True)
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    point_table(monkeypatch, path)
    checks.check_unseen(FakeContext(tmp_path))
    assert "unseen-point check passed" in capsys.readouterr().out

    dropped = listed_holdout()[7]
    kept = [r for r in rows if not (r["role"] == "holdout" and r["pin"] == dropped["pin"]
                                    and r["tr_ns"] == dropped["tr_ns"])]
    assert len(kept) == len(rows) - 1
    table.write_table(str(path), header, kept)
    with pytest.raises(checks.CheckFailed) as failure:
        checks.check_unseen(FakeContext(tmp_path))
    assert f"('{dropped['pin']}', {dropped['tr_ns']})" in str(failure.value)


def test_order_check_catches_a_swap_in_both_orders(tmp_path):
    header, rows = table_of()
    parsed = written(tmp_path, header, rows)
    problems, compared = checks.order_problems(parsed, rows)
    assert compared > 0 and not problems
    # the same table with rise and fall exchanged in the runs, against the same library
    swapped = [dict(r, c_rise=r["c_fall"], c_fall=r["c_rise"]) for r in rows]
    problems, _ = checks.order_problems(parsed, swapped)
    assert problems
    # and a library written from the exchanged runs, against the original runs
    parsed_swapped = written(tmp_path, header, [dict(r, c1_rise=r["c1_fall"], c1_fall=r["c1_rise"],
                                                     c2_rise=r["c2_fall"], c2_fall=r["c2_rise"],
                                                     c_rise=r["c_fall"], c_fall=r["c_rise"])
                                                for r in rows])
    problems, _ = checks.order_problems(parsed_swapped, rows)
    assert problems


def test_order_check_ignores_differences_inside_its_threshold(tmp_path):
    header, rows = table_of()
    close = [dict(r, c_rise=r["c_fall"] * 1.014) for r in rows]
    parsed = written(tmp_path, header, close)
    problems, compared = checks.order_problems(parsed, close)
    assert compared == 0 and not problems


def split_rows(share):
    """Index rows whose rise and fall differ by a share of their mean, rise the greater on
    half of the pins and fall on the other half."""
    rows = []
    for number, pin in enumerate(pins.DRIVEN):
        sign = 1 if number % 2 else -1
        for tr, mean in zip(INDEX, index_curves(pin)[0]):
            rows.append(row(pin, tr, rise=mean * (1 + sign * share / 2),
                            fall=mean * (1 - sign * share / 2)))
    return rows


def test_order_threshold_just_inside_and_past(tmp_path):
    header, _ = table_of()
    inside = split_rows(0.014)
    problems, compared = checks.order_problems(written(tmp_path, header, inside, "inside.lib"), inside)
    assert compared == 0 and not problems
    past = split_rows(0.016)
    problems, compared = checks.order_problems(written(tmp_path, header, past, "past.lib"), past)
    assert compared == len(past) and not problems


def test_value_check_catches_ranges_from_the_wrong_figure(tmp_path):
    header, rows = table_of()
    parsed = written(tmp_path, header, rows)
    problems, compared = checks.value_problems(parsed, header, rows)
    assert compared == (7 + 4 * len(INDEX)) * len(pins.DRIVEN) and not problems
    # a library whose ramp figures were built from C1: its ranges no longer match the runs
    wrong = [dict(r, c_rise=2 * r["c1_rise"], c_fall=2 * r["c1_fall"]) for r in rows]
    parsed_wrong = written(tmp_path, header, wrong, "wrong.lib")
    problems, _ = checks.value_problems(parsed_wrong, header, rows)
    assert any("range" in problem for problem in problems)


def test_value_check_catches_c_rise_written_as_capacitance(tmp_path):
    header, rows = table_of()
    text = write_library(tmp_path / "good.lib", header, rows).read_text()
    pattern = re.compile(r"(\tcapacitance : )[^;]+(;\n\t+rise_capacitance : )([^;]+);")
    bad, count = pattern.subn(r"\g<1>\g<3>\g<2>\g<3>;", text)
    assert count == len(pins.DRIVEN)
    (tmp_path / "bad.lib").write_text(bad)
    problems, _ = checks.value_problems(read_library(str(tmp_path / "bad.lib")), header, rows)
    assert sorted(problem.split()[0] for problem in problems) == sorted(pins.DRIVEN)
    assert all(" capacitance:" in problem for problem in problems)


def test_value_check_catches_receiver_halves_exchanged(tmp_path):
    header, rows = table_of()
    swapped = [dict(r, c1_rise=r["c2_rise"], c2_rise=r["c1_rise"]) for r in rows]
    parsed = written(tmp_path, header, swapped, "swapped.lib")
    problems, _ = checks.value_problems(parsed, header, rows)
    assert {problem.split()[0] for problem in problems} == set(pins.DRIVEN)
    assert all("receiver_capacitance" in problem for problem in problems)


def test_value_check_catches_a_receiver_index_that_is_not_the_tables(tmp_path):
    header, rows = table_of()
    text = write_library(tmp_path / "good.lib", header, rows).read_text()
    start = text.index("receiver_capacitance1_rise")
    bad = text[:start] + text[start:].replace('index_1 ("0.01, 0.0316,', 'index_1 ("0.01, 0.03,', 1)
    assert bad != text
    (tmp_path / "bad.lib").write_text(bad)
    problems, _ = checks.value_problems(read_library(str(tmp_path / "bad.lib")), header, rows)
    assert len(problems) == 1 and "index" in problems[0]


def test_value_check_catches_ranges_from_the_0_0316_ns_rows(tmp_path, monkeypatch):
    header, rows = table_of()
    second = INDEX.index(0.0316)
    monkeypatch.setattr(liberty, "min", lambda values: values[second], raising=False)
    monkeypatch.setattr(liberty, "max", lambda values: values[second], raising=False)
    parsed = written(tmp_path, header, rows)
    problems, _ = checks.value_problems(parsed, header, rows)
    assert {problem.split()[0] for problem in problems} == set(pins.DRIVEN)
    assert all("range" in problem for problem in problems)


def extremes_inside(rows):
    """OUT's C_rise has its greatest before its least, OE_N's C_fall its least before its
    greatest, both inside the index."""
    rise_out = (10.2, 10.51, 10.3, 9.92, 10.05, 10.21)
    fall_oe_n = (7.71, 7.52, 7.65, 7.83, 7.98, 7.80)
    changed = []
    for entry in rows:
        position = INDEX.index(entry["tr_ns"])
        if entry["pin"] == "OUT":
            entry = row("OUT", entry["tr_ns"], rise=rise_out[position], fall=entry["c_fall"])
        elif entry["pin"] == "OE_N":
            entry = row("OE_N", entry["tr_ns"], rise=entry["c_rise"], fall=fall_oe_n[position])
        changed.append(entry)
    return changed


def test_value_check_takes_the_least_and_greatest_value_in_either_order(tmp_path, monkeypatch):
    header, rows = table_of()
    rows = extremes_inside(rows)
    parsed = written(tmp_path, header, rows)
    problems, _ = checks.value_problems(parsed, header, rows)
    assert not problems
    figures = checks.measured_figures(parsed, "lib.lib")
    assert figures["OUT"]["rise_capacitance_range"] == (0.00992, 0.01051)
    assert figures["OE_N"]["fall_capacitance_range"] == (0.00752, 0.00798)

    # a writer that takes the first and the last value
    monkeypatch.setattr(liberty, "min", lambda values: values[0], raising=False)
    monkeypatch.setattr(liberty, "max", lambda values: values[-1], raising=False)
    parsed = written(tmp_path, header, rows, "first_last.lib")
    problems, _ = checks.value_problems(parsed, header, rows)
    named = {tuple(problem.split()[:3]) for problem in problems}
    assert ("OUT", "rise_capacitance_range", "low") in named
    assert ("OUT", "rise_capacitance_range", "high") in named
    assert ("OE_N", "fall_capacitance_range", "low") in named
    assert ("OE_N", "fall_capacitance_range", "high") in named


def test_printed_value_just_inside_and_past_half_a_unit():
    expected = 0.0104693
    unit = 1e-7
    assert checks.printed_from(expected, 0.0104693)
    assert checks.printed_from(expected, expected + 0.49 * unit)
    assert not checks.printed_from(expected, expected + 0.51 * unit)
    assert not checks.printed_from(expected, expected - 0.51 * unit)
    assert checks.printed_from(0.01046935, float(liberty.number(0.01046935)))


# REPRODUCTION AND ALTERATION LIMITS

def liberty_figures(parsed, point):
    return {figure: bound.interpolate(*checks.liberty_curve(parsed, point.pin, figure), point.tr_ns)
            for figure in liberty.CURVES}


def test_reproduction_limit_just_inside_and_past(tmp_path):
    header, rows = table_of()
    parsed = written(tmp_path, header, rows)
    context = FakeContext(tmp_path)
    points = [context.point(pin, 0.1) for pin in checks.REPRODUCTION_SAMPLE]
    for factor in (1.0049, 0.9951):
        outcomes = [Outcome(True, {name: value * factor for name, value in
                                   liberty_figures(parsed, point).items()}) for point in points]
        problems, lines = checks.reproduction_problems(parsed, points, outcomes)
        assert not problems and len(lines) == len(points) * len(liberty.CURVES)
    for factor in (1.0051, 0.9949):
        outcomes = [Outcome(True, liberty_figures(parsed, point)) for point in points]
        outcomes[2].figures["c2_fall"] *= factor
        problems, _ = checks.reproduction_problems(parsed, points, outcomes)
        assert len(problems) == 1 and problems[0].startswith(f"{points[2].pin} c2_fall")
    outcomes = [Outcome(True, liberty_figures(parsed, point)) for point in points]
    outcomes[1] = Outcome(False, message="ngspice: timestep too small")
    problems, _ = checks.reproduction_problems(parsed, points, outcomes)
    assert problems == [f"{points[1].pin}: run failed: ngspice: timestep too small"]


def test_alteration_limit_just_inside_and_past():
    target = SimpleNamespace(pin="OUT", tr_ns=0.3, vccd=1.7)
    fresh = Outcome(True, {curve: 10.0 + number for number, curve in enumerate(liberty.CURVES)})
    for share in (0.9e-6, -0.9e-6):
        altered = Outcome(True, {name: value * (1 + share) for name, value in fresh.figures.items()})
        problems, lines = checks.alteration_problems([(target, altered, fresh)])
        assert not problems and len(lines) == len(liberty.CURVES)
    for share in (1.1e-6, -1.1e-6):
        altered = Outcome(True, dict(fresh.figures))
        altered.figures["c1_fall"] *= 1 + share
        problems, _ = checks.alteration_problems([(target, altered, fresh)])
        assert len(problems) == 1 and problems[0].startswith("OUT c1_fall")
    problems, _ = checks.alteration_problems([(target, Outcome(False, message="measurement: x"), fresh)])
    assert problems == ["OUT: altered measurement: x, fresh ok"]


# MISSING OR GARBLED INPUTS

def test_ci_build_fails_on_a_measurement_code_hash_mismatch(tmp_path, monkeypatch):
    header, rows = table_of()
    header["measurement_code_sha256"] = "0" * 64
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    point_table(monkeypatch, path)
    with pytest.raises(build.BuildFailed) as failure:
        build.ci_build(FakeContext(tmp_path), "test", out=io.StringIO())
    assert "measurement_code_sha256" in str(failure.value) and "0" * 64 in str(failure.value)


def test_a_missing_table_fails_cleanly(tmp_path, monkeypatch):
    point_table(monkeypatch, tmp_path / "absent.csv")
    with pytest.raises(table.TableError) as failure:
        build.ci_build(FakeContext(tmp_path), "test", out=io.StringIO())
    assert isinstance(failure.value, ProjectError) and "absent.csv" in str(failure.value)
    for check in (checks.check_values, checks.check_order, checks.check_unseen, checks.check_kit):
        with pytest.raises(checks.CheckFailed) as failure:
            check(FakeContext(tmp_path))
        assert "absent.csv" in str(failure.value)


def test_a_garbled_table_fails_the_checks_cleanly(tmp_path, monkeypatch):
    header, rows = table_of()
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    path.write_text(path.read_text().replace(",ok,", ",ok,nan,", 1))
    point_table(monkeypatch, path)
    with pytest.raises(checks.CheckFailed):
        checks.check_values(FakeContext(tmp_path))


# PROGRESS

class FakeWorker:
    def __init__(self, netlist, models):
        pass

    def run(self, point):
        return Outcome(True, {curve: 10.0 + number for number, curve in enumerate(liberty.CURVES)})


def test_alter_prints_progress_before_and_after_each_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(checks, "Worker", FakeWorker)
    checks.check_alter(FakeContext(tmp_path))
    captured = capsys.readouterr()
    progress = [line for line in captured.err.splitlines() if line.startswith("samplecap: alter: ")]
    assert len(progress) == 10
    assert progress[0].startswith("samplecap: alter: run 1/5: OUT at 0.1 ns")
    assert re.fullmatch(r"samplecap: alter: 5/5 runs, 0 failed, \d+ s", progress[-1])
    assert "alteration check passed" in captured.out


class FakeSpice:
    def load(self, text):
        self.text = text

    def run_commands(self, commands):
        self.commands = commands

    def vector(self, name):
        return [2e-12]


def test_pad_deck_prints_progress_before_and_after_its_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(checks, "Ngspice", FakeSpice)
    monkeypatch.setattr(checks.deck, "render", lambda point, netlist, models: "* PAD deck\n.end\n")
    checks.check_pad_deck(FakeContext(tmp_path))
    captured = capsys.readouterr()
    progress = [line for line in captured.err.splitlines() if line.startswith("samplecap: pad-deck: ")]
    assert len(progress) == 2 and progress[0].startswith("samplecap: pad-deck: run 1/1: PAD")
    assert re.fullmatch(r"samplecap: pad-deck: 1/1 runs, 0 failed, \d+ s", progress[1])
    assert "driver off: PAD draws 2e-12 A" in captured.out


def test_holdout_file_is_well_formed():
    rows = holdout.load_holdout()
    index = holdout.committed_index(CORNER.name)
    assert {row["pin"] for row in rows} == set(pins.DRIVEN)
    for entry in rows:
        low, high = (index[0], index[1]) if entry["interval"] == "first" else (index[-2], index[-1])
        assert low < entry["tr_ns"] < high
        assert entry["tr_ns"] not in index
    for pin in pins.DRIVEN:
        assert sorted(row["interval"] for row in rows if row["pin"] == pin) == ["first", "last"]


def test_holdout_file_is_what_its_generator_draws():
    with open(holdout.HOLDOUT_FILE) as handle:
        assert handle.read() == holdout.render(holdout.draw(list(corners.CORNERS)))


def test_compare_row_reports_the_worst_figure_in_either_order(tmp_path):
    header, rows = table_of()
    parsed = written(tmp_path, header, rows)
    tr = 0.8
    predicted = {figure: bound.interpolate(*checks.liberty_curve(parsed, "OUT", figure), tr)
                 for figure in ("c1_rise", "c2_fall")}
    small, large = 1.02, 1.04
    first = row("OUT", tr, role="holdout", c1_rise=predicted["c1_rise"] * large,
                c2_fall=predicted["c2_fall"] * small)
    last = row("OUT", tr, role="holdout", c1_rise=predicted["c1_rise"] * small,
               c2_fall=predicted["c2_fall"] * large)
    assert checks.compare_row(parsed, first, ["c1_rise", "c2_fall"])[1][0] == "c1_rise"
    assert checks.compare_row(parsed, last, ["c1_rise", "c2_fall"])[1][0] == "c2_fall"


# NETLIST VIEWS

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VIEW_SCALE = {"extracted": 1.0, "devices": 0.75, "schematic": 0.5}


def view_figures(view, pin, tr):
    """The figures of a run on one view: those of row(), scaled per view."""
    base = row(pin, tr)
    return {name: base[name] * VIEW_SCALE[view] for name in table.FIGURES}


def other_view_rows(view, rows, scale):
    """Rows of another view at the same points, scaled and with rise and fall exchanged, so that
    both the values and the order of the edges differ from the given rows."""
    return [row(entry["pin"], entry["tr_ns"], role=entry["role"], state=entry["state"], view=view,
                rise=scale * entry["c_fall"], fall=scale * entry["c_rise"]) for entry in rows]


def mixed_table():
    """A table whose devices rows come before its extracted rows and its schematic rows after."""
    header, extracted = table_of(holdout_rows=True)
    rows = other_view_rows("devices", extracted, 0.7) + extracted \
        + other_view_rows("schematic", extracted, 0.5)
    return header, extracted, rows


def test_context_prepares_the_liberty_view_unless_told(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "Ngspice", lambda: SimpleNamespace(version="ngspice-test"))
    folder = tmp_path / "build"
    for view in (None, "devices"):
        context = build.Context(CORNER.name, 1, str(folder), False, view=view)
        named = view or "extracted"
        assert context.view == named
        assert context.netlist == str(folder / "netlist" / named / f"{pins.CELL}.spice")
        assert context.netlist_summary == summary(named)
        netlist_names = [name for name in context.hashes if name.startswith("netlist_sha256")]
        assert netlist_names == [f"netlist_sha256_{named}"]
        assert context.hashes[netlist_names[0]] == netlist_hash(named)


def test_full_build_measures_every_view_and_writes_their_rows(tmp_path, monkeypatch):
    out = io.StringIO()
    printed_at_first_run, made = [], []

    def outcomes_of(view):
        def outcome(point):
            if not printed_at_first_run:
                printed_at_first_run.append(out.getvalue())
            return Outcome(True, view_figures(view, point.pin, point.tr_ns))
        return outcome

    def make_context(corner_name, jobs, build_dir, progress, view):
        made.append((corner_name, jobs, build_dir, view))
        context = FakeContext(tmp_path, outcomes=outcomes_of(view), view=view, jobs=jobs)
        contexts[view] = context
        return context

    monkeypatch.setattr(build, "Context", make_context)
    point_table(monkeypatch, tmp_path / "table.csv")
    context = FakeContext(tmp_path, outcomes=outcomes_of("extracted"), jobs=3)
    contexts = {"extracted": context}
    path, header, rows = build.full_build(context, out=out)

    # the plan of every view and every preparation summary, before the first run
    plan = printed_at_first_run[0]
    for view in VIEWS:
        assert f"samplecap: plan, {view} view: " in plan
        for line in summary(view):
            assert f"netlist {view}: {line}" in plan
    assert made == [(CORNER.name, 3, context.build_dir, "devices"),
                    (CORNER.name, 3, context.build_dir, "schematic")]

    # stages named by view
    assert context.stages[0] == "extracted, index"
    assert context.stages[1] == "extracted, middles, round 1"
    assert context.stages[-2:] == ["extracted, side states", "extracted, hold-out"]
    assert contexts["devices"].stages == ["devices, index"]
    assert contexts["schematic"].stages == ["schematic, index"]

    # the table holds every view, the other views on the final index
    index = table.index_of(header)
    read_header, read_rows = table.read_table(path)
    assert read_header == header
    for view in VIEWS:
        assert header[f"netlist_sha256_{view}"] == netlist_hash(view)
        for number, line in enumerate(summary(view), 1):
            assert header[f"netlist_note_{view}_{number}"] == line
    assert {entry["view"] for entry in read_rows} == set(VIEWS)
    for view in ("devices", "schematic"):
        chosen = [entry for entry in read_rows if entry["view"] == view]
        assert sorted((entry["pin"], entry["tr_ns"]) for entry in chosen) \
            == sorted((pin, tr) for pin in pins.DRIVEN for tr in index)
        assert {entry["role"] for entry in chosen} == {"index"}
        assert chosen[0]["c_rise"] == pytest.approx(
            view_figures(view, chosen[0]["pin"], chosen[0]["tr_ns"])["c_rise"], rel=1e-6)

    # the Liberty from the extracted rows
    library, misses = build.library_from_table(CORNER, header, read_rows, "test")
    assert not misses
    assert library["pins"]["OUT"]["c_rise"][index.index(0.1)] == pytest.approx(
        view_figures("extracted", "OUT", 0.1)["c_rise"] / 1000.0, rel=1e-6)


def test_full_build_refuses_code_hashes_that_differ_between_views(tmp_path):
    contexts = {view: FakeContext(tmp_path, view=view) for view in VIEWS}
    assert build.view_hashes(contexts) == hashes()
    contexts["schematic"].hashes = dict(contexts["schematic"].hashes, measurement_code_sha256="0" * 64)
    with pytest.raises(build.BuildFailed, match="measurement_code_sha256 changed .* for the schematic view"):
        build.view_hashes(contexts)


def test_liberty_and_checks_come_from_the_extracted_rows_only(tmp_path, monkeypatch, capsys):
    header, extracted, rows = mixed_table()
    library, misses = build.library_from_table(CORNER, header, rows, "test")
    assert not misses
    assert library == build.library_from_table(CORNER, header, extracted, "test")[0]
    # the devices rows alone would give another library
    devices = [dict(entry, view="extracted") for entry in rows if entry["view"] == "devices"]
    assert build.library_from_table(CORNER, header, devices, "test")[0] != library

    parsed = written(tmp_path, header, rows)
    problems, compared = checks.order_problems(parsed, rows)
    assert compared > 0 and not problems
    assert compared == checks.order_problems(parsed, extracted)[1]
    problems, compared = checks.value_problems(parsed, header, rows)
    assert compared > 0 and not problems
    middle = round(math.sqrt(0.6 * 1.5), 4)
    far = [row("OUT", middle, role="middle", view=view, rise=100.0) for view in ("devices", "schematic")]
    assert build.interval_misses(header, far + rows) == []
    assert build.interval_misses(header, far + rows + [row("OUT", middle, role="middle", rise=100.0)])

    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    point_table(monkeypatch, path)
    for check in (checks.check_values, checks.check_order, checks.check_unseen):
        check(FakeContext(tmp_path))
    out = capsys.readouterr().out
    for text in ("capacitance attribute check passed", "rise and fall order check passed",
                 "unseen-point check passed"):
        assert text in out

    build.ci_build(FakeContext(tmp_path), "test", out=io.StringIO())
    written_path = os.path.join(str(tmp_path / "build"), "lib", CORNER.name, "samplecap_gpiov2.lib")
    figures = checks.measured_figures(read_library(written_path), written_path)
    typical = next(entry for entry in extracted if entry["pin"] == "OUT" and entry["tr_ns"] == 0.1)
    assert checks.printed_from(typical["c_rise"] / 1000.0, figures["OUT"]["rise_capacitance"])
    assert checks.printed_from(typical["c_fall"] / 1000.0, figures["OUT"]["fall_capacitance"])


def test_a_table_without_extracted_rows_fails_clearly(tmp_path, monkeypatch):
    header, extracted, rows = mixed_table()
    others = [entry for entry in rows if entry["view"] != "extracted"]
    message = "no rows of the extracted view"
    with pytest.raises(table.TableError, match=message):
        build.library_from_table(CORNER, header, others, "test")
    with pytest.raises(table.TableError, match=message):
        report.results_text(CORNER.name, header, others, "test")

    path = tmp_path / "table.csv"
    table.write_table(str(path), header, others)
    point_table(monkeypatch, path)
    with pytest.raises(table.TableError, match=message):
        build.ci_build(FakeContext(tmp_path), "test", out=io.StringIO())
    assert not os.path.exists(os.path.join(str(tmp_path / "build"), "lib"))
    for check in (checks.check_values, checks.check_order, checks.check_unseen, checks.check_kit):
        with pytest.raises(checks.CheckFailed, match=message):
            check(FakeContext(tmp_path))


def test_ci_build_checks_the_netlist_hash_of_every_view(tmp_path, monkeypatch):
    header, rows = table_of()
    path = tmp_path / "table.csv"
    table.write_table(str(path), header, rows)
    point_table(monkeypatch, path)
    out = io.StringIO()
    build.ci_build(FakeContext(tmp_path), "test", out=out)
    for view in VIEWS:
        for line in summary(view):
            assert f"netlist {view}: {line}" in out.getvalue()
    assert "from the extracted view of the committed table" in out.getvalue()

    for view in VIEWS:
        name = f"netlist_sha256_{view}"
        for changed in (dict(header, **{name: "0" * 64}),
                        {key: value for key, value in header.items() if key != name}):
            table.write_table(str(path), changed, rows)
            with pytest.raises(build.BuildFailed) as failure:
                build.ci_build(FakeContext(tmp_path), "test", out=io.StringIO())
            text = str(failure.value)
            assert f"{name} (table {changed.get(name)}, now {netlist_hash(view)})" in text
            assert text.count("netlist_sha256") == 1


def list_tables(text):
    """The list-tables of a page as rows of cells."""
    tables, current = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            current = []
            tables.append(current)
        elif current is not None and line.startswith("   * - "):
            current.append([line[len("   * - "):]])
        elif current is not None and line.startswith("     - "):
            current[-1].append(line[len("     - "):])
        elif current is not None and line and not line.startswith("   "):
            current = None
    return tables


def table_headed(text, first_cells):
    found = [rows for rows in list_tables(text) if rows and rows[0][:len(first_cells)] == first_cells]
    assert len(found) == 1, first_cells
    return {tuple(cells[:2]) if first_cells[1] == "view" else cells[0]: cells for cells in found[0][1:]}


def view_table():
    """Rows of every view with unequal values: each view scaled, rise and fall apart, the
    Miller totals of the two edges apart. OUT lacks its devices rows and PAD its schematic run
    at 1.5 ns; the devices rows come first."""
    header, extracted = table_of()
    rows = []
    for view in ("devices", "extracted", "schematic"):
        for entry in extracted:
            if view == "devices" and entry["pin"] == "OUT":
                continue
            if view == "schematic" and entry["pin"] == "PAD" and entry["tr_ns"] == 1.5:
                rows.append(row("PAD", 1.5, view=view, status="failed"))
                continue
            figures = view_figures(view, entry["pin"], entry["tr_ns"])
            figures.update(miller_total_rise=0.3 * VIEW_SCALE[view] + 0.01 * INDEX.index(entry["tr_ns"]),
                           miller_total_fall=0.2 * VIEW_SCALE[view] - 0.01 * INDEX.index(entry["tr_ns"]))
            rows.append(dict(entry, view=view, **figures))
    return header, rows


def test_report_splits_each_pin_into_devices_and_wiring():
    header, rows = view_table()
    text = report.results_text(CORNER.name, header, rows, "samplecap report")
    by_key = {(entry["view"], entry["pin"], entry["tr_ns"]): entry for entry in rows}

    # today's sections from the extracted view
    liberty_rows = table_headed(text, ["pin", "class", "C_rise 0.1 ns"])
    assert liberty_rows["OUT"][2] == f"{by_key[('extracted', 'OUT', 0.1)]['c_rise']:.3f}"
    assert liberty_rows["OUT"][3] == f"{by_key[('extracted', 'OUT', 0.1)]['c_fall']:.3f}"

    # every view
    figures = [("c_rise", 0.1), ("c_fall", 0.1), ("c_rise", 1.5), ("c_fall", 1.5),
               ("c_static_low", 0.1), ("c_static_high", 0.1), ("miller_total_rise", 0.1),
               ("miller_total_fall", 0.1)]
    each = table_headed(text, ["pin", "view", "C_rise 0.1 ns", "C_fall 0.1 ns", "C_rise 1.5 ns",
                               "C_fall 1.5 ns", "static low 0.1 ns", "static high 0.1 ns",
                               "Miller total rise 0.1 ns", "Miller total fall 0.1 ns"])
    assert len(each) == len(pins.DRIVEN) * len(VIEWS)
    for pin in pins.DRIVEN:
        for view in VIEWS:
            cells = each[(pin, view)]
            if (pin, view) in (("OUT", "devices"), ("PAD", "schematic")):
                continue
            assert cells[2:] == [f"{by_key[(view, pin, tr)][name]:.3f}" for name, tr in figures], (pin, view)
    assert each[("OUT", "devices")][2:] == ["lacks the devices view (no ok run at 0.1, 1.5 ns)"] + [""] * 7
    assert each[("PAD", "schematic")][2:] == ["lacks the schematic view (no ok run at 1.5 ns)"] + [""] * 7

    # wiring share at 0.1 ns
    wiring = table_headed(text, ["pin", "wiring C_rise", "wiring C_rise (percent)", "wiring C_fall",
                                 "wiring C_fall (percent)"])
    for pin in pins.DRIVEN:
        if pin == "OUT":
            assert wiring[pin][1:] == ["lacks the devices view (no ok run at 0.1, 1.5 ns)", "", "", ""]
            continue
        cells = []
        for name in ("c_rise", "c_fall"):
            whole = by_key[("extracted", pin, 0.1)][name]
            share = whole - by_key[("devices", pin, 0.1)][name]
            cells += [f"{share:+.3f}", f"{100 * share / whole:+.1f}"]
        assert wiring[pin][1:] == cells, pin
    assert wiring["OE_N"][2] == "+25.0" and wiring["OE_N"][4] == "+25.0"
    assert "Pins lacking a view: OUT (devices), PAD (schematic)." in text

    # runs of each view, failures named with their view
    assert f"Runs of each view: extracted {len(pins.DRIVEN) * len(INDEX)} (0 failed)" in text
    assert "- schematic, PAD (index, driver_off) at 1.5 ns: ngspice: timestep too small" in text


def test_kit_page_names_the_view_and_the_run(tmp_path, monkeypatch, capsys):
    header, extracted, rows = mixed_table()
    path = tmp_path / "char" / "table.csv"
    table.write_table(str(path), header, rows)
    point_table(monkeypatch, path)
    monkeypatch.setattr(build, "ROOT", str(tmp_path))
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(checks.kit, "kit_liberty_path",
                        lambda corner: os.path.join(CASES, "liberty_kit_small.lib"))
    checks.check_kit(FakeContext(tmp_path))
    page = (tmp_path / "doc" / "kit_finding.rst").read_text()
    joined = " ".join(page.split())
    assert "is taken from the extracted view of the pad, in the runs recorded in ``char/table.csv``" in joined
    assert f"(extracted netlist sha256 ``{netlist_hash('extracted')}``, " \
           f"measurement_version of the sources, ngspice of the sources)" in joined
    typical = next(entry for entry in extracted if entry["pin"] == "OUT" and entry["tr_ns"] == 0.1)
    out_row = table_headed(page, ["pin", "ours (pF)"])["OUT"]
    assert out_row[1] == f"{(typical['c_rise'] + typical['c_fall']) / 2000.0:.5f}"


# COMMAND LINE

def test_check_command_prints_a_miss_as_one_line_and_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "Context", lambda corner, jobs: FakeContext(tmp_path))
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n")
    assert cli.main(["check", "reproduce", "--liberty", str(path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"samplecap: reproduction missed: Liberty {path} not read")

    point_table(monkeypatch, tmp_path / "absent.csv")
    assert cli.main(["check", "values"]) == 1
    assert capsys.readouterr().out.startswith("samplecap: measurement table not read")


def test_check_options_go_with_their_own_check(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "Context", lambda corner, jobs: FakeContext(tmp_path))
    assert cli.main(["check", "order", "--liberty", "x.lib"]) == 2
    assert "--liberty goes with the reproduce check only" in capsys.readouterr().err
    assert cli.main(["check", "values", "--fresh"]) == 2
    assert "--fresh goes with the unseen check only" in capsys.readouterr().err
