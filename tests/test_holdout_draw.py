import math

import numpy as np
import pytest

from samplecap import build
from samplecap.liberty import release
from samplecap.models import stored
from samplecap import corners
from samplecap.models import holdout
from samplecap.pad import pins
from samplecap.models import sweep
from samplecap.pad import table
from samplecap.models.holdout import HoldoutError

CORNER_NAMES = list(corners.CORNERS)
SURROGATE_ROW = ['[[surrogate]]', 'process = "tt"', 'pin = "OUT"', 'tr_ns = 0.2', 'vccd = 1.65',
                 'temp = 30.0']
LIBERTY_ROW = ['[[liberty]]', 'corner = "tt_025C_1v80"', 'pin = "OUT"', 'tr_ns = 0.02',
               'interval = "0.01-0.03"']


@pytest.fixture(scope="module")
def drawn():
    return holdout.draw()


def write(tmp_path, surrogate_row=SURROGATE_ROW, liberty_row=LIBERTY_ROW, extra=()):
    path = tmp_path / "holdout.toml"
    path.write_text("\n".join(surrogate_row + [""] + liberty_row + [""] + list(extra)) + "\n")
    return path


def replaced(row, line):
    name = line.split(" = ")[0]
    return [line if entry.startswith(name + " = ") else entry for entry in row]


def liberty_row(tr_ns, interval):
    return replaced(replaced(LIBERTY_ROW, f"tr_ns = {tr_ns!r}"), f'interval = "{interval}"')


def margin_edges(low, high):
    """The four transitions where the margins of an interval end, each with the side on which
    the point is clear of the margin (+1 above, -1 below)."""
    margin = holdout.MARGIN_SHARE * math.log(high / low)
    middle = math.sqrt(low * high)
    return [(low * math.exp(margin), 1), (middle * math.exp(-margin), -1),
            (middle * math.exp(margin), 1), (high * math.exp(-margin), -1)]


# DRAW

def test_draw_is_reproducible(drawn):
    assert holdout.draw() == drawn


def test_another_seed_draws_other_points(drawn):
    assert holdout.draw(seed=holdout.SEED + 1) != drawn


def test_later_processes_leave_the_tt_points_as_drawn(drawn):
    surrogate, liberty = holdout.draw(processes=("tt",))
    assert [row for row in drawn[0] if row["process"] == "tt"] == surrogate
    tt_corners = {corner.name for corner in corners.process_corners("tt")}
    # the first draw on tt's index; the split points follow every process's first draw, so
    # they are drawn from another state of the generator
    first = len(tt_corners) * len(pins.DRIVEN) * len(holdout.intervals(holdout.TT_INDEX))
    assert [row for row in drawn[1] if row["corner"] in tt_corners][:first] == liberty[:first]
    assert {row["process"] for row in drawn[0]} == {"tt", "ss", "ff"}


def test_surrogate_points_lie_in_the_box_off_the_grid(drawn):
    surrogate, _ = drawn
    grid = set(sweep.candidate_grid())
    for pin in pins.DRIVEN:
        for process in corners.PROCESSES:
            rows = [row for row in surrogate if row["pin"] == pin and row["process"] == process]
            assert len(rows) >= 2, (process, pin)
    for row in surrogate:
        condition = sweep.Condition(row["tr_ns"], row["vccd"], row["temp"])
        assert sweep.in_box(condition), row
        assert condition not in grid, row


def test_liberty_points_cover_every_interval_of_the_release_index(drawn):
    _, liberty = drawn
    first = holdout.intervals(holdout.TT_INDEX)
    release = holdout.intervals(holdout.RELEASE_INDEX)
    assert list(release) == [f"{low:g}-{high:g}" for low, high in
                             zip(holdout.RELEASE_INDEX, holdout.RELEASE_INDEX[1:])]
    # the first draw, one point per pin and corner in every interval of tt's index, in order
    count = len(first) * len(CORNER_NAMES) * len(pins.DRIVEN)
    assert count == 560
    for corner in CORNER_NAMES:
        for pin in pins.DRIVEN:
            rows = [row for row in liberty[:count] if row["corner"] == corner and row["pin"] == pin]
            assert [row["interval"] for row in rows] == list(first), (corner, pin)
    # then one point per pin and corner in the half of 0.3 to 0.6 ns that holds none
    assert {row["interval"] for row in liberty[count:]} <= {"0.3-0.4243", "0.4243-0.6"}
    assert len(liberty) == count + len(CORNER_NAMES) * len(pins.DRIVEN)
    for corner in CORNER_NAMES:
        for pin in pins.DRIVEN:
            transitions = [row["tr_ns"] for row in liberty
                           if row["corner"] == corner and row["pin"] == pin]
            assert [sum(low < tr < high for tr in transitions) for low, high in release.values()] \
                == [1] * len(release), (corner, pin)
    for row in liberty:
        low, high = {**first, **release}[row["interval"]]
        assert low < row["tr_ns"] < high, row
        assert holdout.clear_of_margins(row["tr_ns"], low, high), row


def test_committed_file_covers_every_interval_of_the_release_index():
    liberty = holdout.load_holdout(kind="liberty")
    covered = {(row["corner"], row["pin"], interval)
               for row in liberty for interval, (low, high) in holdout.intervals().items()
               if low < row["tr_ns"] < high}
    assert covered == {(corner, pin, interval) for corner in CORNER_NAMES for pin in pins.DRIVEN
                       for interval in holdout.intervals()}


def split_row(tr_ns):
    return {"corner": "ff_n40C_1v95", "pin": "OUT", "tr_ns": tr_ns, "interval": "0.3-0.6"}


@pytest.mark.parametrize("tr_ns, part", [(0.35, "0.4243-0.6"), (0.5, "0.3-0.4243")],
                         ids=["lower half held", "upper half held"])
def test_split_draws_a_point_in_the_part_that_holds_none(tr_ns, part):
    generator = np.random.default_rng(3)
    rows = holdout.draw_split(generator, [split_row(tr_ns)],
                              index=(0.1, 0.3, 0.4243, 0.6))
    # 0.1 to 0.3 ns holds no point either, so it gains one before the split interval
    assert [row["interval"] for row in rows if row["pin"] == "OUT"] == ["0.1-0.3", part]
    for row in rows:
        low, high = holdout.intervals((0.1, 0.3, 0.4243, 0.6))[row["interval"]]
        assert low < row["tr_ns"] < high and holdout.clear_of_margins(row["tr_ns"], low, high)
    assert {row["corner"] for row in rows} == {"ff_n40C_1v95"}
    # every other pin holds no point, so it gains one in each of the three intervals
    assert len(rows) == 2 + 3 * (len(pins.DRIVEN) - 1)


def test_split_of_an_index_whose_intervals_all_hold_a_point_draws_nothing():
    rows = [dict(split_row(tr_ns), pin=pin) for pin in pins.DRIVEN for tr_ns in (0.35, 0.5)]
    assert holdout.draw_split(np.random.default_rng(3), rows, index=(0.3, 0.4243, 0.6)) == []


def test_tt_index_is_the_committed_tt_table_index_and_the_release_index_the_union():
    indexes = {process: tuple(table.index_of(table.read_sweep_table(
        stored.sweep_table_path(process))[0])) for process in corners.PROCESSES}
    assert indexes["tt"] == holdout.TT_INDEX
    union = set().union(*indexes.values())
    assert tuple(sorted(union)) == holdout.RELEASE_INDEX
    assert set(holdout.BASE_INDEX) < set(holdout.TT_INDEX) < set(holdout.RELEASE_INDEX)


def test_rendered_points_load_back(drawn, tmp_path):
    path = tmp_path / "holdout.toml"
    path.write_text(holdout.render(drawn))
    assert holdout.load_holdout(path, kind="surrogate") == drawn[0]
    assert holdout.load_holdout(path, kind="liberty") == drawn[1]


def test_committed_file_is_the_draw(drawn):
    with open(holdout.HOLDOUT_FILE) as handle:
        assert handle.read() == holdout.render(drawn)


# LOAD

def test_good_rows_load(tmp_path):
    path = write(tmp_path)
    assert holdout.load_holdout(path, kind="surrogate") == [
        {"process": "tt", "pin": "OUT", "tr_ns": 0.2, "vccd": 1.65, "temp": 30.0}]
    assert holdout.load_holdout(path, kind="liberty") == [
        {"corner": "tt_025C_1v80", "pin": "OUT", "tr_ns": 0.02, "interval": "0.01-0.03"}]


def test_missing_file_fails(tmp_path):
    with pytest.raises(HoldoutError, match="missing"):
        holdout.load_holdout(tmp_path / "holdout.toml")


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "holdout.toml"
    path.write_text('[[liberty]]\ncorner = "tt_025C_1v80\n')
    with pytest.raises(HoldoutError):
        holdout.load_holdout(path)


def test_unknown_table_fails(tmp_path):
    path = write(tmp_path, extra=["[[sampled]]", 'pin = "OUT"'])
    with pytest.raises(HoldoutError, match="unknown tables"):
        holdout.load_holdout(path)


def test_file_without_rows_of_the_kind_fails(tmp_path):
    path = tmp_path / "holdout.toml"
    path.write_text("\n".join(SURROGATE_ROW) + "\n")
    with pytest.raises(HoldoutError, match="no \\[\\[liberty\\]\\] rows"):
        holdout.load_holdout(path, kind="liberty")


@pytest.mark.parametrize("kind, row", [
    ("surrogate", SURROGATE_ROW[:-1]),
    ("surrogate", SURROGATE_ROW + ['corner = "tt_025C_1v80"']),
    ("liberty", LIBERTY_ROW[:-1]),
    ("liberty", LIBERTY_ROW + ["vccd = 1.8"])], ids=["short", "long", "short", "long"])
def test_bad_field_set_fails(tmp_path, kind, row):
    if kind == "surrogate":
        path = write(tmp_path, surrogate_row=row)
    else:
        path = write(tmp_path, liberty_row=row)
    with pytest.raises(HoldoutError, match="bad row"):
        holdout.load_holdout(path, kind=kind)


@pytest.mark.parametrize("kind", ["surrogate", "liberty"])
def test_unknown_pin_fails(tmp_path, kind):
    path = write(tmp_path, replaced(SURROGATE_ROW, 'pin = "NOPIN"'),
                 replaced(LIBERTY_ROW, 'pin = "NOPIN"'))
    with pytest.raises(HoldoutError, match="unknown pin NOPIN"):
        holdout.load_holdout(path, kind=kind)


@pytest.mark.parametrize("line", ["tr_ns = 1", 'tr_ns = "0.2"', "tr_ns = 0.0", "tr_ns = -0.2"])
@pytest.mark.parametrize("kind", ["surrogate", "liberty"])
def test_bad_transition_fails(tmp_path, kind, line):
    path = write(tmp_path, replaced(SURROGATE_ROW, line), replaced(LIBERTY_ROW, line))
    with pytest.raises(HoldoutError, match="bad transition"):
        holdout.load_holdout(path, kind=kind)


@pytest.mark.parametrize("line", [
    'interval = "first"', 'interval = "last"', 'interval = "middle"', 'interval = ""',
    "interval = 1", "interval = [0.01, 0.03]", 'interval = "0.01-0.1"', 'interval = "0.03-0.01"',
    'interval = "0.1-0.3"', 'interval = "0.01-0.03-0.1"', 'interval = "0.01 - 0.03"',
    'interval = "0.01-"', 'interval = "-0.03"', 'interval = "0.01_0.03"', 'interval = "0.01-0.03 ns"',
    'interval = "1.5-2"'])
def test_bad_interval_fails(tmp_path, line):
    path = write(tmp_path, liberty_row=replaced(LIBERTY_ROW, line))
    with pytest.raises(HoldoutError, match="bad interval"):
        holdout.load_holdout(path, kind="liberty")


@pytest.mark.parametrize("line", ["vccd = 2", 'temp = "30.0"'])
def test_non_float_vccd_or_temperature_fails(tmp_path, line):
    path = write(tmp_path, surrogate_row=replaced(SURROGATE_ROW, line))
    with pytest.raises(HoldoutError, match="bad VCCD or temperature"):
        holdout.load_holdout(path, kind="surrogate")


@pytest.mark.parametrize("line", ["tr_ns = 1.51", "tr_ns = 0.0099", "vccd = 1.349", "vccd = 1.951",
                                  "temp = -40.1", "temp = 100.1"])
def test_surrogate_point_just_outside_the_box_fails(tmp_path, line):
    path = write(tmp_path, surrogate_row=replaced(SURROGATE_ROW, line))
    with pytest.raises(HoldoutError, match="outside the sweep box"):
        holdout.load_holdout(path, kind="surrogate")


# CORNER, PROCESS AND INTERVAL OF A ROW

@pytest.mark.parametrize("kind, row", [
    ("surrogate", replaced(SURROGATE_ROW, 'process = "nokit"')),
    ("liberty", replaced(LIBERTY_ROW, 'corner = "nokit"'))], ids=["process", "corner"])
def test_unknown_corner_or_process_fails(tmp_path, kind, row):
    if kind == "surrogate":
        path = write(tmp_path, surrogate_row=row)
    else:
        path = write(tmp_path, liberty_row=row)
    with pytest.raises(HoldoutError):
        holdout.load_holdout(path, kind=kind)


@pytest.mark.parametrize("line", ["tr_ns = 0.2", "tr_ns = 0.01", "tr_ns = 0.03", "tr_ns = 0.0099",
                                  "tr_ns = 0.0301"])
def test_liberty_transition_outside_its_interval_fails(tmp_path, line):
    path = write(tmp_path, liberty_row=replaced(LIBERTY_ROW, line))
    with pytest.raises(HoldoutError, match="is not inside the 0.01-0.03 interval"):
        holdout.load_holdout(path, kind="liberty")


# MARGINS

NAMED = {**holdout.intervals(holdout.TT_INDEX), **holdout.intervals(holdout.RELEASE_INDEX)}


@pytest.mark.parametrize("interval", list(NAMED))
def test_point_just_clear_of_a_margin_loads(tmp_path, interval):
    low, high = NAMED[interval]
    for edge, side in margin_edges(low, high):
        tr_ns = edge * (1 + side * 1e-6)
        path = write(tmp_path, liberty_row=liberty_row(tr_ns, interval))
        assert holdout.load_holdout(path, kind="liberty")[0]["tr_ns"] == tr_ns


@pytest.mark.parametrize("interval", list(NAMED))
@pytest.mark.parametrize("edge_number", range(4), ids=["low end", "below middle", "above middle",
                                                     "high end"])
def test_point_just_inside_a_margin_fails(tmp_path, interval, edge_number):
    low, high = NAMED[interval]
    edge, side = margin_edges(low, high)[edge_number]
    path = write(tmp_path, liberty_row=liberty_row(edge * (1 - side * 1e-6), interval))
    with pytest.raises(HoldoutError, match=f"lies in a margin of the {interval} interval"):
        holdout.load_holdout(path, kind="liberty")


@pytest.mark.parametrize("factor", [1.0, 1.000001, 0.999999])
def test_point_at_the_log_middle_fails(tmp_path, factor):
    path = write(tmp_path, liberty_row=liberty_row(math.sqrt(0.1 * 0.1732) * factor, "0.1-0.1732"))
    with pytest.raises(HoldoutError, match="lies in a margin"):
        holdout.load_holdout(path, kind="liberty")
