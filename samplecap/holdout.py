import math
import os
import tomllib

import numpy as np

from . import pins, table
from .deck import ROOT
from .errors import ProjectError

SEED = 11
BASE_INDEX = (0.01, 0.1, 0.6, 1.5)         # transition index before any refinement
HOLDOUT_FILE = os.path.join(ROOT, "tests", "cases", "holdout.toml")


class HoldoutError(ProjectError):
    pass


def committed_index(corner, root=ROOT):
    """The transition index of the corner's committed table, or the base index before any build."""
    path = os.path.join(root, "char", f"{corner}.csv")
    if not os.path.exists(path):
        return list(BASE_INDEX)
    return table.index_of(table.read_header(path))


def draw(corner_names, seed=SEED, index_of=committed_index):
    """Off-index transitions in the first and the last interval of each corner's index, per pin."""
    generator = np.random.default_rng(seed)
    rows = []
    for corner in corner_names:
        index = index_of(corner)
        intervals = (("first", (index[0], index[1])), ("last", (index[-2], index[-1])))
        for pin in pins.DRIVEN:
            for interval, (low, high) in intervals:
                middle = math.sqrt(low * high)
                while True:
                    value = float(np.exp(generator.uniform(math.log(low), math.log(high))))
                    value = round(value, 4)
                    # away from the ends and from the middle that the index may gain
                    if all(abs(math.log(value / mark)) > 0.1 for mark in (low, high, middle)):
                        break
                rows.append({"corner": corner, "pin": pin, "tr_ns": value, "interval": interval})
    return rows


def render(rows, seed=SEED):
    lines = [f"# Liberty hold-out points, written by samplecap holdout (numpy default_rng, seed {seed}),",
             "# in the first and the last interval of each corner's committed index.",
             "# Never used to choose the index or any written value.", ""]
    for row in rows:
        lines += ["[[liberty]]", f'corner = "{row["corner"]}"', f'pin = "{row["pin"]}"',
                  f'tr_ns = {row["tr_ns"]}', f'interval = "{row["interval"]}"', ""]
    return "\n".join(lines)


def load_holdout(path=HOLDOUT_FILE):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise HoldoutError(f"hold-out file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise HoldoutError(f"{path}: {error}") from None
    rows = data.get("liberty")
    if not rows:
        raise HoldoutError(f"{path}: no [[liberty]] rows")
    for row in rows:
        if set(row) != {"corner", "pin", "tr_ns", "interval"}:
            raise HoldoutError(f"{path}: bad row {row}")
        if row["pin"] not in pins.PIN_BY_NAME:
            raise HoldoutError(f"{path}: unknown pin {row['pin']}")
        if not isinstance(row["tr_ns"], float) or not row["tr_ns"] > 0:
            raise HoldoutError(f"{path}: bad transition in {row}")
        if row["interval"] not in ("first", "last"):
            raise HoldoutError(f"{path}: bad interval in {row}")
    return rows
