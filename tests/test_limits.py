import string
from pathlib import Path

import numpy as np
import pytest

from samplecap.pad import deck
from samplecap.engine.ngspice import LimitReached, Ngspice

CASES = Path(__file__).parent / "cases"
GMIN_STEPS = 11                 # steps of tests/cases/gmin_steps.sp in ngspice-45
SOURCE_STEPS = 18               # steps of tests/cases/source_steps.sp in ngspice-45


# Where a gmin step fails, the decks' operating points go on to source stepping, whose steps the
# limit counts too; the second small deck turns gmin stepping off to reach it at once.
STEPPED_CASES = [
    ("gmin_steps.sp", GMIN_STEPS, r"\(stderr Note: Starting dynamic gmin stepping; "
                                  r"stderr Trying gmin = +1\.0000E-12 "),
    ("source_steps.sp", SOURCE_STEPS, r"\(stderr Note: Starting source stepping; "
                                      r"stderr Supplies reduced to +100\.0000% "),
]


@pytest.mark.parametrize("case, steps, words", STEPPED_CASES)
def test_operating_point_at_its_step_limit_fails_with_ngspice_words(case, steps, words):
    text = (CASES / case).read_text()

    spice = Ngspice(step_limit=steps + 1)
    spice.load(text)
    spice.run_commands(["save out", "op"])
    assert spice.steps == steps
    assert 0.7 < spice.vector("out")[0] < 1.0

    spice = Ngspice(step_limit=steps)
    spice.load(text)
    with pytest.raises(LimitReached, match=rf"^op reached the limit of {steps} gmin and source "
                                           rf"steps {words}"):
        spice.run_commands(["save out", "op"])

    # this operating point ends on its own a moment later, in the thread that ran it
    spice.thread.join()


def test_source_stepping_takes_no_gmin_step():
    spice = Ngspice()
    spice.load((CASES / "source_steps.sp").read_text())
    spice.run_commands(["save out", "op"])
    assert not any("gmin" in line for line in spice.output)


def test_transient_at_its_time_point_limit_fails_with_ngspice_words():
    line = deck.timeline(0.3, "OUT")
    wave = " ".join(f"{t:.9g} {v:.9g}" for t, v in deck.wave_points(0.3, 1.8, "OUT"))
    text = string.Template((CASES / "ideal_rc.sp").read_text()).substitute(
        wave=wave, tstop=f"{line.stop:.9g}", tmax="20p", cap="10f", resistance="1k")
    tran = f"tran 1p {line.stop:.9g} 0 20p"

    spice = Ngspice()
    spice.load(text)
    spice.run_commands(["save time q", tran])
    points = len(spice.vector("time"))

    # a stop before the last point and a stop on it, which leaves no pause behind
    for limit in (points - 1, points):
        spice.load(text)
        with pytest.raises(LimitReached, match=rf"^tran reached the limit of {limit} accepted "
                                               rf"time points \(stderr \d+ ?: condition met: "
                                               rf"stop +after {limit}\)$"):
            spice.run_commands(["delete all", "save time q", f"stop after {limit}", tran])

    spice.load(text)
    spice.run_commands(["delete all", "save time q", f"stop after {points + 1}", tran])
    time = spice.vector("time")
    assert len(time) == points and time[-1] == pytest.approx(line.stop)
    assert np.all(np.diff(time) > 0)


# A FAILED SOURCE STEPPING AND NGSPICE'S TRANSIENT OPERATING POINT

SOURCE_FAILED = "stderr Supplies reduced to   9.3628% Warning: source stepping failed"


@pytest.mark.parametrize("after, kept", [
    (["stderr Note: Transient op started", "stderr Note: Transient op finished successfully"], 0),
    (["stderr Note: Transient op started",
      "stderr Error: Transient op failed, timestep too small"], 2),
    (["stderr Note: Transient op started"], 1),
    ([], 1),
    (["stdout ngSpiceCommand: received command 'op'",
      "stderr Note: Transient op finished successfully"], 1),
])
def test_failed_source_stepping_is_an_error_unless_the_transient_op_succeeds(after, kept):
    from samplecap.engine.ngspice import error_lines
    found = error_lines(["stderr Note: Starting source stepping", SOURCE_FAILED] + after)
    assert len(found) == kept
    if kept:
        assert found[0] == SOURCE_FAILED


def test_a_later_success_does_not_clear_another_error():
    from samplecap.engine.ngspice import error_lines
    lines = ["stderr Error: timestep too small", SOURCE_FAILED,
             "stderr Note: Transient op finished successfully"]
    assert error_lines(lines) == ["stderr Error: timestep too small"]
