import math
import string
from pathlib import Path

import numpy as np
import pytest

from samplecap.pad import deck
from samplecap.pad import measure
from samplecap.engine import runner
from samplecap.pad import procedure as pad_procedure
from samplecap.engine.ngspice import Ngspice

CASES = Path(__file__).parent / "cases"
SWING = 1.8


def run_case(name, tr_ns, tmax, **values):
    """Both sets of figures of one deck in tests/cases, driven by the deck's own waveform of OUT."""
    line = deck.timeline(tr_ns, "OUT")
    wave = " ".join(f"{t:.9g} {v:.9g}" for t, v in deck.wave_points(tr_ns, SWING, "OUT"))
    text = string.Template((CASES / name).read_text()).substitute(
        wave=wave, tstop=f"{line.stop:.9g}", tmax=tmax, **values)
    spice = Ngspice()
    spice.load(text)
    dc = pad_procedure.rail_currents(spice, "v_pin#branch", SWING, 0.0)
    spice.run_commands(["save time v_pin#branch q", f"tran 1p {line.stop:.9g} 0 {tmax}"])
    waves = measure.Waveforms(np.array(spice.vector("time")), np.array(spice.vector("v_pin#branch")),
                              np.array(spice.vector("q")))
    spice.destroy_plots()
    return measure.measure(waves, line, SWING, deck.STEP_DV, dc), \
        measure.measure(waves, line, SWING, deck.STEP_DV, dc, use_integrator=False, checked=False)


def run_ideal(slope, tr_ns=0.3):
    return run_case("ideal_cap.sp", tr_ns, "2p", cap="10f", slope=f"{slope:g}")


def test_ideal_10fF_through_the_whole_measurement():
    figures, trapezoid = run_ideal(0.0)
    for name in ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
                 "c_static_low", "c_static_high"):
        assert figures[name] == pytest.approx(10.0, rel=2e-3), name
        assert trapezoid[name] == pytest.approx(10.0, rel=5e-3), name
    assert figures["miller_ramp_rise"] == pytest.approx(0.0, abs=0.02)
    # a 20 mV step taken as 10 mV, or the two rails mixed up, is far outside these
    assert figures["c_static_low"] == pytest.approx(10.0, rel=1e-6)
    assert figures["c_static_high"] == pytest.approx(10.0, rel=1e-6)


def test_voltage_dependent_capacitor_against_hand_calculation():
    # C(V) = C0 (1 + k V): charge from 0 to V/2 over V/2 is C0 (1 + k V / 4), from V/2 to V
    # is C0 (1 + 3 k V / 4); on the falling edge the halves change places
    slope = 0.2
    c0 = 10.0
    low_half = c0 * (1 + slope * SWING / 4)
    high_half = c0 * (1 + 3 * slope * SWING / 4)
    figures, _ = run_ideal(slope)
    assert figures["c1_rise"] == pytest.approx(low_half, rel=3e-3)
    assert figures["c2_rise"] == pytest.approx(high_half, rel=3e-3)
    assert figures["c1_fall"] == pytest.approx(high_half, rel=3e-3)
    assert figures["c2_fall"] == pytest.approx(low_half, rel=3e-3)
    assert figures["c_rise"] == pytest.approx(c0 * (1 + slope * SWING / 2), rel=3e-3)
    # 20 mV steps at 0 and at the top rail, taken at their middle voltage
    assert figures["c_static_low"] == pytest.approx(c0 * (1 + slope * 0.01), rel=1e-5)
    assert figures["c_static_high"] == pytest.approx(c0 * (1 + slope * (SWING - 0.01)), rel=1e-5)


# RC DRIVEN BY A LINEAR RAMP

RC_CAP = 10.0           # fF
RC_TAU = 20e-12         # 10 fF behind 2 kOhm, s
RC_STEP = "0.5p"        # maximum time step of the RC runs


def rc_figures(tr_ns):
    """Closed-form figures of the RC: during a ramp of length T the capacitor charges as
    C/T (t - tau (1 - exp(-t/tau))) per volt of swing, and it settles fully after the ramp."""
    ramp = tr_ns * 1e-9 / 0.6

    def charge(moment):
        return RC_CAP / ramp * (moment - RC_TAU * (1 - math.exp(-moment / RC_TAU)))

    c_ramp = charge(ramp)
    c1 = 2 * charge(ramp / 2)
    c2 = 2 * (charge(ramp) - charge(ramp / 2))
    figures = {"c_static_low": RC_CAP, "c_static_high": RC_CAP}
    for edge in ("rise", "fall"):
        figures.update({f"c_{edge}": c_ramp, f"c1_{edge}": c1, f"c2_{edge}": c2,
                        f"c_whole_{edge}": RC_CAP, f"after_{edge}": RC_CAP - c_ramp,
                        f"miller_total_{edge}": 0.0, f"miller_ramp_{edge}": c_ramp - RC_CAP})
    return figures


def test_rc_closed_form_at_0p01ns():
    expected = rc_figures(0.01)
    assert expected["c_rise"] == pytest.approx(3.2152, abs=1e-4)
    figures, _ = run_case("ideal_rc.sp", 0.01, RC_STEP, cap="10f", resistance="2k")
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.005, abs=1e-4), name


def test_rc_closed_form_at_1p5ns():
    expected = rc_figures(1.5)
    assert expected["after_rise"] == pytest.approx(0.08, rel=1e-6)
    figures, _ = run_case("ideal_rc.sp", 1.5, RC_STEP, cap="10f", resistance="2k")
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.005, abs=1e-4), name


# SLOW SECOND BRANCH

def test_slow_branch_that_does_not_settle_fails():
    # 10 fF behind 4 MOhm (40 ns) still charges when every settle interval ends
    with pytest.raises(measure.MeasurementError,
                       match="^first rise: current not settled, .* from the rail's DC"):
        run_case("slow_branch.sp", 0.3, "20p", cap="10f", resistance="4meg")
