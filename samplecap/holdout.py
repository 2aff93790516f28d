import math

import numpy as np

from . import pins

SEED = 11
FIRST = (0.01, 0.1)
LAST = (0.6, 1.5)


def draw(corner_names, seed=SEED):
    """Off-index transitions in the first and the last interval of the base index, per pin."""
    generator = np.random.default_rng(seed)
    rows = []
    for corner in corner_names:
        for pin in pins.DRIVEN:
            for interval, (low, high) in (("first", FIRST), ("last", LAST)):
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
    lines = [f"# Liberty hold-out points, written by samplecap holdout (numpy default_rng, seed {seed}).",
             "# Drawn before any build and never used to choose the index or any written value.", ""]
    for row in rows:
        lines += ["[[liberty]]", f'corner = "{row["corner"]}"', f'pin = "{row["pin"]}"',
                  f'tr_ns = {row["tr_ns"]}', f'interval = "{row["interval"]}"', ""]
    return "\n".join(lines)
