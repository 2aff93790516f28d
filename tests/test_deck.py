import tomllib

import pytest

from samplecap.pad import deck
from samplecap.pad import pins
from samplecap.engine.ngspice import Ngspice, NgspiceError

POINT = deck.Point("OUT", "operating", "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, 0.1)


def test_rendered_deck_names_every_value():
    text = deck.render(POINT, "/netlist.spice", "/models.lib")
    assert text.splitlines()[0].startswith("samplecap pin capacitance")
    assert ".lib /models.lib tt" in text and ".include /netlist.spice" in text
    assert "V_SELECT_OUT select_out 0 dc 1" in text
    assert "V_LEVEL_DM2 level_dm2 0 dc 1.8" in text
    assert "$" not in text
    assert deck.alter_commands(POINT)[-1].startswith("alter V_WAVE pwl = [ 0 0 ")


def test_pad_deck_drives_pad_without_load_and_checks_the_driver():
    pad = deck.Point("PAD", "driver_off", "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, 0.1)
    text = deck.render(pad, "/netlist.spice", "/models.lib")
    assert "C_LOAD pad 0 0\n" in text and "R_PAD pad_drive pad 0.001" in text
    assert "\n.op\n" in text
    assert "V_LEVEL_OE_N level_oe_n 0 dc 1.8" in text
    assert "V_LEVEL_DM0 level_dm0 0 dc 1.8" in text and "V_LEVEL_DM1 level_dm1 0 dc 0" in text


def test_every_deck_bounds_its_gmin_steps():
    """An operating point that Newton's method misses takes 100 gmin steps of a tenth of a decade
    and then source stepping, in every pin's deck (the method page, section Engine)."""
    for pin in pins.PIN_BY_NAME:
        point = deck.Point(pin, pins.state_for(pin), "tt_025C_1v80", "tt", 1.8, 3.3, 25.0, 0.1)
        options = [line for line in deck.render(point, "/netlist.spice", "/models.lib").splitlines()
                   if line.startswith(".options")]
        assert options == [f".options method=gear reltol={deck.RELTOL} "
                           f"gminsteps=100 gminfactor=1.258925"], pin


def test_waveform_times_increase_and_ramps_meet_the_transition():
    for pin in ("OUT", "ENABLE_H", "PAD"):
        line = deck.timeline(0.3, pin)
        times = [t for t, _ in deck.wave_points(0.3, 3.3, pin)]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert line.ramp == pytest.approx(0.5e-9)


def test_garbled_template_fails(tmp_path):
    template = tmp_path / "broken.sp"
    template.write_text("title\n.lib $models $process\nV1 a 0 dc $unknown_value\n.end\n")
    with pytest.raises(KeyError, match="unknown_value"):
        deck.render(POINT, "/netlist.spice", "/models.lib", template=str(template))


def test_garbled_side_states_fail(tmp_path):
    states = tmp_path / "states.toml"
    good = open(pins.SIDE_STATE_FILE).read()
    # every message names all three lists, so each match takes the faulty entry too
    states.write_text(good.replace('SLOW = "0"', 'SLOW = "half"', 1))
    with pytest.raises(ValueError, match=r"state operating: missing \[\], unknown \[\], "
                                         r"bad levels \{'SLOW': 'half'\}"):
        pins.load_states(str(states))
    states.write_text(good.replace('SLOW = "0"\n', "", 1))
    with pytest.raises(ValueError, match=r"state operating: missing \['SLOW'\], unknown \[\], "
                                         r"bad levels \{\}"):
        pins.load_states(str(states))
    states.write_text(good.replace('SLOW = "0"\n', 'SLOW = "0"\nNOPIN = "0"\n', 1))
    with pytest.raises(ValueError, match=r"state operating: missing \[\], unknown \['NOPIN'\], "
                                         r"bad levels \{\}"):
        pins.load_states(str(states))
    states.write_text(good + "\n[broken\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        pins.load_states(str(states))


def test_garbled_deck_is_an_ngspice_error():
    spice = Ngspice()
    with pytest.raises(NgspiceError, match="circuit not loaded: .*unknown subckt"):
        spice.load("garbled deck\nX1 a b no_such_subcircuit\nR1 a 0 1k\n.end\n")
