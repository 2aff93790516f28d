import math
from dataclasses import asdict

from samplecap import pins, runner, table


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


def worker(folder, netlist, models, points, connection):
    """worker_main's part without ngspice: one outcome per point, sent as worker_main sends it."""
    for number, point in points:
        outcome = runner.Outcome(True, figures(point.pin, point.tr_ns, point.vccd, point.temp))
        connection.send((number, asdict(outcome)))
    connection.close()
