import ctypes
import math
import threading
from dataclasses import asdict

import numpy as np

from samplecap.pad import deck
from samplecap.engine import ngspice
from samplecap.pad import pins
from samplecap.engine import runner
from samplecap.pad import table


def figures(pin, tr_ns, vccd, temp):
    """Every sweep figure of a pin in fF, from a smooth formula that is not separable in the
    log transition, VCCD and temperature and whose box corners all differ."""
    number = pins.DRIVEN.index(pin)
    x = math.log(tr_ns / 0.01)
    values = {}
    for order, name in enumerate(table.SWEEP_FIGURES):
        values[name] = (1.0 + 0.2 * order + 0.1 * number + 0.3 * x * (vccd - 1.1) + 0.002 * temp
                        + 0.4 * (vccd - 1.35) ** 2 + 0.001 * temp * x
                        + 0.15 * math.sin((1.5 + 0.2 * number) * x) * vccd)
    return values


def row(pin, condition, role, status="ok", message=""):
    """A row as read from the sweep table, with the stub's figures for an ok run."""
    entry = {"pin": pin, "state": pins.state_for(pin), "role": role, "tr_ns": condition.tr_ns,
             "vccd": condition.vccd, "temp": condition.temp, "status": status, "message": message}
    if status == "ok":
        entry.update(figures(pin, condition.tr_ns, condition.vccd, condition.temp))
    return entry


def worker(folder, procedure, netlist, models, points, connection):
    """worker_main's part without ngspice: one outcome per point, sent as worker_main sends it."""
    for number, point in points:
        outcome = runner.Outcome(True, figures(point.pin, point.tr_ns, point.vccd, point.temp))
        connection.send((number, asdict(outcome)))
    connection.close()


# LIBNGSPICE STAND-IN

class StubLibrary:
    """Stands in for libngspice behind samplecap.engine.ngspice.Ngspice. It keeps every command, prints
    the given number of gmin step lines in each analysis named in steps, and then blocks in an
    analysis named in hang, as ngspice does in an operating point that it cannot leave. A
    transient gives the given waveforms, cut at ngspice's stop after, or one point when a pause
    request was left standing."""

    def __init__(self, waves=None, steps=None, hang=()):
        self.commands = []
        self.waves = waves or {}
        self.steps = steps or {}
        self.hang = hang
        self.vectors = {}
        self.stop_after = None
        self.send_char = None
        self.loads = 0
        self.pause = False

        def init(send_char, send_stat, controlled_exit, *rest):
            self.send_char = send_char
            return 0

        # plain functions, because Ngspice sets ctypes attributes on each
        self.ngSpice_Init = init
        self.ngSpice_Command = lambda text: self.command(text)
        self.ngSpice_Circ = lambda lines: self.load(lines)
        self.ngGet_Vec_Info = lambda name: self.vector_info(name)
        self.ngSpice_CurPlot = lambda: b"tran1"

    def load(self, lines):
        self.loads += 1
        return 0

    def say(self, text):
        self.send_char(text.encode(), 0, None)

    def command(self, text):
        text = text.decode()
        self.commands.append(text)
        words = text.split()
        if words[0] == "version":
            self.say("stdout ** ngspice-45 : Circuit level simulation program")
        elif words[:2] == ["stop", "after"]:
            self.stop_after = int(words[2])
        elif words[:2] == ["delete", "all"]:
            self.stop_after = None
        elif words[0] in ("op", "tran"):
            self.analysis(words[0])
        return 0

    def analysis(self, name):
        if self.steps.get(name):
            self.say("stderr Note: Starting dynamic gmin stepping")
        for step in range(self.steps.get(name, 0)):
            gmin = 1e-3 / 1.01 ** step
            self.say(f"stderr Trying gmin = {gmin:12.4E} Note: One successful gmin step")
        if name in self.hang:
            threading.Event().wait()
        self.vectors = {key: list(values) for key, values in self.waves.get(name, {}).items()}
        if name != "tran":
            return
        if self.pause:
            self.vectors = {key: values[:1] for key, values in self.vectors.items()}
            self.say("stderr doAnalyses: pause requested")
            self.say("stderr tran simulation interrupted")
            self.pause = False
        elif self.stop_after and len(self.vectors["time"]) >= self.stop_after:
            # a stop on the last point ends the run and leaves its pause request standing
            self.say(f"stderr 1 : condition met: stop  after {self.stop_after}")
            if len(self.vectors["time"]) > self.stop_after:
                self.vectors = {key: values[:self.stop_after]
                                for key, values in self.vectors.items()}
                self.say("stderr doAnalyses: pause requested")
                self.say("stderr tran simulation interrupted")
            else:
                self.pause = True

    def vector_info(self, name):
        values = self.vectors.get(name.decode())
        if values is None:
            return None
        data = (ctypes.c_double * len(values))(*values)
        info = ngspice.VectorInfo(name, 0, 0, data, None, len(values))
        self.keep = (data, info)        # alive until Ngspice has copied the values
        return ctypes.pointer(info)


def ideal_waves(point, points, capacitance=1e-12):
    """time, current and charge of an ideal capacitor on the point's waveform, on exactly the
    given number of time points, each corner of the waveform among them."""
    corners = deck.wave_points(point.tr_ns, point.swing, point.pin)
    times, values = np.array([t for t, _ in corners]), np.array([v for _, v in corners])
    for count in range(points - len(corners), points + 1):
        time = np.union1d(np.linspace(0.0, times[-1], count), times)
        if len(time) == points:
            break
    assert len(time) == points, (len(time), points)
    voltage = np.interp(time, times, values)
    current = np.concatenate(([0.0], capacitance * np.diff(voltage) / np.diff(time)))
    return {"time": time, "current": current, "charge": capacitance * voltage * 1e15}
