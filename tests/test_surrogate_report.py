import copy
import math
import os
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from samplecap import build
from samplecap.liberty import release
from samplecap.models import stored
from samplecap.engine import procedure
from samplecap import cli
from samplecap import corners
from samplecap.models import holdout
from samplecap.liberty import writer as liberty
from samplecap.pad import netlist
from samplecap.pad import pins
from samplecap import report
from samplecap.models import surrogate
from samplecap.models import sweep
from samplecap.pad import table
from samplecap.liberty.reader import read_library
from samplecap.engine.runner import Outcome

PROCESS = "tt"
CORNER_NAMES = ("tt_025C_1v80", "tt_025C_1v40")
CORNER = "tt_025C_1v40"            # the corner that planted Liberty errors go to
INDEX = list(holdout.BASE_INDEX)
COMMAND = "samplecap report --corner tt_025C_1v80 --surrogate"
START = len(sweep.start_conditions(PROCESS))   # start points of every pin
# fixed hyperparameters (log variance, three log length scales, log noise), so that no fit
# optimises and the module's models take well under a second
THETA = [0.0, 0.0, 0.0, 0.0, math.log(1e-8)]
# core pins whose figures are equal at every condition, so that their surrogates and Liberty
# give exactly FLAT_VALUE and a planted error has a size known by hand
FLAT = ("DM[0]", "DM[1]")
FLAT_VALUE = 10.0                  # fF
SAMPLED_PIN = "OUT"
SAMPLED = (sweep.Condition(0.1, 1.6, 60.0), sweep.Condition(0.3, 1.7, -5.0))
FAILED_SAMPLED = "run stopped at 3.1e-08 s, short of 4e-08 s"
FAILED_HOLDOUT = "whole-edge charges differ by 0.8 percent"
GRID_PIN = "HLD_H_N"
# fF added to a pin's figures; C_rise and C_fall stay the mean of their C1 and C2, as measured
OFFSETS = {"c_fall": 0.2, "c1_rise": -0.1, "c2_rise": 0.1, "c1_fall": 0.1, "c2_fall": 0.3,
           "c_static_low": -0.5, "c_static_high": -0.4, "c_whole_rise": 0.6, "c_whole_fall": 0.7}


# SYNTHETIC SWEEP TABLE

def value(pin, figure, condition):
    """A smooth figure in fF: a few percent over the box, linear in the unit cube."""
    if pin in FLAT:
        return FLAT_VALUE
    u = sweep.to_unit(condition)
    base = 5.0 + pins.DRIVEN.index(pin) + OFFSETS.get(figure, 0.0)
    return base * (1 + 0.02 * u[0] + 0.03 * u[1] - 0.01 * u[2])


def surrogate_points(pin=None):
    return [sweep.Condition(row["tr_ns"], row["vccd"], row["temp"])
            for row in holdout.load_holdout(kind="surrogate")
            if row["process"] == PROCESS and (pin is None or row["pin"] == pin)]


def liberty_point(pin, corner_name, interval):
    for row in holdout.load_holdout(kind="liberty"):
        if (row["pin"], row["corner"], row["interval"]) == (pin, corner_name, interval):
            return sweep.corner_condition(corner_name, row["tr_ns"])
    raise AssertionError(f"no Liberty hold-out point of {pin} at {corner_name}")


def text_row(pin, condition, role, planted=None, failed=None):
    entry = {"pin": pin, "state": pins.state_for(pin), "role": role, "tr_ns": condition.tr_ns,
             "vccd": condition.vccd, "vddio": sweep.VDDIO, "temp": condition.temp,
             "status": "failed" if failed else "ok", "driver_off_current": "",
             "deck_key": "0" * table.DECK_KEY_DIGITS, "message": failed or ""}
    for figure in table.SWEEP_FIGURES:
        number = (planted or {}).get(figure, value(pin, figure, condition))
        entry[figure] = "" if failed else f"{number:.{table.DIGITS}g}"
    return {name: str(text) for name, text in entry.items()}


def text_rows(planted=(), failed=(), skipped=(), process=PROCESS):
    """Every listed hold-out point of the process and every Liberty hold-out point, the start
    points of every pin and two sampled points of SAMPLED_PIN, the second failed; planted maps
    (pin, condition) to figure values."""
    planted = dict(planted)
    failed = {(SAMPLED_PIN, SAMPLED[1]): FAILED_SAMPLED,
              ("PAD", liberty_point("PAD", CORNER, "0.01-0.03")): FAILED_HOLDOUT, **dict(failed)}
    specs = [(row["pin"], sweep.Condition(row["tr_ns"], row["vccd"], row["temp"]), "holdout")
             for row in holdout.load_holdout(kind="surrogate") if row["process"] == process]
    specs += [(row["pin"], sweep.corner_condition(row["corner"], row["tr_ns"]), "holdout")
              for row in holdout.load_holdout(kind="liberty")]
    specs += [(pin, condition, "start") for condition in sweep.start_conditions(process)
              for pin in pins.DRIVEN]
    specs += [(SAMPLED_PIN, condition, "sampled") for condition in SAMPLED]
    return [text_row(pin, condition, role, planted.get((pin, condition)),
                     failed.get((pin, condition)))
            for pin, condition, role in specs if (pin, condition) not in skipped]


def parsed(rows):
    return [table.parse_sweep_row(row, f"row {number}") for number, row in enumerate(rows)]


def header(**changes):
    """The header that the build writes; a change to None removes the entry."""
    entries = {table.netlist_hash_name(netlist.LIBERTY_VIEW): "a" * 64,
               "deck_templates_sha256": "b" * 64, "measurement_code_sha256": "c" * 64,
               "ngspice": "ngspice-45", "measurement_version": "measure-4", "process": PROCESS,
               "corners": " ".join(CORNER_NAMES), "index": " ".join(f"{tr:g}" for tr in INDEX),
               "unchecked_intervals": "0.01-0.03", "start_seed": "7", "holdout_seed": "11",
               "attempt_limit": str(START + 2), "deviation_limit": "0.2", "batch": "3"}
    for pin in pins.DRIVEN:
        entries[f"sampling_{pin}"] = f"deviation {START} 0 0.1834"
    entries[f"sampling_{SAMPLED_PIN}"] = f"attempts {START + 2} 1"
    entries[f"sampling_{GRID_PIN}"] = f"grid {START} 0"
    entries.update(changes)
    return {name: text for name, text in entries.items() if text is not None}


@pytest.fixture(autouse=True)
def listed(monkeypatch):
    """The corners that the pending list leaves out, with their reasons: none, unless a test
    names some."""
    names = {}
    monkeypatch.setattr(release, "pending_corners", lambda path=None: dict(names))
    return names


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """Models of every pin fitted to the start and sampled rows, saved, and the Liberty of each
    corner written from them and read back."""
    folder = tmp_path_factory.mktemp("surrogate")
    build_dir = str(folder / "build")
    rows = parsed(text_rows())
    models = {pin: surrogate.fit_pin(rows, pin, {figure: THETA for figure in surrogate.FIGURES})
              for pin in pins.DRIVEN}
    model_file = str(folder / f"{PROCESS}.json")
    surrogate.save_models(models, rows, model_file, PROCESS)
    staged = release.write_corner_libraries(models, PROCESS, holdout.RELEASE_INDEX, build_dir,
                                          "test_surrogate_report")
    paths = release.release(staged, set(), build_dir, PROCESS)
    return SimpleNamespace(build_dir=build_dir, models=models, paths=paths, model_file=model_file,
                           libraries={name: read_library(path) for name, path in paths.items()})


@pytest.fixture
def table_file(tmp_path, monkeypatch):
    path = str(tmp_path / "char" / f"{PROCESS}.csv")
    table.write_table(path, header(), text_rows(), table.SWEEP_COLUMNS)
    monkeypatch.setattr(stored, "sweep_table_path", lambda process: path)
    monkeypatch.setattr(stored, "models_path",
                        lambda process, root=None: str(tmp_path / "char" / f"{process}.json"))
    monkeypatch.setattr(stored, "record_path",
                        lambda process, root=None: str(tmp_path / "char" / f"{process}_build.txt"))
    (tmp_path / "char" / f"{PROCESS}_build.txt").write_text(RECORD)
    return path


RECORD = """# written by samplecap build --process tt beside char/tt.csv: the workers and the stages
jobs = 8
stage start points = 3120 s, 400 runs measured, 0 taken from the committed table, 0 from the cache
stage fit and index = 52 s
"""


@pytest.fixture
def committed(fitted, table_file):
    """The fitted hyperparameters, committed beside the table."""
    shutil.copyfile(fitted.model_file, stored.models_path(PROCESS))
    return fitted


# READING THE PAGE

def page(fitted, rows=None, **changes):
    return report.surrogate_text(PROCESS, header(**changes), parsed(rows or text_rows()),
                                 fitted.models, fitted.libraries, COMMAND)


def records(text, second_heading):
    """The rows of the page's list table whose second heading is given, as dicts by heading."""
    for block in text.split(".. list-table::")[1:]:
        cells = []
        for line in block.splitlines():
            if line.startswith("   * - "):
                cells.append([line[len("   * - "):]])
            elif line.startswith("     - "):
                cells[-1].append(line[len("     - "):])
            elif cells and not line.strip():
                break
        if cells[0][1] == second_heading:
            return [dict(zip(cells[0], row)) for row in cells[1:]]
    raise AssertionError(f"no table with the heading {second_heading}")


def by_first(text, second_heading):
    found = records(text, second_heading)
    first = next(iter(found[0]))
    return {entry[first]: entry for entry in found}


# THE PAGE

def test_page_counts_the_runs_of_each_pin_and_why_its_sampling_stopped(fitted):
    found = by_first(page(fitted), "class")
    assert (found[SAMPLED_PIN]["runs"], found[SAMPLED_PIN]["failed"]) == (str(START + 2), "1")
    assert found[SAMPLED_PIN]["why sampling stopped"] == f"{START + 2} attempts, the limit"
    assert (found["DM[0]"]["runs"], found["DM[0]"]["failed"]) == (str(START), "0")
    assert found["DM[0]"]["why sampling stopped"] == "deviation 0.1834 below 0.2"
    assert found[GRID_PIN]["why sampling stopped"] == "no candidate left"
    assert list(found) == list(pins.DRIVEN)


def test_page_gives_planted_errors_in_percent_and_share_of_the_bound(fitted):
    # surrogate 10 fF against 10.3 fF measured is 0.3 / 10.3 = 2.91 percent, and
    # 0.3 / (0.05 * 10.3) = 0.58 of the bound; Liberty 10 fF against 9.8 fF measured is
    # 0.2 / 9.8 = 2.04 percent and 0.2 / 0.49 = 0.41 of the bound
    first = surrogate_points("DM[0]")[0]
    point = liberty_point("DM[0]", CORNER, "1-1.5")
    text = page(fitted, text_rows({("DM[0]", first): {"c_fall": 10.3},
                                   ("DM[0]", point): {"c_rise": 9.8}}))
    pin = by_first(text, "class")["DM[0]"]
    assert pin["surrogate"] == "2.91 (0.58)"
    assert pin[f"Liberty {CORNER}"] == "2.04 (0.41)"
    assert pin["Liberty tt_025C_1v80"] == "0.00 (0.00)"
    core = by_first(text, "pins")["core"]
    assert core["surrogate"] == "2.91 (0.58)"
    assert core[f"Liberty {CORNER}"] == "2.04 (0.41)"
    assert core["bound"] == "5 percent or 0.1 fF"


@pytest.mark.parametrize("first, second", [(10.3, 10.1), (10.1, 10.3)])
def test_pin_error_is_the_worst_point_in_either_order(fitted, first, second):
    points = surrogate_points("DM[0]")
    text = page(fitted, text_rows({("DM[0]", points[0]): {"c_fall": first},
                                   ("DM[0]", points[1]): {"c_rise": second}}))
    assert by_first(text, "class")["DM[0]"]["surrogate"] == "2.91 (0.58)"


@pytest.mark.parametrize("first, second, first_liberty, second_liberty",
                         [(10.3, 10.2, 9.7, 9.8), (10.2, 10.3, 9.8, 9.7)])
def test_class_error_is_the_worst_pin_in_either_order(fitted, first, second, first_liberty,
                                                      second_liberty):
    # Liberty 10 fF against 9.7 fF measured is 0.3 / 9.7 = 3.09 percent, 0.3 / 0.485 = 0.62 of
    # the bound
    planted = {("DM[0]", surrogate_points("DM[0]")[0]): {"c_fall": first},
               ("DM[1]", surrogate_points("DM[1]")[0]): {"c_fall": second},
               ("DM[0]", liberty_point("DM[0]", CORNER, "1-1.5")): {"c1_rise": first_liberty},
               ("DM[1]", liberty_point("DM[1]", CORNER, "1-1.5")): {"c1_rise": second_liberty}}
    core = by_first(page(fitted, text_rows(planted)), "pins")["core"]
    assert core["surrogate"] == "2.91 (0.58)"
    assert core[f"Liberty {CORNER}"] == "3.09 (0.62)"


@pytest.mark.parametrize("source, measured, past", [
    ("surrogate", 10.53, True),    # 0.53 / 0.5265 = 1.007 of the bound
    ("surrogate", 10.52, False),   # 0.52 / 0.526 = 0.989
    (f"Liberty {CORNER}", 9.52, True),     # 0.48 / 0.476 = 1.008
    (f"Liberty {CORNER}", 9.53, False),    # 0.47 / 0.4765 = 0.986
])
def test_a_point_just_past_the_bound_is_listed(fitted, source, measured, past):
    if source == "surrogate":
        point = surrogate_points("DM[0]")[0]
    else:
        point = liberty_point("DM[0]", CORNER, "0.01-0.03")
    text = page(fitted, text_rows({("DM[0]", point): {"c_fall": measured}}))
    if past:
        (listed,) = records(text, "point")
        assert (listed["source"], listed["figure"]) == (source, "c_fall")
        assert listed["point"] == f"DM[0] at {point.label()}"
        assert float(listed["share of the bound"]) > 1.0
        assert "Every compared hold-out point lies within the bound." not in text
    else:
        assert "Every compared hold-out point lies within the bound." in text


def test_failed_runs_are_listed_and_counted(fitted):
    text = page(fitted)
    failed = records(text, "conditions")
    assert [(row["pin"], row["role"], row["message"]) for row in failed] == [
        ("PAD", "holdout", FAILED_HOLDOUT), (SAMPLED_PIN, "sampled", FAILED_SAMPLED)]
    assert failed[1]["conditions"] == SAMPLED[1].label()
    assert "2 runs failed. None of them enters a fit or a comparison." in " ".join(text.split())
    pad = by_first(text, "class")["PAD"]
    assert pad[f"Liberty {CORNER}"].endswith(", 1 failed")
    assert not pad["Liberty tt_025C_1v80"].endswith("failed")


def test_runs_are_set_against_the_full_grid(fitted):
    # 7 index transitions at 5 VCCD and 5 temperatures make 175 runs per pin, 3500 for 20 pins
    held = len(surrogate_points()) + len(holdout.load_holdout(kind="liberty"))
    runs = by_first(page(fitted), "runs")
    sampled = START * 20 + 2
    assert runs["start and sampled"]["runs"] == str(sampled)
    assert runs["start and sampled"]["share of the full grid"] == f"{sampled / 3500:.3f}"
    assert runs["start, sampled and hold-out"]["runs"] == str(sampled + held)
    assert runs["start, sampled and hold-out"]["share of the full grid"] == \
        f"{(sampled + held) / 3500:.3f}"


def test_page_names_the_table_hashes_index_and_unchecked_intervals(fitted):
    text = " ".join(page(fitted).split())
    assert f"``char/{PROCESS}.csv``" in text
    assert f"``{'a' * 64}``" in text and "measure-4" in text and "ngspice-45" in text
    assert f"generated by ``{COMMAND}``" in text and "is not edited" in text
    assert ("the transitions 0.01, 0.03, 0.1, 0.1732, 0.3, 0.4243, 0.6, 1 and 1.5 ns, the release "
            "index") in text
    # the table's index is the base index, so its refinement added nothing
    assert ("The refinement of process tt starts from the base index, 0.01, 0.03, 0.1, 0.3, 0.6, "
            "1 and 1.5 ns, and adds nothing.") in text
    assert "still misses in 0.01 to 0.03 ns." in text
    assert "no interval misses" in " ".join(page(fitted, unchecked_intervals="none").split())


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("changes", [
    {"sampling_DM[0]": None},
    {"sampling_DM[0]": f"deviation {START} 0"},
    {"sampling_DM[0]": f"deviation {START + 1} 0 0.1834"},
    {f"sampling_{SAMPLED_PIN}": f"attempts {START + 2} 0"},
    {"sampling_DM[0]": f"converged {START} 0"},
    {"sampling_DM[0]": f"deviation {START} 0 0.2"},
    {"sampling_DM[0]": "deviation twenty 0 0.1"},
    {"measurement_version": None},
    {table.netlist_hash_name(netlist.LIBERTY_VIEW): None},
    {"unchecked_intervals": "0.01to0.03"},
    {"index": "0.01 fast"},
    {"process": "nokit"},
    {"corners": "tt_025C_1v80 tt_025C_1v40 tt_100C_1v80"},
])
def test_a_missing_or_garbled_header_entry_fails(fitted, changes):
    with pytest.raises(report.ReportError):
        page(fitted, **changes)


@pytest.mark.parametrize("skipped", [
    lambda: ("DM[0]", surrogate_points("DM[0]")[1]),
    lambda: ("OUT", liberty_point("OUT", CORNER, "1-1.5")),
])
def test_a_hold_out_point_missing_from_the_table_fails(fitted, skipped):
    with pytest.raises(report.ReportError, match="missing from the table"):
        page(fitted, text_rows(skipped={skipped()}))


def test_a_surrogate_prediction_that_is_not_a_number_fails(fitted):
    models = dict(fitted.models)
    models["DM[0]"] = SimpleNamespace(predict=lambda conditions, figure: ([math.nan], [0.0]))
    with pytest.raises(report.ReportError, match="predicts nan"):
        report.surrogate_text(PROCESS, header(), parsed(text_rows()), models, fitted.libraries,
                              COMMAND)


def test_a_liberty_value_that_is_not_a_number_fails(fitted):
    libraries = copy.deepcopy(fitted.libraries)
    curve = libraries[CORNER]["cells"][pins.CELL]["pins"]["DM[0]"]["receiver"][
        "receiver_capacitance1_rise"]
    curve["values"] = [math.nan] * len(curve["values"])
    with pytest.raises(report.ReportError, match="DM\\[0\\]"):
        report.surrogate_text(PROCESS, header(), parsed(text_rows()), fitted.models, libraries,
                              COMMAND)


def test_write_surrogate_writes_the_page_from_the_files(fitted, committed, tmp_path,
                                                       monkeypatch):
    monkeypatch.setattr(surrogate, "OPTIMA_STARTS", 2)
    monkeypatch.setattr(report, "surrogate_text", lambda *arguments: "the page\n")
    found = []
    original = report.optima_entries
    monkeypatch.setattr(report, "optima_entries", lambda *arguments: found.append(arguments[2:])
                        or original(arguments[0], arguments[1], arguments[2], ("OUT", "DM[0]")))
    path = report.write_surrogate(PROCESS, COMMAND, fitted.build_dir, doc_dir=str(tmp_path))
    assert path == str(tmp_path / f"surrogate_{PROCESS}.rst")
    with open(path) as handle:
        text = handle.read()
    _, rows = table.read_sweep_table(stored.sweep_table_path(PROCESS))
    entries = original(rows, fitted.models, PROCESS, ("OUT", "DM[0]"))
    assert text == "the page\n\n" + "\n".join(report.record_text(PROCESS)).rstrip("\n") \
        + "\n\n" + "\n".join(report.optima_text(entries)).rstrip("\n") + "\n"
    assert "Other optima of the likelihood" in text
    assert found == [(PROCESS, pins.DRIVEN)]


def test_the_page_of_the_files_is_the_page_of_its_parts(fitted, committed, tmp_path, monkeypatch):
    monkeypatch.setattr(report, "optima_entries", lambda *arguments: [])
    path = report.write_surrogate(PROCESS, COMMAND, fitted.build_dir, doc_dir=str(tmp_path))
    with open(path) as handle:
        text = handle.read()
    assert text == page(fitted).rstrip("\n") + "\n\n" \
        + "\n".join(report.record_text(PROCESS)).rstrip("\n") + "\n\n" \
        + "\n".join(report.optima_text([])).rstrip("\n") + "\n"


def test_optima_table_gives_each_other_optimum_with_its_largest_difference():
    entries = [("INP_DIS", "c_fall", 26.021, 24.55, 1.0806, 0.2161, "1.3551 ns at tt_025C_1v80"),
               ("DM[0]", "c2_rise", 12.5, 12.25, 0.4, 0.08, "0.277 ns, 1.515 V, -20.7 C")]
    text = "\n".join(report.optima_text(entries))
    found = records(text, "curve")
    assert [(entry["pin"], entry["curve"], entry["log likelihood, committed"],
             entry["log likelihood, other"], entry["largest difference (percent)"],
             entry["share of the bound"], entry["at"]) for entry in found] == [
        ("INP_DIS", "c_fall", "26.02", "24.55", "1.08", "0.22", "1.3551 ns at tt_025C_1v80"),
        ("DM[0]", "c2_rise", "12.50", "12.25", "0.40", "0.08", "0.277 ns, 1.515 V, -20.7 C")]
    assert "No curve has such an optimum." in "\n".join(report.optima_text([]))


def test_optima_entries_compare_another_optimum_with_the_committed_model(fitted, table_file,
                                                                        monkeypatch):
    rows = parsed(text_rows())
    committed = fitted.models["OUT"].figures["c1_rise"]
    units = np.array([sweep.to_unit(condition) for condition, _ in
                      report.holdout_conditions(PROCESS, ("OUT",))["OUT"]])
    values = committed.predict(units)[0]
    likelihood = float(committed.regressor.log_marginal_likelihood_value_)

    class Shifted:
        """An optimum whose predictions lie 2 percent above the committed model's at one
        hold-out point and 1 percent at the others."""
        regressor = SimpleNamespace(kernel_=SimpleNamespace(theta=committed.regressor.kernel_.theta
                                                            + 1.0))

        def predict(self, found):
            factor = np.full(len(found), 1.01)
            factor[1] = 1.02
            return values * factor, np.zeros(len(found))

    def optima(rows, pin, figure, base=None):
        assert base is None
        if (pin, figure) != ("OUT", "c1_rise"):
            return []
        return [(likelihood - 2.9, Shifted()), (likelihood - 3.1, Shifted())]
    monkeypatch.setattr(surrogate, "optima", optima)
    entries = report.optima_entries(rows, fitted.models, PROCESS, ("OUT",))
    assert len(entries) == 1
    pin, curve, first, second, percent, share, where = entries[0]
    assert (pin, curve) == ("OUT", "c1_rise")
    assert percent == pytest.approx(2.0) and share == pytest.approx(0.4)
    assert where == report.holdout_conditions(PROCESS, ("OUT",))["OUT"][1][1]


def test_missing_models_fail_and_name_the_command_to_run(table_file, tmp_path):
    with pytest.raises(report.ReportError, match="missing") as caught:
        report.write_surrogate(PROCESS, COMMAND, str(tmp_path / "build"), doc_dir=str(tmp_path))
    assert "samplecap build --ci" in str(caught.value)
    assert not os.path.exists(tmp_path / f"surrogate_{PROCESS}.rst")


def test_missing_liberty_fails(fitted, committed, tmp_path):
    build_dir = tmp_path / "build"
    shutil.copytree(fitted.build_dir, build_dir)
    os.remove(release.liberty_path(str(build_dir), CORNER))
    with pytest.raises(report.ReportError, match="samplecap build --ci"):
        report.write_surrogate(PROCESS, COMMAND, str(build_dir), doc_dir=str(tmp_path))


def test_a_liberty_not_written_from_the_models_fails(fitted, committed, tmp_path):
    build_dir = tmp_path / "build"
    shutil.copytree(fitted.build_dir, build_dir)
    corner_name = CORNER
    library = release.corner_library(fitted.models, corners.corner(corner_name), INDEX,
                                   "test_surrogate_report")
    library["pins"]["DM[0]"]["c1_rise"][2] *= 1.01
    liberty.write_library(library, release.liberty_path(str(build_dir), corner_name))
    with pytest.raises(report.ReportError, match="does not hold the fitted models"):
        report.write_surrogate(PROCESS, COMMAND, str(build_dir), doc_dir=str(tmp_path))


# PLOTS AND THE COMMAND LINE

def test_plots_are_one_png_per_pin_under_the_build_folder(fitted, table_file, tmp_path,
                                                          monkeypatch):
    # three pins of the table, one of each class, so that the test draws three figures
    drawn = ("OUT", "ENABLE_H", "PAD")
    build_dir = str(tmp_path / "build")
    surrogate.save_models({pin: fitted.models[pin] for pin in drawn}, parsed(text_rows()),
                          stored.models_path(PROCESS), PROCESS)
    monkeypatch.setattr(pins, "DRIVEN", drawn)
    paths = report.write_plots(PROCESS, build_dir)
    folder = os.path.join(build_dir, "plots", PROCESS)
    assert paths == [os.path.join(folder, f"{pin}.png") for pin in drawn]
    assert sorted(os.listdir(folder)) == sorted(f"{pin}.png" for pin in drawn)
    for path in paths:
        with open(path, "rb") as handle:
            assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


def test_plots_without_models_fail(table_file, tmp_path):
    with pytest.raises(report.ReportError, match="samplecap build --ci"):
        report.write_plots(PROCESS, str(tmp_path / "build"))
    assert not os.path.exists(tmp_path / "build" / "plots")


def test_report_command_chooses_the_pages(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(build, "ROOT", str(tmp_path))
    monkeypatch.setattr(report, "write_results", lambda *arguments: calls.append(
        ("results", *arguments)) or "results.rst")
    monkeypatch.setattr(report, "write_surrogate", lambda *arguments: calls.append(
        ("surrogate", *arguments)) or "surrogate.rst")
    monkeypatch.setattr(report, "write_plots", lambda *arguments: calls.append(
        ("plots", *arguments)) or [os.path.join("plots", "OUT.png")])
    build_dir = str(tmp_path / "build")
    assert cli.main(["report", "--corner", CORNER]) == 0
    assert cli.main(["report", "--corner", CORNER, "--surrogate", "--plots"]) == 0
    assert cli.main(["report", "--corner", CORNER, "--plots"]) == 0
    assert calls == [
        ("results", CORNER, f"samplecap report --corner {CORNER}"),
        ("surrogate", PROCESS, f"samplecap report --corner {CORNER} --surrogate", build_dir),
        ("plots", PROCESS, build_dir),
        ("plots", PROCESS, build_dir)]


def test_report_command_without_models_prints_one_line(table_file, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(build, "ROOT", str(tmp_path))
    assert cli.main(["report", "--corner", CORNER, "--surrogate"]) == 1
    output = capsys.readouterr()
    assert output.err.startswith("samplecap: surrogates not loaded")
    assert "samplecap build --ci" in output.err
    assert len(output.err.splitlines()) == 1


def test_a_corner_left_out_shows_its_errors_from_a_liberty_of_its_own(fitted, committed, tmp_path,
                                                                      listed):
    listed[CORNER] = "model misses"
    build_dir = tmp_path / "build"
    shutil.copytree(fitted.build_dir, build_dir)
    os.remove(release.liberty_path(str(build_dir), CORNER))
    path = report.write_surrogate(PROCESS, COMMAND, str(build_dir), doc_dir=str(tmp_path))
    text = open(path).read()
    assert f"The Liberty of {CORNER} misses the bound at a hold-out point" in text
    assert os.path.exists(release.staged_path(str(build_dir / "left_out"), CORNER))
    assert not os.path.exists(release.liberty_path(str(build_dir), CORNER))


# DIRECT RUNS ON A PLANE

class PlaneModel:
    """A surrogate that predicts every curve as 10 fF."""

    def predict(self, conditions, curve):
        return np.full(len(conditions), 10.0), np.zeros(len(conditions))


def plane_outcomes(changes=None):
    """Runs that give 10 fF on every curve, but for the changed (number, curve) values."""
    conditions = report.plane_conditions()
    outcomes = []
    for number, _ in enumerate(conditions):
        figures = {curve: 10.0 for curve in build.LIBERTY_CURVES}
        figures.update({curve: value for (at, curve), value in (changes or {}).items()
                        if at == number})
        outcomes.append(Outcome(True, figures))
    return conditions, outcomes


@pytest.mark.parametrize("first, second", [(9.7, 9.2), (9.2, 9.7)])
def test_plane_names_the_worst_curve_in_either_order(first, second):
    conditions, outcomes = plane_outcomes({(3, "c2_rise"): first, (7, "c1_fall"): second})
    text = report.plane_text(PROCESS, "INP_DIS", PlaneModel(), conditions, outcomes, COMMAND,
                             "measure-4")
    worst = "c2_rise" if first < second else "c1_fall"
    assert f"The worst curve, {worst}:" in text
    # 10 fF written against 9.2 fF measured: 0.8 fF over a bound of 0.46 fF
    found = {entry["curve"]: entry for entry in records(text, "worst share of the bound")}
    assert found[worst]["worst share of the bound"] == "1.74"
    at = 3 if worst == "c2_rise" else 7
    assert found[worst]["at"] == conditions[at].label()
    table_cell = f"9.200 / 10.000 (1.74)"
    assert table_cell in text


def test_plane_fails_on_a_failed_run_or_a_prediction_that_is_not_a_number():
    conditions, outcomes = plane_outcomes()
    outcomes[4] = Outcome(False, message="ngspice: timestep too small")
    with pytest.raises(report.ReportError, match="timestep too small"):
        report.plane_text(PROCESS, "OUT", PlaneModel(), conditions, outcomes, COMMAND, "measure-4")

    class NotANumber(PlaneModel):
        def predict(self, conditions, curve):
            return np.full(len(conditions), math.nan), np.zeros(len(conditions))
    conditions, outcomes = plane_outcomes()
    with pytest.raises(report.ReportError, match="not a number"):
        report.plane_text(PROCESS, "OUT", NotANumber(), conditions, outcomes, COMMAND, "measure-4")


# THE BUILD'S RECORD

def test_record_gives_the_workers_and_each_stage(table_file):
    text = "\n".join(report.record_text(PROCESS))
    assert "ran on 8 workers" in " ".join(text.split())
    found = records(text, "time")
    assert [(entry["stage"], entry["time"], entry["runs"]) for entry in found] == [
        ("start points", "3120 s", "400 runs measured, 0 taken from the committed table, 0 from "
                                   "the cache"),
        ("fit and index", "52 s", "none")]


@pytest.mark.parametrize("text", ["", "stage start points = 12 s\n", "jobs = 8\nstage x = fast\n",
                                  "jobs = eight\n", None], ids=["empty", "no jobs", "garbled stage",
                                                                "garbled jobs", "missing"])
def test_a_missing_or_garbled_record_fails(table_file, tmp_path, text):
    path = tmp_path / "char" / f"{PROCESS}_build.txt"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(report.ReportError):
        report.record_text(PROCESS)


# A PROCESS MODELLED ON TT

ON_TT = "ss"
ON_TT_CORNER = "ss_100C_1v40"
ON_TT_COMMAND = f"samplecap report --corner {ON_TT_CORNER} --surrogate"
ON_TT_START = len(sweep.start_conditions(ON_TT))
RELEASE = list(holdout.RELEASE_INDEX)
# the index of the process on tt as its refinement gives it, which adds nothing to tt's
ON_TT_INDEX = list(holdout.TT_INDEX)
PLAIN_PIN = "PAD"
# each pin's difference model's worst leave-one-out error, as a share of the bound
LEFT_OUT = {pin: 0.1 + 0.01 * number for number, pin in enumerate(pins.DRIVEN)}
LEFT_OUT[PLAIN_PIN] = 0.7321
LEFT_OUT_AT = sweep.Condition(0.1, 1.6, 60.0)
BASE_TABLE_SHA = "d" * 64
BASE_MODELS_SHA = "e" * 64


class OnTt:
    """A model of a process on tt with a given kind and leave-one-out error, which predicts as
    the tt model it holds."""

    def __init__(self, model, kind, share):
        self.model, self.kind, self.figures = model, kind, model.figures
        self.left_out = (share, "c2_rise", LEFT_OUT_AT)

    def predict(self, conditions, figure):
        return self.model.predict(conditions, figure)


def kind_of(share):
    return "difference" if share <= surrogate.LOO_LIMIT else "plain"


def on_tt_header(**changes):
    """The header that the build writes for a process modelled on tt."""
    entries = header(process=ON_TT, corners=ON_TT_CORNER,
                     index=" ".join(f"{tr:g}" for tr in ON_TT_INDEX), unchecked_intervals="none",
                     attempt_limit=str(sweep.ATTEMPT_LIMIT), start_interior="4",
                     corner_ends="none", base_process="tt", loo_limit="0.5",
                     base_table_sha256=BASE_TABLE_SHA, base_models_sha256=BASE_MODELS_SHA)
    for pin in pins.DRIVEN:
        entries[f"sampling_{pin}"] = f"deviation {ON_TT_START} 0 0.1834"
        entries[f"model_{pin}"] = f"{kind_of(LEFT_OUT[pin])} {LEFT_OUT[pin]!r}"
    entries[f"sampling_{SAMPLED_PIN}"] = f"attempts {ON_TT_START + 2} 1"
    entries.update(changes)
    return {name: text for name, text in entries.items() if text is not None}


def on_tt_models(fitted, shares=None):
    shares = {**LEFT_OUT, **(shares or {})}
    return {pin: OnTt(fitted.models[pin], kind_of(shares[pin]), shares[pin])
            for pin in pins.DRIVEN}


@pytest.fixture(scope="module")
def on_tt(fitted, tmp_path_factory):
    """Models of the process on tt that predict as the tt models, the Liberty of its corner
    written from them on the release index and read back, and the rows of its table and of
    tt's."""
    models = on_tt_models(fitted)
    folder = str(tmp_path_factory.mktemp("on_tt"))
    paths = release.write_corner_libraries(models, ON_TT, RELEASE, folder, "test_surrogate_report")
    return SimpleNamespace(models=models,
                           libraries={name: read_library(path) for name, path in paths.items()},
                           rows=parsed(text_rows(process=ON_TT)), base_rows=parsed(text_rows()))


def on_tt_page(on_tt, models=None, **changes):
    return report.surrogate_text(ON_TT, on_tt_header(**changes), on_tt.rows,
                                 models or on_tt.models, on_tt.libraries, ON_TT_COMMAND,
                                 on_tt.base_rows)


def test_pins_of_a_process_on_tt_give_their_model_and_leave_one_out_error(on_tt):
    text = on_tt_page(on_tt)
    found = by_first(text, "class")
    assert list(found) == list(pins.DRIVEN)
    assert (found[PLAIN_PIN]["model"], found[PLAIN_PIN]["difference model leave-one-out"]) == \
        ("plain", "0.73 (c2_rise)")
    assert (found["OUT"]["model"], found["OUT"]["difference model leave-one-out"]) == \
        ("difference", "0.10 (c2_rise)")
    assert (found[SAMPLED_PIN]["runs"], found[SAMPLED_PIN]["failed"]) == (str(ON_TT_START + 2), "1")
    assert found["DM[0]"]["why sampling stopped"] == "deviation 0.1834 below 0.2"
    assert found["DM[0]"]["surrogate"] and found["DM[0]"][f"Liberty {ON_TT_CORNER}"]
    assert (f"{PLAIN_PIN} needed a plain model, because the leave-one-out error of its "
            "difference model passed 0.5 of the bound.") in " ".join(text.split())


@pytest.mark.parametrize("shares, sentence", [
    ({PLAIN_PIN: 0.3}, "No pin needed a plain model."),
    ({"OUT": 0.61}, "OUT and PAD needed a plain model, because the leave-one-out errors of their "
                    "difference models passed 0.5 of the bound."),
])
def test_page_names_the_pins_that_needed_a_plain_model(fitted, on_tt, shares, sentence):
    models = on_tt_models(fitted, shares)
    changes = {f"model_{pin}": f"{kind_of(share)} {share!r}" for pin, share in shares.items()}
    text = " ".join(on_tt_page(on_tt, models, **changes).split())
    assert sentence in text


def test_tt_page_keeps_its_columns_and_sections(fitted):
    text = page(fitted)
    assert "model" not in next(iter(by_first(text, "class").values()))
    assert "Runs against a full grid" in text and "Runs against tt" not in text
    assert "needed a plain model" not in text


def test_intro_of_a_process_on_tt_names_the_model_and_its_base(on_tt):
    text = " ".join(on_tt_page(on_tt).split())
    assert ("the prediction of the tt surrogate, held as it stands, plus a Gaussian process on "
            "the difference of the ss runs from it, over the same box") in text
    assert "with the same kernel" in text
    assert f"``char/tt.csv`` of sha256 ``{BASE_TABLE_SHA}``" in text
    assert f"``char/tt.json`` of sha256 ``{BASE_MODELS_SHA}``" in text
    assert ("passes 0.5 of the bound, the pin is modelled instead as a plain Gaussian process of "
            "the ss runs alone, and its sampling goes on to the attempt limit of 40 runs") in text
    assert f"generated by ``{ON_TT_COMMAND}``" in text


@pytest.mark.parametrize("changes, shares, words", [
    ({"model_OUT": "plain 0.7"}, {}, "loaded model of OUT is a difference model"),
    ({}, {PLAIN_PIN: 0.3}, f"loaded model of {PLAIN_PIN} is a difference model"),
    ({"model_OUT": "difference 0.2"}, {}, "has a leave-one-out error of 0.1 "),
    ({"model_OUT": "difference 0.7"}, {}, "does not make a difference model"),
    ({"model_PAD": "plain 0.3"}, {}, "does not make a plain model"),
], ids=["header plain", "model difference", "other error", "kind past the limit",
        "kind within the limit"])
def test_a_model_that_disagrees_with_the_header_fails(fitted, on_tt, changes, shares, words):
    with pytest.raises(report.ReportError, match=words):
        on_tt_page(on_tt, on_tt_models(fitted, shares), **changes)


def test_a_model_not_modelled_on_tt_fails(fitted, on_tt):
    models = dict(on_tt.models)
    models["OUT"] = fitted.models["OUT"]
    with pytest.raises(report.ReportError, match="loaded model of OUT is not modelled on tt"):
        on_tt_page(on_tt, models)


@pytest.mark.parametrize("changes, words", [
    ({"model_OUT": None}, "header has no model_OUT"),
    ({"model_OUT": "difference"}, "not a kind"),
    ({"model_OUT": "difference 0.1 0.2"}, "not a kind"),
    ({"model_OUT": "fallback 0.1"}, "not a kind"),
    ({"model_OUT": "difference low"}, "not a kind"),
    ({"model_OUT": "difference nan"}, "not a kind"),
    ({"model_OUT": "difference -0.1"}, "not a kind"),
    ({"model_PAD": "plain inf"}, "not a kind"),
    ({"base_process": None}, "header has no base_process"),
    ({"base_process": "ff"}, "base_process = ff"),
    ({"loo_limit": "0.4"}, "loo_limit = 0.4"),
    ({"loo_limit": None}, "header has no loo_limit"),
    ({"base_table_sha256": None}, "header has no base_table_sha256"),
    ({"attempt_limit": "forty"}, "attempt_limit = 'forty'"),
    ({"index": " ".join(f"{tr:g}" for tr in sorted(holdout.TT_INDEX + (0.7746,)))},
     "release index"),
    ({"unchecked_intervals": "1-1.5"}, "release index"),
])
def test_a_missing_or_garbled_entry_of_a_process_on_tt_fails(on_tt, changes, words):
    with pytest.raises(report.ReportError, match=words):
        on_tt_page(on_tt, **changes)


def test_page_of_a_process_on_tt_sets_its_runs_against_tt(on_tt):
    # OUT: 14 start (12 and the two ends of the index at ss_100C_1v40) and 2 sampled runs
    # against tt's 24 and 2, 16 / 26 = 0.615, and 16 of the 8 * 5 * 5 = 200 runs of a full
    # grid on the release index, 0.080
    found = by_first(on_tt_page(on_tt), "ss start")
    assert [found["OUT"][name] for name in ("ss start", "ss sampled", "tt start", "tt sampled",
                                            "ss against tt", "ss against the full grid")] == \
        ["14", "2", "24", "2", "0.615", "0.080"]
    assert [found["all pins"][name] for name in ("ss start", "ss sampled", "tt start",
                                                 "tt sampled")] == ["280", "2", "480", "2"]


def runs(pin, roles):
    """Small table rows: the count of runs of each role, the last sampled one failed."""
    rows = []
    for role, count in roles.items():
        rows += [{"pin": pin, "role": role, "status": "ok"} for _ in range(count)]
    if roles.get("sampled"):
        rows[-1 - roles.get("holdout", 0)]["status"] = "failed"
    return rows


def test_runs_against_tt_by_hand():
    rows = runs("OUT", {"start": 12, "sampled": 5, "holdout": 9}) \
        + runs("OE_N", {"start": 12, "sampled": 1, "holdout": 9})
    base_rows = runs("OUT", {"start": 24, "sampled": 16, "holdout": 15}) \
        + runs("OE_N", {"start": 24, "sampled": 6, "holdout": 15})
    text = "\n".join(report.runs_against_base("ss", rows, base_rows, ON_TT_INDEX, ("OUT", "OE_N")))
    assert text.startswith("Runs against tt and a full grid\n")
    assert "makes 200 runs for each pin and 400 runs for the 2 pins" in " ".join(text.split())
    found = by_first(text, "ss start")
    # OUT 17 / 40 and 17 / 200, OE_N 13 / 30 and 13 / 200, both 30 / 70 and 30 / 400
    assert [[entry[name] for name in ("ss start", "ss sampled", "tt start", "tt sampled",
                                      "ss against tt", "ss against the full grid")]
            for entry in found.values()] == [
        ["12", "5", "24", "16", "0.425", "0.085"],
        ["12", "1", "24", "6", "0.433", "0.065"],
        ["24", "6", "48", "22", "0.429", "0.075"]]
    assert list(found) == ["OUT", "OE_N", "all pins"]
    # hold-out 18 / 30 and 18 / 400, every run 48 / 100 and 48 / 400
    held = by_first(text, "ss")
    assert [held["hold-out"][name] for name in ("ss", "tt", "ss against tt",
                                                "ss against the full grid")] == \
        ["18", "30", "0.600", "0.045"]
    assert [held["start, sampled and hold-out"][name] for name in (
        "ss", "tt", "ss against tt", "ss against the full grid")] == ["48", "100", "0.480", "0.120"]


def test_runs_against_tt_without_a_pin_or_hold_out_runs_of_tt_fail():
    rows = runs("OUT", {"start": 12, "holdout": 9}) + runs("OE_N", {"start": 12, "holdout": 9})
    with pytest.raises(report.ReportError, match="holds no start or sampled run of OE_N"):
        report.runs_against_base("ss", rows, runs("OUT", {"start": 24, "holdout": 16}), ON_TT_INDEX,
                                 ("OUT", "OE_N"))
    with pytest.raises(report.ReportError, match="holds no hold-out run"):
        report.runs_against_base("ss", rows, runs("OUT", {"start": 24})
                                 + runs("OE_N", {"start": 24}), ON_TT_INDEX, ("OUT", "OE_N"))


@pytest.fixture
def on_tt_files(tmp_path, monkeypatch, on_tt):
    """The process's table and record and the tt table and hyperparameters in a folder of their
    own; the header records the sha256 of both tt files."""
    folder = tmp_path / "char"
    monkeypatch.setattr(stored, "sweep_table_path",
                        lambda process, root=None: str(folder / f"{process}.csv"))
    monkeypatch.setattr(stored, "models_path",
                        lambda process, root=None: str(folder / f"{process}.json"))
    monkeypatch.setattr(stored, "record_path",
                        lambda process, root=None: str(folder / f"{process}_build.txt"))
    table.write_table(stored.sweep_table_path("tt"), header(), text_rows(), table.SWEEP_COLUMNS)
    (folder / "tt.json").write_text("{}\n")
    (folder / f"{ON_TT}_build.txt").write_text(RECORD)
    hashes = {name: procedure.file_hash([path]) for name, path in (
        ("base_table_sha256", stored.sweep_table_path("tt")),
        ("base_models_sha256", stored.models_path("tt")))}
    table.write_table(stored.sweep_table_path(ON_TT), on_tt_header(**hashes),
                      text_rows(process=ON_TT), table.SWEEP_COLUMNS)
    monkeypatch.setattr(report, "fitted_models", lambda process, rows, build_dir: on_tt.models)
    monkeypatch.setattr(report, "read_libraries",
                        lambda process, header, models, build_dir: on_tt.libraries)
    monkeypatch.setattr(report, "optima_entries", lambda *arguments: [])
    return folder


def test_write_surrogate_of_a_process_on_tt_reads_the_tt_table(on_tt_files, tmp_path):
    path = report.write_surrogate(ON_TT, ON_TT_COMMAND, str(tmp_path / "build"),
                                  doc_dir=str(tmp_path))
    text = open(path).read()
    assert path == str(tmp_path / f"surrogate_{ON_TT}.rst")
    assert by_first(text, "ss start")["OUT"]["tt start"] == "24"
    assert "the ss runs less the tt prediction" in " ".join(text.split())


@pytest.mark.parametrize("changed", ["tt.csv", "tt.json"])
def test_a_tt_file_other_than_the_header_records_fails(on_tt_files, tmp_path, changed):
    path = on_tt_files / changed
    path.write_text(path.read_text() + "\n")
    with pytest.raises(report.ReportError, match="stands on another tt build"):
        report.write_surrogate(ON_TT, ON_TT_COMMAND, str(tmp_path / "build"),
                               doc_dir=str(tmp_path))
    assert not os.path.exists(tmp_path / f"surrogate_{ON_TT}.rst")


def test_a_missing_tt_table_fails(on_tt_files, tmp_path):
    (on_tt_files / "tt.csv").unlink()
    with pytest.raises(report.ReportError, match="missing"):
        report.write_surrogate(ON_TT, ON_TT_COMMAND, str(tmp_path / "build"),
                               doc_dir=str(tmp_path))


# OPTIMA OF A DIFFERENCE PIN

TWO_PINS = ("OUT", "OE_N")
# three figures keep each fit short; every figure is fitted by the same code
THREE_FIGURES = ("c_rise", "c_static_low", "c_whole_fall")
DIFFERENCE_PIN, FALLBACK_PIN = TWO_PINS


def tt_value(pin, figure, condition):
    x = math.log(condition.tr_ns / 0.01)
    offset = 0.3 * THREE_FIGURES.index(figure) + 0.5 * TWO_PINS.index(pin)
    return (4.0 + offset + 0.3 * x * (condition.vccd - 1.1) + 0.004 * condition.temp
            + 0.002 * condition.temp * x)


def ss_value(pin, figure, condition):
    """A few percent above tt, more so when hot and at low VCCD."""
    return (tt_value(pin, figure, condition) * (1.04 + 0.0002 * condition.temp)
            + 0.05 * (1.95 - condition.vccd))


def figure_rows(process, value, extra=()):
    rows = []
    for pin in TWO_PINS:
        for role, conditions in (("start", sweep.start_conditions(process)), ("sampled", extra)):
            for condition in conditions:
                rows.append({"pin": pin, "role": role, "status": "ok", "tr_ns": condition.tr_ns,
                             "vccd": condition.vccd, "temp": condition.temp,
                             **{figure: value(pin, figure, condition)
                                for figure in THREE_FIGURES}})
    return rows


@pytest.fixture(scope="module")
def two_pins():
    """The tt models of two pins and three figures, and the ss models on them: a difference
    model and a plain one, all with the fixed hyperparameters."""
    thetas = {figure: THETA for figure in THREE_FIGURES}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(surrogate, "FIGURES", THREE_FIGURES)
        base_rows = figure_rows("tt", tt_value, sweep.latin_hypercube(6, seed=3))
        base = {pin: surrogate.fit_pin(base_rows, pin, thetas) for pin in TWO_PINS}
        rows = figure_rows(ON_TT, ss_value)
        models = {}
        for pin in TWO_PINS:
            chosen = surrogate.training_rows(rows, pin)
            conditions = [surrogate.condition_of(row) for row in chosen]
            values = {figure: [row[figure] for row in chosen] for figure in THREE_FIGURES}
            difference = surrogate.DifferenceModel(pin, base[pin], conditions, values, thetas)
            difference.left_out = difference.leave_one_out()
            models[pin] = difference
        plain = surrogate.PinModel(FALLBACK_PIN, models[FALLBACK_PIN].conditions,
                                   models[FALLBACK_PIN].values, thetas)
        plain.to_limit, plain.left_out = True, models[FALLBACK_PIN].left_out
        plain.difference = models[FALLBACK_PIN]
        models[FALLBACK_PIN] = plain
    return SimpleNamespace(base=base, rows=rows, models=models)


def test_optima_of_a_difference_pin_are_taken_on_the_differences(two_pins):
    model = two_pins.models[DIFFERENCE_PIN]
    found = surrogate.optima(two_pins.rows, DIFFERENCE_PIN, "c_rise", starts=2,
                             base=two_pins.base[DIFFERENCE_PIN])

    # the same optima as those of a table that holds the differences themselves
    differences = dict(zip(model.conditions, model.differences["c_rise"]))
    rows = [dict(row, c_rise=differences[surrogate.condition_of(row)])
            if row["pin"] == DIFFERENCE_PIN else row for row in two_pins.rows]
    same = surrogate.optima(rows, DIFFERENCE_PIN, "c_rise", starts=2)
    assert [likelihood for likelihood, _ in found] == [likelihood for likelihood, _ in same]
    for (_, first), (_, second) in zip(found, same):
        assert np.array_equal(first.regressor.kernel_.theta, second.regressor.kernel_.theta)
    assert found[0][1].mean == pytest.approx(float(np.mean(model.differences["c_rise"])))

    # and not those of the values
    values = surrogate.optima(two_pins.rows, DIFFERENCE_PIN, "c_rise", starts=2)
    assert values[0][0] != pytest.approx(found[0][0])


def test_optima_entries_take_a_difference_pin_on_its_differences(two_pins, monkeypatch):
    monkeypatch.setattr(build, "LIBERTY_CURVES", ("c_rise",))
    monkeypatch.setattr(release, "LIBERTY_CURVES", ("c_rise",))
    shift = 0.05                   # fF of every other optimum's difference above the committed one
    model = two_pins.models[DIFFERENCE_PIN]
    called = {}

    class Shifted:
        """An optimum whose difference lies shift above the committed model's everywhere."""

        def __init__(self, committed):
            self.committed = committed
            self.regressor = SimpleNamespace(kernel_=SimpleNamespace(
                theta=committed.regressor.kernel_.theta + 1.0))

        def predict(self, units):
            mean, std = self.committed.predict(units)
            return mean + shift, std

    def optima(rows, pin, figure, base=None):
        called[pin] = base
        committed = two_pins.models[pin].figures[figure]
        likelihood = float(committed.regressor.log_marginal_likelihood_value_)
        return [(likelihood - 1.0, Shifted(committed))]
    monkeypatch.setattr(surrogate, "optima", optima)
    entries = report.optima_entries(two_pins.rows, two_pins.models, ON_TT, TWO_PINS)
    assert called == {DIFFERENCE_PIN: two_pins.base[DIFFERENCE_PIN], FALLBACK_PIN: None}

    # the committed likelihood is the difference model's, and the error is taken against the
    # tt prediction plus the difference, not against the difference alone
    points = report.holdout_conditions(ON_TT, (DIFFERENCE_PIN,))[DIFFERENCE_PIN]
    conditions = [condition for condition, _ in points]
    totals = model.predict(conditions, "c_rise")[0]
    shares = shift / np.maximum(0.05 * np.abs(totals), 0.1)
    worst = int(np.argmax(shares))
    pin, curve, first, second, percent, share, where = entries[0]
    assert (pin, curve) == (DIFFERENCE_PIN, "c_rise")
    assert first == pytest.approx(float(
        model.difference.figures["c_rise"].regressor.log_marginal_likelihood_value_))
    assert share == pytest.approx(float(shares[worst]))
    assert percent == pytest.approx(100 * shift / abs(totals[worst]))
    assert percent < 2.0 and where == points[worst][1]
    assert entries[1][0] == FALLBACK_PIN


def test_page_of_a_process_on_tt_gives_its_refinement_against_the_release_index(on_tt):
    text = " ".join(on_tt_page(on_tt).split())
    assert ("the transitions 0.01, 0.03, 0.1, 0.1732, 0.3, 0.4243, 0.6, 1 and 1.5 ns, the release "
            "index") in text
    assert ("The refinement of process ss starts from tt's index, 0.01, 0.03, 0.1, 0.1732, 0.3, "
            "0.6, 1 and 1.5 ns, and adds nothing.") in text
    added = " ".join(on_tt_page(on_tt, index=" ".join(
        f"{tr:g}" for tr in holdout.RELEASE_INDEX)).split())
    assert "starts from tt's index, 0.01, 0.03, 0.1, 0.1732, 0.3, 0.6, 1 and 1.5 ns, and adds " \
        "0.4243 ns." in added
