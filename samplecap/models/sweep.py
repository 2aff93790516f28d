import math
from dataclasses import dataclass

import numpy as np

from samplecap import corners

# SWEEP BOX
TR_RANGE = (0.01, 1.5)             # ns, on a log scale
VCCD_RANGE = (1.35, 1.95)          # V
TEMP_RANGE = (-40.0, 100.0)        # C, inside the models' range
VDDIO = 3.3                        # V, held

# START POINTS AND ACTIVE SAMPLING
START_SEED = 7
START_INTERIOR = 12                # Latin hypercube points beside the 8 corners of the box
DIFFERENCE_INTERIOR = 4            # the same for a process modelled as a difference from tt
CORNER_ENDS = TR_RANGE             # transitions run at every written tt corner
ATTEMPT_LIMIT = 40                 # runs per pin and process, start points and failures included
DEVIATION_LIMIT = 0.2              # largest predictive deviation, as a share of the pin class bound
BATCH = 3                          # further points per pin and round

# candidate grid; it holds the VCCD and temperature of every written tt corner
GRID_TR = (0.01, 0.0173, 0.03, 0.055, 0.1, 0.173, 0.3, 0.55, 1.0, 1.5)
GRID_VCCD = (1.35, 1.4, 1.5, 1.6, 1.7, 1.8, 1.95)
GRID_TEMP = (-40.0, -5.0, 25.0, 60.0, 100.0)

# the full grid that the run count is compared with: every index transition at these
FULL_GRID_VCCD = (1.35, 1.5, 1.65, 1.8, 1.95)
FULL_GRID_TEMP = (-40.0, -5.0, 30.0, 65.0, 100.0)


class SweepError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Condition:
    tr_ns: float
    vccd: float
    temp: float

    def label(self):
        return f"{self.tr_ns:g} ns, {self.vccd:g} V, {self.temp:g} C"


def round_condition(tr_ns, vccd, temp):
    """Conditions as they are written into the deck and the table."""
    return Condition(float(f"{tr_ns:.4g}"), round(float(vccd), 3), round(float(temp), 1))


def in_box(condition):
    return (TR_RANGE[0] <= condition.tr_ns <= TR_RANGE[1]
            and VCCD_RANGE[0] <= condition.vccd <= VCCD_RANGE[1]
            and TEMP_RANGE[0] <= condition.temp <= TEMP_RANGE[1])


def to_unit(condition):
    """The condition in the unit cube: log transition, VCCD and temperature, each 0 to 1."""
    if not in_box(condition):
        raise SweepError(f"{condition.label()} lies outside the sweep box")
    low, high = (math.log(value) for value in TR_RANGE)
    return np.array([(math.log(condition.tr_ns) - low) / (high - low),
                     (condition.vccd - VCCD_RANGE[0]) / (VCCD_RANGE[1] - VCCD_RANGE[0]),
                     (condition.temp - TEMP_RANGE[0]) / (TEMP_RANGE[1] - TEMP_RANGE[0])])


def from_unit(unit):
    low, high = (math.log(value) for value in TR_RANGE)
    tr_ns = math.exp(low + unit[0] * (high - low))
    vccd = VCCD_RANGE[0] + unit[1] * (VCCD_RANGE[1] - VCCD_RANGE[0])
    temp = TEMP_RANGE[0] + unit[2] * (TEMP_RANGE[1] - TEMP_RANGE[0])
    condition = round_condition(tr_ns, vccd, temp)
    # rounding may step past an end of the box
    return Condition(min(max(condition.tr_ns, TR_RANGE[0]), TR_RANGE[1]),
                     min(max(condition.vccd, VCCD_RANGE[0]), VCCD_RANGE[1]),
                     min(max(condition.temp, TEMP_RANGE[0]), TEMP_RANGE[1]))


def box_corners():
    return [Condition(tr, vccd, temp) for tr in TR_RANGE for vccd in VCCD_RANGE for temp in TEMP_RANGE]


def latin_hypercube(count, seed=START_SEED):
    """One point in each of count strata of every axis, at a random place in its stratum."""
    generator = np.random.default_rng(seed)
    columns = [(generator.permutation(count) + generator.uniform(size=count)) / count
               for _ in range(3)]
    return [from_unit(unit) for unit in zip(*columns)]


def corner_ends(process):
    """Both ends of the transition index at the VCCD and temperature of every written corner of
    the process. A Liberty table is read on these planes, and a surrogate fitted only to the box's
    corners and the Latin hypercube may have no run near them at slow transitions."""
    return [Condition(tr, corner.vccd, corner.temp) for corner in corners.process_corners(process)
            for tr in CORNER_ENDS]


def start_conditions(process):
    """The same start points for every pin of a process: the box's corners, a Latin hypercube
    (smaller for a process modelled as a difference from tt), then the ends of the index at
    each written corner of the process that the box's corners do not already hold."""
    if process not in corners.PROCESSES:
        raise SweepError(f"unknown process {process}")
    interior = START_INTERIOR if process == corners.BASE_PROCESS else DIFFERENCE_INTERIOR
    found = box_corners() + latin_hypercube(interior)
    return found + [condition for condition in corner_ends(process) if condition not in found]


def candidate_grid():
    return [Condition(tr, vccd, temp) for tr in GRID_TR for vccd in GRID_VCCD for temp in GRID_TEMP]


def full_grid_size(index):
    """Runs per pin of a full grid: every index transition at each VCCD and temperature."""
    return len(index) * len(FULL_GRID_VCCD) * len(FULL_GRID_TEMP)


def corner_condition(corner_name, tr_ns):
    corner = corners.corner(corner_name)
    return Condition(float(tr_ns), corner.vccd, corner.temp)


# ACTIVE SAMPLING

@dataclass(frozen=True)
class Stop:
    reason: str                    # deviation, attempts or grid
    attempts: int
    deviation: float = None        # largest relative deviation left on the grid

    def text(self):
        if self.reason == "deviation":
            return (f"largest relative deviation {self.deviation:.3f} below {DEVIATION_LIMIT:g} "
                    f"after {self.attempts} attempts")
        if self.reason == "attempts":
            return f"{self.attempts} attempts, the limit"
        return f"no candidate left after {self.attempts} attempts"


def condition_of(row):
    return Condition(row["tr_ns"], row["vccd"], row["temp"])


def sampling_rows(rows, pin):
    """Every attempt of a pin, ok or failed: start points and sampled points."""
    return [row for row in rows if row["pin"] == pin and row["role"] in ("start", "sampled")]


def next_points(rows, pin, fit):
    """The pin's next batch of candidates, or why its sampling stops. The choice reads only the
    rows, in no particular order, so it does not depend on how many workers ran them or in
    which order they finished."""
    attempts = sampling_rows(rows, pin)
    if len(attempts) >= ATTEMPT_LIMIT:
        return [], Stop("attempts", len(attempts))
    tried = {condition_of(row) for row in attempts}
    candidates = [condition for condition in candidate_grid() if condition not in tried]
    if not candidates:
        return [], Stop("grid", len(attempts))
    model = fit(rows, pin)
    shares = model.deviation(candidates)
    worst = float(np.max(shares))
    # a fallback model samples on to the attempt limit, whatever its deviation
    to_limit = getattr(model, "to_limit", False)
    if worst < DEVIATION_LIMIT and not to_limit:
        return [], Stop("deviation", len(attempts), worst)
    chosen, taken = [], set()
    for _ in range(min(BATCH, ATTEMPT_LIMIT - len(attempts))):
        if chosen:
            shares = model.deviation(candidates, extra=chosen)
        shares = np.where([number in taken for number in range(len(candidates))], -1.0, shares)
        pick = int(np.argmax(shares))
        # the batch so far already brings every candidate below the limit
        if chosen and shares[pick] < DEVIATION_LIMIT and not to_limit:
            break
        chosen.append(candidates[pick])
        taken.add(pick)
    return chosen, None


def sample(rows, measure, fit, pin_names, out=None):
    """Rounds of active sampling from the start rows until every pin stops. measure(batch,
    round_number) runs a list of (pin, condition) and returns their table rows, role sampled.
    Returns every row and each pin's stop."""
    rows, stops = list(rows), {}
    round_number = 0
    while True:
        round_number += 1
        batch = []
        for pin in pin_names:
            if pin in stops:
                continue
            chosen, stop = next_points(rows, pin, fit)
            if stop is not None:
                stops[pin] = stop
                if out is not None:
                    print(f"samplecap: sampling, {pin} stops: {stop.text()}", file=out, flush=True)
                continue
            batch += [(pin, condition) for condition in chosen]
        if not batch:
            return rows, stops
        if out is not None:
            print(f"samplecap: sampling, round {round_number}: {len(batch)} runs for "
                  f"{len({pin for pin, _ in batch})} pins", file=out, flush=True)
        rows += measure(batch, round_number)
