import math

import numpy as np
import pytest

import stub_engine
from samplecap.pad import deck
from samplecap.pad import pins
from samplecap.engine import runner
from samplecap.models import surrogate
from samplecap.models import sweep
from samplecap.pad import table
from samplecap.models.sweep import Condition, Stop

PIN = "OUT"
TWO_PINS = ("OUT", "OE_N")
CHEAP_FIGURES = ("c_rise", "c_fall")    # two figures keep each real fit under a second
LOW_LIMIT = 0.02                        # keeps the stub's pins sampling until the attempt limit


def start_rows(pin_names=(PIN,)):
    return [stub_engine.row(pin, condition, "start")
            for condition in sweep.start_conditions("tt") for pin in pin_names]


class FixedModel:
    """Stands in for a PinModel: each candidate's share comes from a function of the condition,
    and the conditions offered without a batch are recorded."""

    def __init__(self, share, offered):
        self.share = share
        self.offered = offered

    def deviation(self, conditions, extra=()):
        if not extra:
            self.offered.append(list(conditions))
        return np.array([self.share(condition) for condition in conditions], dtype=float)


class FixedFit:
    def __init__(self, share):
        self.share = share
        self.offered = []

    def __call__(self, rows, pin):
        return FixedModel(self.share, self.offered)


def no_fit(rows, pin):
    raise AssertionError("a pin at the attempt limit is fitted")


# BOX AND START POINTS

def test_start_conditions_are_24_points_with_every_box_corner_and_corner_end():
    start = sweep.start_conditions("tt")
    assert len(start) == 24
    assert len(set(start)) == 24
    assert set(sweep.box_corners()) <= set(start)
    assert len(set(sweep.box_corners())) == 8
    # both written tt corners at both ends of the index, after the Latin hypercube
    assert start[20:] == [Condition(0.01, 1.8, 25.0), Condition(1.5, 1.8, 25.0),
                          Condition(0.01, 1.4, 25.0), Condition(1.5, 1.4, 25.0)]
    assert start[20:] == sweep.corner_ends("tt")


def test_corner_ends_of_a_process_without_corners_are_none():
    assert sweep.corner_ends("nokit") == []
    with pytest.raises(sweep.SweepError, match="unknown process nokit"):
        sweep.start_conditions("nokit")


def test_corner_ends_are_candidates_so_sampling_never_picks_them_again():
    assert set(sweep.corner_ends("tt")) <= set(sweep.candidate_grid())


def test_start_conditions_are_the_same_on_every_call():
    assert sweep.start_conditions("tt") == sweep.start_conditions("tt")


def test_latin_hypercube_points_lie_in_the_box_one_per_stratum_in_each_axis():
    interior = sweep.start_conditions("tt")[8:20]
    assert len(interior) == sweep.START_INTERIOR
    units = np.array([sweep.to_unit(condition) for condition in interior])
    assert all(sweep.in_box(condition) for condition in interior)
    # VCCD 1.50019 is written as 1.5, on the edge of the fourth stratum; the small shift takes
    # such a point into the upper stratum despite the error of the unit's division
    for axis in range(3):
        strata = sorted(int(value * sweep.START_INTERIOR + 1e-9) for value in units[:, axis])
        assert strata == list(range(sweep.START_INTERIOR)), axis


def test_unit_round_trip_within_rounding():
    generator = np.random.default_rng(3)
    # half a unit of the last written digit, at the upper end of the box for the transition
    steps = (0.5e-3 / math.log(sweep.TR_RANGE[1] / sweep.TR_RANGE[0]),
             0.5e-3 / (sweep.VCCD_RANGE[1] - sweep.VCCD_RANGE[0]),
             0.05 / (sweep.TEMP_RANGE[1] - sweep.TEMP_RANGE[0]))
    for unit in generator.uniform(size=(50, 3)):
        back = sweep.to_unit(sweep.from_unit(unit))
        for axis in range(3):
            assert abs(back[axis] - unit[axis]) <= steps[axis] * 1.0001, (unit, axis)


def test_grid_conditions_survive_the_unit_round_trip():
    for condition in sweep.candidate_grid():
        assert sweep.from_unit(sweep.to_unit(condition)) == condition


def test_from_unit_stays_in_the_box_at_its_ends():
    assert sweep.from_unit(np.zeros(3)) == Condition(0.01, 1.35, -40.0)
    assert sweep.from_unit(np.ones(3)) == Condition(1.5, 1.95, 100.0)


@pytest.mark.parametrize("condition", [
    Condition(0.00999, 1.8, 25.0), Condition(1.501, 1.8, 25.0),
    Condition(0.1, 1.349, 25.0), Condition(0.1, 1.951, 25.0),
    Condition(0.1, 1.8, -40.1), Condition(0.1, 1.8, 100.1)])
def test_to_unit_rejects_a_point_just_outside_the_box(condition):
    with pytest.raises(sweep.SweepError, match="outside the sweep box"):
        sweep.to_unit(condition)


# NEXT POINTS WITH A FIXED DEVIATION

def test_deviation_just_below_the_limit_stops():
    fit = FixedFit(lambda condition: 0.1999)
    chosen, stop = sweep.next_points(start_rows(), PIN, fit)
    assert chosen == []
    assert stop == Stop("deviation", len(sweep.start_conditions("tt")), pytest.approx(0.1999))
    assert "below 0.2 after 24 attempts" in stop.text()


def test_deviation_just_past_the_limit_samples_a_full_batch():
    fit = FixedFit(lambda condition: 0.2001)
    chosen, stop = sweep.next_points(start_rows(), PIN, fit)
    assert stop is None
    assert len(chosen) == sweep.BATCH == 3
    assert len(set(chosen)) == 3


def test_greatest_deviation_is_chosen_first_in_both_orders():
    grid = sweep.candidate_grid()
    early, late = grid[40], grid[200]
    for first, second in ((early, late), (late, early)):
        shares = {first: 0.5, second: 0.3}
        fit = FixedFit(lambda condition: shares.get(condition, 0.0))
        chosen, stop = sweep.next_points(start_rows(), PIN, fit)
        # the third pick is below the limit, so the batch ends after two
        assert (chosen, stop) == ([first, second], None)


def test_pin_with_39_attempts_gets_exactly_one_more_point():
    rows = start_rows()
    start = set(sweep.start_conditions("tt"))
    extra = [condition for condition in sweep.candidate_grid() if condition not in start]
    more = sweep.ATTEMPT_LIMIT - len(start) - 1
    rows += [stub_engine.row(PIN, condition, "sampled") for condition in extra[:more - 1]]
    rows.append(stub_engine.row(PIN, extra[more - 1], "sampled", "failed", "measurement: stub"))
    # hold-out rows and another pin's rows are no attempts
    rows += [stub_engine.row(PIN, condition, "holdout") for condition in extra[more:more + 3]]
    rows += start_rows(("OE_N",))
    assert len(sweep.sampling_rows(rows, PIN)) == 39

    chosen, stop = sweep.next_points(rows, PIN, FixedFit(lambda condition: 1.0))
    assert stop is None
    assert len(chosen) == 1
    assert chosen[0] not in set(extra[:more]) | start


def test_pin_with_40_attempts_stops_without_a_fit():
    rows = start_rows()
    start = set(sweep.start_conditions("tt"))
    extra = [condition for condition in sweep.candidate_grid() if condition not in start]
    rows += [stub_engine.row(PIN, condition, "sampled")
             for condition in extra[:sweep.ATTEMPT_LIMIT - len(start)]]
    chosen, stop = sweep.next_points(rows, PIN, no_fit)
    assert chosen == []
    assert stop == Stop("attempts", 40)
    assert stop.text() == "40 attempts, the limit"


# FAILED CANDIDATE

def test_failed_candidate_leaves_the_grid_and_counts_as_an_attempt(monkeypatch):
    monkeypatch.setattr(sweep, "ATTEMPT_LIMIT", len(sweep.start_conditions("tt")) + 6)
    bad = Condition(0.1, 1.8, 25.0)
    fit = FixedFit(lambda condition: 2.0 if condition == bad else 1.0)
    runs = []

    def measure(batch, round_number):
        runs.extend(condition for _, condition in batch)
        return [stub_engine.row(pin, condition, "sampled", "failed", "measurement: stub")
                if condition == bad else stub_engine.row(pin, condition, "sampled")
                for pin, condition in batch]

    rows, stops = sweep.sample(start_rows(), measure, fit, [PIN])
    assert runs.count(bad) == 1
    assert runs[0] == bad
    assert bad in fit.offered[0]
    assert len(fit.offered) == 2
    assert all(bad not in offered for offered in fit.offered[1:])

    attempts = sweep.sampling_rows(rows, PIN)
    assert len(attempts) == sweep.ATTEMPT_LIMIT
    assert [row["status"] for row in attempts].count("failed") == 1
    assert stops == {PIN: Stop("attempts", sweep.ATTEMPT_LIMIT)}


# WORKERS AND RESUME

def sweep_point(pin, condition):
    return deck.Point(pin, pins.state_for(pin), "tt sweep", "tt", condition.vccd, sweep.VDDIO,
                      condition.temp, condition.tr_ns)


def worker_measure(jobs, root, batches):
    """measure() that runs each batch on the stub engine in spawned workers and returns the rows
    in the order in which the runs finished."""

    def measure(batch, round_number):
        batches.append(list(batch))
        points = [sweep_point(pin, condition) for pin, condition in batch]
        results = runner.run_points("pin_cap", points, "netlist", "models", jobs,
                                    str(root / f"round{round_number}"), progress=False,
                                    target=stub_engine.worker)
        assert sorted(results) == list(range(len(batch)))
        return [table.parse_sweep_row(table.sweep_row(points[number], "sampled", outcome, "0" * 64),
                                      f"run {number}")
                for number, outcome in results.items()]

    return measure


@pytest.fixture
def small_sampling(monkeypatch):
    monkeypatch.setattr(sweep, "ATTEMPT_LIMIT", len(sweep.start_conditions("tt")) + 4)
    monkeypatch.setattr(sweep, "BATCH", 2)
    monkeypatch.setattr(sweep, "DEVIATION_LIMIT", LOW_LIMIT)
    monkeypatch.setattr(surrogate, "FIGURES", CHEAP_FIGURES)


def test_same_choices_with_one_and_three_workers(small_sampling, tmp_path):
    chosen = {}
    for jobs in (1, 3):
        batches = []
        measure = worker_measure(jobs, tmp_path / f"jobs{jobs}", batches)
        rows, stops = sweep.sample(start_rows(TWO_PINS), measure, surrogate.fit_pin, TWO_PINS)
        chosen[jobs] = batches
        assert stops == {pin: Stop("attempts", sweep.ATTEMPT_LIMIT) for pin in TWO_PINS}
    assert len(chosen[1]) == 2
    assert chosen[1] == chosen[3]


class Interrupted(Exception):
    pass


def cached_measure(cache, ran, batches, limit=None):
    """measure() that takes finished runs from the cache and stops with Interrupted before its
    run number limit."""

    def measure(batch, round_number):
        batches.append(list(batch))
        rows = []
        for pin, condition in batch:
            key = (pin, condition)
            if key not in cache:
                if limit is not None and len(ran) == limit:
                    raise Interrupted
                ran.append(key)
                cache[key] = stub_engine.row(pin, condition, "sampled")
            rows.append(cache[key])
        return rows

    return measure


def test_resumed_sampling_runs_no_finished_point_again(small_sampling):
    whole_batches, whole_ran = [], []
    whole_rows, whole_stops = sweep.sample(start_rows(TWO_PINS),
                                           cached_measure({}, whole_ran, whole_batches),
                                           surrogate.fit_pin, TWO_PINS)
    assert len(whole_ran) == 8

    # stop in the middle of the second round
    cache, first_ran = {}, []
    with pytest.raises(Interrupted):
        sweep.sample(start_rows(TWO_PINS), cached_measure(cache, first_ran, [], limit=5),
                     surrogate.fit_pin, TWO_PINS)
    assert len(cache) == 5

    resumed_batches, resumed_ran = [], []
    measure = cached_measure(cache, resumed_ran, resumed_batches)
    rows, stops = sweep.sample(start_rows(TWO_PINS), measure, surrogate.fit_pin, TWO_PINS)
    assert not set(resumed_ran) & set(first_ran)
    assert sorted(first_ran + resumed_ran) == sorted(whole_ran)
    assert resumed_batches == whole_batches
    assert rows == whole_rows
    assert stops == whole_stops


# SWEEP TABLE

HEADER = {"process": "tt", "index": "0.01 0.03 0.1 0.3 0.6 1 1.5"}
KEY = "0123456789abcdef" * 4
SWAPPED = table.SWEEP_COLUMNS[:3] + (table.SWEEP_COLUMNS[4], table.SWEEP_COLUMNS[3]) \
    + table.SWEEP_COLUMNS[5:]


def table_rows(role="start"):
    ok_point = sweep_point("OUT", Condition(0.2, 1.65, 30.0))
    failed_point = sweep_point("PAD", Condition(1.23, 1.4, -5.0))
    ok = runner.Outcome(True, stub_engine.figures("OUT", 0.2, 1.65, 30.0))
    failed = runner.Outcome(False, message="measurement: ramp\nnot settled",
                            recorded={"driver_off_current": 1.234567e-12})
    return [table.sweep_row(ok_point, role, ok, KEY),
            table.sweep_row(failed_point, "sampled", failed, KEY)]


def write_sweep(tmp_path, rows=None, header=HEADER, columns=table.SWEEP_COLUMNS):
    path = tmp_path / "tt.csv"
    table.write_table(str(path), header, table_rows() if rows is None else rows, columns)
    return path


def test_sweep_table_round_trip(tmp_path):
    header, rows = table.read_sweep_table(write_sweep(tmp_path))
    assert header == HEADER
    ok, failed = rows
    assert (ok["pin"], ok["state"], ok["role"], ok["status"]) == ("OUT", "operating", "start", "ok")
    assert (ok["tr_ns"], ok["vccd"], ok["vddio"], ok["temp"]) == (0.2, 1.65, 3.3, 30.0)
    assert ok["deck_key"] == KEY[:16]
    figures = stub_engine.figures("OUT", 0.2, 1.65, 30.0)
    for name in table.SWEEP_FIGURES:
        assert ok[name] == float(f"{figures[name]:.7g}"), name
    assert ok["miller_total_rise"] == ok["c_whole_rise"] - 0.5 * (ok["c_static_low"]
                                                                  + ok["c_static_high"])
    assert ok["after_fall"] == ok["c_whole_fall"] - ok["c_fall"]

    assert (failed["pin"], failed["role"], failed["status"]) == ("PAD", "sampled", "failed")
    assert (failed["tr_ns"], failed["vccd"], failed["temp"]) == (1.23, 1.4, -5.0)
    assert failed["message"] == "measurement: ramp not settled"
    assert failed["driver_off_current"] == "1.235e-12"
    assert all(failed[name] == "" for name in table.SWEEP_FIGURES)


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(table.TableError, match="missing"):
        table.read_sweep_table(str(tmp_path / "tt.csv"))


@pytest.mark.parametrize("columns", [SWAPPED, table.SWEEP_COLUMNS[:-1], table.COLUMNS],
                         ids=["swapped", "short", "point_table"])
def test_sweep_table_with_other_columns_fails(tmp_path, columns):
    rows = [{name: row[name] for name in columns if name in row} for row in table_rows()]
    path = write_sweep(tmp_path, rows, columns=columns)
    with pytest.raises(table.TableError, match="columns are not"):
        table.read_sweep_table(str(path))


def test_short_sweep_row_fails(tmp_path):
    path = write_sweep(tmp_path)
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="short or long"):
        table.read_sweep_table(str(path))


def test_unknown_role_fails(tmp_path):
    path = write_sweep(tmp_path, table_rows(role="refit"))
    with pytest.raises(table.TableError, match="role 'refit'"):
        table.read_sweep_table(str(path))


@pytest.mark.parametrize("number", [math.inf, -math.inf, math.nan])
def test_non_finite_figure_fails(tmp_path, number):
    rows = table_rows()
    rows[0]["c2_fall"] = f"{number:.7g}"
    with pytest.raises(table.TableError, match="c2_fall is not finite"):
        table.read_sweep_table(str(write_sweep(tmp_path, rows)))


@pytest.mark.parametrize("name, text", [("c_rise", "1.2.3"), ("c_rise", ""), ("vccd", "high"),
                                        ("status", "skipped")])
def test_unparsable_sweep_field_fails(tmp_path, name, text):
    rows = table_rows()
    rows[0][name] = text
    with pytest.raises(table.TableError):
        table.read_sweep_table(str(write_sweep(tmp_path, rows)))


@pytest.mark.parametrize("name", ["process", "index"])
def test_sweep_header_without_an_entry_fails(tmp_path, name):
    header = {key: value for key, value in HEADER.items() if key != name}
    with pytest.raises(table.TableError, match=f"names no {name}"):
        table.read_sweep_table(str(write_sweep(tmp_path, header=header)))


def test_sweep_table_without_rows_fails(tmp_path):
    with pytest.raises(table.TableError, match="no rows"):
        table.read_sweep_table(str(write_sweep(tmp_path, [])))
