import csv
import io
import math
import os
import re
from types import SimpleNamespace

import pytest

from samplecap import bound, build, checks, cli, corners, holdout, liberty, pins, table
from samplecap.errors import ProjectError
from samplecap.liberty_reader import read_library
from samplecap.runner import Outcome

CORNER = corners.corner("tt_025C_1v80")
INDEX = (0.01, 0.0316, 0.1, 0.2449, 0.6, 1.5)
COMMITTED = build.table_path(CORNER.name)
HASH_NAMES = ("netlist_sha256", "deck_templates_sha256", "measurement_code_sha256", "ngspice",
              "measurement_version")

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


def row(pin, tr, role="index", state=None, status="ok", rise=None, fall=None, **figures):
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
    entry = {"pin": pin, "state": state or pins.state_for(pin), "role": role, "tr_ns": tr,
             "vccd": 1.8, "vddio": 3.3, "temp": 25.0, "status": status,
             "driver_off_current": "", "deck_sha256": "0" * 64,
             "message": "" if status == "ok" else "ngspice: timestep too small"}
    entry.update(values if status == "ok" else {name: "" for name in table.FIGURES})
    return entry


def hashes():
    return {name: f"{name} of the sources" for name in HASH_NAMES}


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

    def __init__(self, tmp_path, outcomes=None, table_hashes=None):
        self.corner = CORNER
        self.build_dir = str(tmp_path / "build")
        self.hashes = table_hashes or hashes()
        self.progress = True
        self.netlist = "netlist.spice"
        self.models = "models.spice"
        self.outcomes = outcomes
        self.stages = []

    def point(self, pin, tr_ns, state=None, vccd=None):
        return SimpleNamespace(pin=pin, tr_ns=float(tr_ns), state=pins.state_for(pin, state),
                               vccd=CORNER.vccd if vccd is None else vccd)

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

def failed_copy(source, target, pin="SLOW", tr=0.1, message="ngspice: timestep too small"):
    """A copy of a table with one operating index run marked failed; returns its header."""
    with open(source) as handle:
        lines = handle.read().splitlines(keepends=True)
    head = [line for line in lines if line.startswith("#")]
    reader = csv.DictReader([line for line in lines if not line.startswith("#")])
    rows = list(reader)
    marked = 0
    for entry in rows:
        if (entry["pin"], entry["role"], entry["state"]) == (pin, "index", pins.state_for(pin)) \
                and float(entry["tr_ns"]) == tr:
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
    header = failed_copy(COMMITTED, copy)
    point_table(monkeypatch, copy)
    context = FakeContext(tmp_path, table_hashes={name: header[name] for name in HASH_NAMES})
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
