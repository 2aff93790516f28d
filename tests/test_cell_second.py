import json
import re
import shutil
import string
import subprocess
import sys

import numpy as np
import pytest

from samplecap import kit
from samplecap.cells import deck
from samplecap.paths import ROOT

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
CORNER = "tt_025C_1v80"
VDD = 1.8                               # V, tt_025C_1v80
TR_NS = 0.1
LOAD_PF = 0.005
NAND_STATE = (("A", 1), ("B", 1))       # output low, both pull-up devices off
DELAY_LIMIT = 0.01                      # delays and transitions agree within 1 percent
ENERGY_LIMIT = 0.02                     # internal energy agrees within 2 percent
LEAKAGE_LIMIT = 0.01                    # leakage agrees within 1 percent

# The second decks are written apart from decks/cell_arc.sp and decks/cell_leakage.sp: their own
# sources on plain nodes, their own edge times and step, and the ngspice program, not libngspice.
INV_DECK = """second calculation of $cell, A to Y, tt 1.8 V 25 C, tr 0.1 ns, load 0.005 pF

* MODELS AND CELL
.lib $models tt
.include $netlist
.temp 25

* SUPPLY
VDD vdd 0 1.8

* INPUT: RISE AT 0.1 NS, FALL AT 2.1 NS
* 0.1 ns from 20 to 80 percent, so each straight ramp lasts 0.1 / 0.6 ns
VIN in 0 pwl(0 0 0.1n 0 0.266666667n 1.8 2.1n 1.8 2.266666667n 0)

* LOAD
CL out 0 5f

X1 in 0 0 vdd vdd out $cell

.tran 0.5p 4n 0 0.5p

* DELAYS AT 0.9 V, TRANSITIONS FROM 0.36 TO 1.44 V
.meas tran cell_fall TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
.meas tran cell_rise TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
.meas tran fall_transition TRIG v(out) VAL=1.44 FALL=1 TARG v(out) VAL=0.36 FALL=1
.meas tran rise_transition TRIG v(out) VAL=0.36 RISE=1 TARG v(out) VAL=1.44 RISE=1

* CHARGE FROM VDD WHILE THE INPUT FALLS AND THE OUTPUT RISES
.meas tran drawn INTEG i(VDD) FROM=2.1n TO=4n
.end
"""

NAND_DECK = """second calculation of $cell leakage, A=1 B=1, tt 1.8 V 25 C

* MODELS AND CELL
.lib $models tt
.include $netlist
.temp 25

* SUPPLY AND INPUTS
VDD vdd 0 1.8
VA a 0 1.8
VB b 0 1.8

X1 a b 0 0 vdd vdd y $cell

.control
op
print vdd#branch v(y)
.endc
.end
"""

# One load of the kit's models in each process, as in test_cell_deck.py. The arc runs once by
# run_arc and once more on the same loaded deck by simulate_arc, whose vectors come back too.
ARC_PROBE = """
import json, sys
from samplecap import kit
from samplecap.cells import deck, library, measure
from samplecap.engine.ngspice import Ngspice
point = deck.arc_point("sky130_fd_sc_hd__inv_1", "A", "tt_025C_1v80", 0.1, 0.005)
spice = Ngspice()
spice.load(deck.render(point, sys.argv[1], kit.models_path()))
figures = measure.run_arc(spice, point)
waves, dc = measure.simulate_arc(spice, point)
measured = measure.measure_arc(waves, deck.timeline(point), point.vdd, point.load_pf,
                               library.arc(point.cell, point.pin).sense, dc)
print(json.dumps({"figures": figures, "measured": measured, "time": waves.time.tolist(),
                  "input": waves.input.tolist(), "supply": waves.supply.tolist()}))
"""

LEAKAGE_PROBE = """
import json, sys
from samplecap import kit
from samplecap.cells import deck, measure
from samplecap.engine.ngspice import Ngspice
point = deck.leakage_point("sky130_fd_sc_hd__nand2_1", json.loads(sys.argv[2]), "tt_025C_1v80")
spice = Ngspice()
spice.load(deck.render(point, sys.argv[1], kit.models_path()))
print(json.dumps(measure.run_leakage(spice, point)))
"""


def agrees(ours, second, limit):
    return abs(ours - second) <= limit * abs(second)


# RUNS

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """signoff's own extraction of both cells."""
    work = tmp_path_factory.mktemp("second")
    (work / "signoff").mkdir()
    for name in ("hd.toml", "hd.limits.toml"):
        shutil.copy(f"{ROOT}/signoff/{name}", work / "signoff" / name)
    subprocess.run(["signoff", "extract", "signoff/hd.toml", INV, NAND], cwd=work, check=True,
                   capture_output=True)
    return {cell: work / "build" / "extracted" / f"{cell}.spice" for cell in (INV, NAND)}


@pytest.fixture(scope="module")
def arc_run(netlists):
    run = subprocess.run([sys.executable, "-c", ARC_PROBE, str(netlists[INV])], check=True,
                         capture_output=True, text=True)
    return json.loads(run.stdout.splitlines()[-1])


def batch(tmp_path, template, cell, netlist):
    text = netlist.read_text()
    assert re.search(rf"^\.subckt {cell} A (B )?VGND VNB VPB VPWR Y$", text, re.MULTILINE), \
        "the second decks' X lines assume this port order"
    path = tmp_path / f"{cell}.sp"
    path.write_text(string.Template(template).substitute(
        cell=cell, models=kit.models_path(), netlist=netlist))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, check=True,
                         capture_output=True, text=True)
    return run.stdout


# DELAY AND TRANSITION

def test_inverter_edges_agree_with_a_plain_batch_deck(tmp_path, netlists, arc_run):
    log = batch(tmp_path, INV_DECK, INV, netlists[INV])
    second = {name: float(value) * 1e9 for name, value in
              re.findall(r"^(\w+)\s+=\s+(\S+)\s+targ=", log, re.MULTILINE)}
    ours = arc_run["figures"]
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    assert set(second) == set(names)
    for name in names:
        assert agrees(ours[name], second[name], DELAY_LIMIT), (name, ours[name], second[name])
        assert not agrees(2 * ours[name], second[name], DELAY_LIMIT), name

    # a swapped edge must fail the same comparison
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert not agrees(ours[f"cell_{edge}"], second[f"cell_{other}"], DELAY_LIMIT)
        assert not agrees(ours[f"{edge}_transition"], second[f"{other}_transition"], DELAY_LIMIT)


# INTERNAL ENERGY

def test_rise_energy_agrees_with_the_supply_current_by_hand(arc_run):
    point = deck.arc_point(INV, "A", CORNER, TR_NS, LOAD_PF)
    line = deck.timeline(point)
    time = np.array(arc_run["time"])
    drawn_current = -np.array(arc_run["supply"])
    ours = arc_run["measured"]["rise_energy"]
    assert arc_run["figures"]["rise_energy"] == pytest.approx(ours, rel=1e-5)

    # the output rises in the second window, while the input falls
    start, end = line.windows[1]
    assert end == line.stop and time[-1] == pytest.approx(end, abs=1e-15)
    inside = time >= start
    t, i = time[inside], drawn_current[inside]
    drawn = VDD * np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))

    # leakage of the high input before its 50 percent point, halfway down the ramp, and of the
    # low input after it
    assert np.interp(start + line.ramp / 2, time, arc_run["input"]) == pytest.approx(VDD / 2, rel=1e-3)
    t_in = start + line.ramp / 2
    high_leak, low_leak = drawn_current[np.flatnonzero(time < start)[-1]], drawn_current[0]
    leakage = VDD * (high_leak * (t_in - start) + low_leak * (end - t_in))
    assert leakage < 1e-5 * drawn

    load = LOAD_PF * 1e-12 * VDD ** 2
    second = (drawn - leakage - load) * 1e12
    assert agrees(ours, second, ENERGY_LIMIT), (ours, second)
    assert not agrees(2 * ours, second, ENERGY_LIMIT)
    assert not agrees(ours, (drawn - leakage) * 1e12, ENERGY_LIMIT)


# LEAKAGE

def test_nand_leakage_agrees_with_a_batch_operating_point(tmp_path, netlists):
    run = subprocess.run([sys.executable, "-c", LEAKAGE_PROBE, str(netlists[NAND]),
                          json.dumps(NAND_STATE)], check=True, capture_output=True, text=True)
    ours = json.loads(run.stdout.splitlines()[-1])["leakage"]

    log = batch(tmp_path, NAND_DECK, NAND, netlists[NAND])
    current = -float(re.search(r"^vdd#branch = (\S+)$", log, re.MULTILINE).group(1))
    output = float(re.search(r"^v\(y\) = (\S+)$", log, re.MULTILINE).group(1))
    assert abs(output) < 0.01 * VDD
    second = VDD * current * 1e9
    assert second > 0.0
    assert agrees(ours, second, LEAKAGE_LIMIT), (ours, second)
    assert not agrees(2 * ours, second, LEAKAGE_LIMIT)


def test_rise_energy_agrees_with_the_plain_batch_deck(tmp_path, netlists, arc_run):
    """A second simulation of the same edge: the charge that the plain deck's supply delivers
    while the output rises, less the load's C V^2. Leakage over the 1.9 ns window is below 1e-5
    of it (the hand calculation above)."""
    log = batch(tmp_path, INV_DECK, INV, netlists[INV])
    charge = -float(re.search(r"^drawn\s+=\s+(\S+)\s+from=", log, re.MULTILINE).group(1))
    second = (VDD * charge - LOAD_PF * 1e-12 * VDD ** 2) * 1e12
    ours = arc_run["figures"]["rise_energy"]
    assert agrees(ours, second, ENERGY_LIMIT), (ours, second)
    assert not agrees(2 * ours, second, ENERGY_LIMIT)
    assert not agrees(ours, VDD * charge * 1e12, ENERGY_LIMIT)
