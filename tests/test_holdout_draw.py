import pytest

from samplecap import corners, holdout, pins, sweep
from samplecap.holdout import HoldoutError

CORNER_NAMES = list(corners.CORNERS)
SURROGATE_ROW = ['[[surrogate]]', 'process = "tt"', 'pin = "OUT"', 'tr_ns = 0.2', 'vccd = 1.65',
                 'temp = 30.0']
LIBERTY_ROW = ['[[liberty]]', 'corner = "tt_025C_1v80"', 'pin = "OUT"', 'tr_ns = 0.02',
               'interval = "first"']


@pytest.fixture(scope="module")
def drawn():
    return holdout.draw(CORNER_NAMES)


def write(tmp_path, surrogate_row=SURROGATE_ROW, liberty_row=LIBERTY_ROW, extra=()):
    path = tmp_path / "holdout.toml"
    path.write_text("\n".join(surrogate_row + [""] + liberty_row + [""] + list(extra)) + "\n")
    return path


def replaced(row, line):
    name = line.split(" = ")[0]
    return [line if entry.startswith(name + " = ") else entry for entry in row]


# DRAW

def test_draw_is_reproducible(drawn):
    assert holdout.draw(CORNER_NAMES) == drawn


def test_another_seed_draws_other_points(drawn):
    assert holdout.draw(CORNER_NAMES, seed=holdout.SEED + 1) != drawn


def test_surrogate_points_lie_in_the_box_off_the_grid(drawn):
    surrogate, _ = drawn
    grid = set(sweep.candidate_grid())
    for pin in pins.DRIVEN:
        rows = [row for row in surrogate if row["pin"] == pin and row["process"] == "tt"]
        assert len(rows) >= 2, pin
    for row in surrogate:
        condition = sweep.Condition(row["tr_ns"], row["vccd"], row["temp"])
        assert sweep.in_box(condition), row
        assert condition not in grid, row


def test_liberty_points_lie_in_the_first_and_last_interval_off_the_index(drawn):
    _, liberty = drawn
    index = holdout.BASE_INDEX
    intervals = {"first": (index[0], index[1]), "last": (index[-2], index[-1])}
    for corner in CORNER_NAMES:
        for pin in pins.DRIVEN:
            rows = [row for row in liberty if row["corner"] == corner and row["pin"] == pin]
            assert sorted(row["interval"] for row in rows) == ["first", "last"], (corner, pin)
    assert len(liberty) == 2 * len(CORNER_NAMES) * len(pins.DRIVEN)
    for row in liberty:
        low, high = intervals[row["interval"]]
        assert low < row["tr_ns"] < high, row
        assert row["tr_ns"] not in index, row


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
        {"corner": "tt_025C_1v80", "pin": "OUT", "tr_ns": 0.02, "interval": "first"}]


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


@pytest.mark.parametrize("line", ['interval = "middle"', 'interval = ""', "interval = 1"])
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


@pytest.mark.parametrize("line", ["tr_ns = 0.2", "tr_ns = 0.01", "tr_ns = 0.03"])
def test_liberty_transition_outside_its_interval_fails(tmp_path, line):
    path = write(tmp_path, liberty_row=replaced(LIBERTY_ROW, line))
    with pytest.raises(HoldoutError):
        holdout.load_holdout(path, kind="liberty")
