import string
from pathlib import Path

import numpy as np
import pytest

from samplecap import deck, measure
from samplecap.ngspice import Ngspice

CASE = Path(__file__).parent / "cases" / "ideal_cap.sp"
SWING = 1.8


def run_ideal(slope, tr_ns=0.3):
    line = deck.timeline(tr_ns, "OUT")
    wave = " ".join(f"{t:.9g} {v:.9g}" for t, v in deck.wave_points(tr_ns, SWING, "OUT"))
    text = string.Template(CASE.read_text()).substitute(
        wave=wave, cap="10f", slope=f"{slope:g}", tstop=f"{line.stop:.9g}")
    spice = Ngspice()
    spice.load(text)
    spice.run_commands(["save time v_pin#branch q", f"tran 1p {line.stop:.9g} 0 2p"])
    waves = measure.Waveforms(np.array(spice.vector("time")), np.array(spice.vector("v_pin#branch")),
                              np.array(spice.vector("q")))
    spice.destroy_plots()
    return measure.measure(waves, line, SWING, deck.STEP_DV), \
        measure.measure(waves, line, SWING, deck.STEP_DV, use_integrator=False, checked=False)


def test_ideal_10fF_through_the_whole_measurement():
    figures, trapezoid = run_ideal(0.0)
    for name in ("c_rise", "c_fall", "c1_rise", "c2_rise", "c1_fall", "c2_fall",
                 "c_static_low", "c_static_high"):
        assert figures[name] == pytest.approx(10.0, rel=2e-3), name
        assert trapezoid[name] == pytest.approx(10.0, rel=5e-3), name
    assert figures["miller_ramp_rise"] == pytest.approx(0.0, abs=0.02)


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
    assert figures["c_static_low"] == pytest.approx(c0 * (1 + slope * 0.01), rel=3e-3)
    assert figures["c_static_high"] == pytest.approx(c0 * (1 + slope * (SWING - 0.01)), rel=3e-3)
