import math

import pytest

from samplecap import build, checks, corners, liberty, pins

INDEX = (0.01, 0.1, 0.6, 1.5)
CORNER = corners.corner("tt_025C_1v80")


def row(pin, tr, role="index", state=None, status="ok", **figures):
    base = 10.0 + 2.0 * math.log10(tr / 0.01)
    values = {"c_rise": base + 0.5, "c_fall": base - 0.5, "c1_rise": base, "c2_rise": base + 1.0,
              "c1_fall": base - 1.0, "c2_fall": base, "c_static_low": 9.0, "c_static_high": 8.0,
              "miller_rise": 1.0, "miller_fall": 0.5, "q_whole_rise": 18.0, "q_whole_fall": -18.0,
              "i_dc_low": 0.0, "i_dc_high": 0.0}
    values.update(figures)
    entry = {"pin": pin, "state": state or pins.state_for(pin), "role": role, "tr_ns": tr,
             "vccd": 1.8, "vddio": 3.3, "temp": 25.0, "status": status,
             "driver_off_current": "", "deck_sha256": "0" * 64, "message": "" if status == "ok" else "failed"}
    entry.update(values if status == "ok" else {name: "" for name in build.TABLE_FIGURES})
    return entry


def table(extra=()):
    rows = [row(pin, tr) for pin in pins.DRIVEN for tr in INDEX]
    return {"index": " ".join(f"{tr:g}" for tr in INDEX)}, rows + list(extra)


def written(tmp_path, header, rows):
    library, misses = build.library_from_table(CORNER, header, rows, "test")
    path = tmp_path / "lib.lib"
    liberty.write_library(library, str(path))
    return liberty.read_library(str(path)), dict(misses)


# TABLE

def test_table_round_trip_and_garbled_tables(tmp_path):
    header, rows = table()
    path = tmp_path / "table.csv"
    build.write_table(str(path), header, rows)
    read_header, read_rows = build.read_table(str(path))
    assert read_header["index"] == header["index"]
    assert read_rows[5]["c_rise"] == pytest.approx(rows[5]["c_rise"])
    text = path.read_text()
    (tmp_path / "short.csv").write_text(text.rsplit(",", 3)[0] + "\n")
    with pytest.raises(ValueError):
        build.read_table(str(tmp_path / "short.csv"))
    (tmp_path / "status.csv").write_text(text.replace(",ok,", ",maybe,", 1))
    with pytest.raises(ValueError):
        build.read_table(str(tmp_path / "status.csv"))
    (tmp_path / "nan.csv").write_text(text.replace(",ok,", ",ok,nan,", 1).replace(",10.5,", ",", 1))
    with pytest.raises(ValueError):
        build.read_table(str(tmp_path / "nan.csv"))
    (tmp_path / "columns.csv").write_text(text.replace("c_rise", "c_up", 1))
    with pytest.raises(ValueError):
        build.read_table(str(tmp_path / "columns.csv"))
    with pytest.raises(FileNotFoundError):
        build.read_table(str(tmp_path / "missing.csv"))


def test_a_pin_with_a_failed_index_run_is_left_out():
    header, rows = table()
    rows = [r for r in rows if not (r["pin"] == "SLOW" and r["tr_ns"] == 0.6)]
    rows.append(row("SLOW", 0.6, status="failed"))
    library, misses = build.library_from_table(CORNER, header, rows, "test")
    assert "SLOW" not in library["pins"]
    assert [pin for pin, _ in misses] == ["SLOW"]
    assert "0.6" in misses[0][1]


# BOUND

def test_bound_is_five_percent_or_a_tenth_of_a_femtofarad():
    assert build.within_bound(10.0, 10.49)
    assert not build.within_bound(10.0, 10.51)
    assert build.within_bound(1.0, 1.099)
    assert not build.within_bound(1.0, 1.101)
    assert not build.within_bound(1.0, 0.899)


def test_interval_miss_just_past_the_bound():
    header, rows = table()
    middle = round(math.sqrt(0.6 * 1.5), 4)
    left, right = row("OUT", 0.6), row("OUT", 1.5)
    predicted = liberty.interpolate([0.6, 1.5], [left["c_rise"], right["c_rise"]], middle)
    inside = row("OUT", middle, role="middle", c_rise=predicted / 1.049)
    assert not [m for m in build.interval_misses(header, rows + [inside]) if m[1] == "c_rise"]
    past = row("OUT", middle, role="middle", c_rise=predicted / 1.051)
    misses = build.interval_misses(header, rows + [past])
    assert [(m[0], m[1], m[2], m[3]) for m in misses] == [("OUT", "c_rise", 0.6, 1.5)]


# CHECKS ON A WRITTEN LIBRARY

def test_unseen_comparison_just_inside_and_past(tmp_path):
    header, rows = table()
    parsed, left_out = written(tmp_path, header, rows)
    tr = 0.8
    index, values = checks.liberty_curve(parsed, "OUT", "c1_rise")
    predicted = liberty.interpolate(index, values, tr)
    inside = row("OUT", tr, role="holdout", c1_rise=predicted / 1.049)
    share, _ = checks.compare_row(parsed, inside, ["c1_rise"])
    assert share < 1.0
    past = row("OUT", tr, role="holdout", c1_rise=predicted / 1.051)
    share, (figure, _, _) = checks.compare_row(parsed, past, ["c1_rise"])
    assert share > 1.0 and figure == "c1_rise"


def test_order_check_catches_a_swap_in_both_orders(tmp_path):
    header, rows = table()
    parsed, left_out = written(tmp_path, header, rows)
    problems, compared = checks.order_problems(parsed, rows, left_out)
    assert compared > 0 and not problems
    # the same table with rise and fall exchanged in the runs, against the same library
    swapped = [dict(r, c_rise=r["c_fall"], c_fall=r["c_rise"]) for r in rows]
    problems, _ = checks.order_problems(parsed, swapped, left_out)
    assert problems
    # and a library written from the exchanged runs, against the original runs
    parsed_swapped, _ = written(tmp_path, header, [dict(r, c1_rise=r["c1_fall"], c1_fall=r["c1_rise"],
                                                         c2_rise=r["c2_fall"], c2_fall=r["c2_rise"],
                                                         c_rise=r["c_fall"], c_fall=r["c_rise"])
                                                    for r in rows])
    problems, _ = checks.order_problems(parsed_swapped, rows, left_out)
    assert problems


def test_order_check_ignores_differences_inside_its_threshold(tmp_path):
    header, rows = table()
    close = [dict(r, c_rise=r["c_fall"] * 1.014) for r in rows]
    parsed, left_out = written(tmp_path, header, close)
    problems, compared = checks.order_problems(parsed, close, left_out)
    assert compared == 0 and not problems


def test_value_check_catches_ranges_from_the_wrong_figure(tmp_path):
    header, rows = table()
    parsed, left_out = written(tmp_path, header, rows)
    problems, compared = checks.value_problems(parsed, header, rows, left_out)
    assert compared == 7 * len(pins.DRIVEN) and not problems
    # a library whose ramp figures were built from C1: its ranges no longer match the runs
    wrong = [dict(r, c_rise=2 * r["c1_rise"], c_fall=2 * r["c1_fall"]) for r in rows]
    parsed_wrong, _ = written(tmp_path, header, wrong)
    problems, _ = checks.value_problems(parsed_wrong, header, rows, left_out)
    assert any("range" in problem for problem in problems)


def test_holdout_file_is_well_formed():
    rows = build.load_holdout()
    assert {row["pin"] for row in rows} == set(pins.DRIVEN)
    for entry in rows:
        low, high = (0.01, 0.1) if entry["interval"] == "first" else (0.6, 1.5)
        assert low < entry["tr_ns"] < high
        assert entry["tr_ns"] not in INDEX


def test_compare_row_reports_the_worst_figure_in_either_order(tmp_path):
    header, rows = table()
    parsed, _ = written(tmp_path, header, rows)
    tr = 0.8
    predicted = {figure: liberty.interpolate(*checks.liberty_curve(parsed, "OUT", figure), tr)
                 for figure in ("c1_rise", "c2_fall")}
    small, large = 1.02, 1.04
    first = row("OUT", tr, role="holdout", c1_rise=predicted["c1_rise"] * large,
                c2_fall=predicted["c2_fall"] * small)
    last = row("OUT", tr, role="holdout", c1_rise=predicted["c1_rise"] * small,
               c2_fall=predicted["c2_fall"] * large)
    assert checks.compare_row(parsed, first, ["c1_rise", "c2_fall"])[1][0] == "c1_rise"
    assert checks.compare_row(parsed, last, ["c1_rise", "c2_fall"])[1][0] == "c2_fall"
