import os
import re

from samplecap import corners
from samplecap.errors import BuildFailed, ProjectError
from samplecap.liberty import writer as liberty
from samplecap.models import sweep
from samplecap.paths import ROOT

LIBERTY_CURVES = liberty.CURVES


def liberty_path(build_dir, corner_name):
    return os.path.join(build_dir, "lib", corner_name, "samplecap_gpiov2.lib")


def staged_path(build_dir, corner_name):
    """Where a corner's Liberty is written before the hold-out gates judge it."""
    return os.path.join(build_dir, "staging", "lib", corner_name, "samplecap_gpiov2.lib")


def corner_library(models, corner, index, generator):
    """Liberty data of a corner from the surrogates, in pF."""
    conditions = [sweep.Condition(tr, corner.vccd, corner.temp) for tr in index]
    measured = {pin: {curve: [value / 1000.0 for value in model.predict(conditions, curve)[0]]
                      for curve in LIBERTY_CURVES}
                for pin, model in models.items()}
    return {"name": "samplecap_gpiov2", "corner": corner.name, "process": corner.process,
            "vccd": corner.vccd, "vddio": corner.vddio, "temp": corner.temp,
            "generator": generator, "index": list(index), "pins": measured}


PENDING_FILE = os.path.join(ROOT, "signoff", "pending")
# signoff's own row for a corner of the lock that has no lib
CORNER_ROW = re.compile(r"gpiov2:liberty:([A-Za-z0-9_]+)/present")


def pending_corners(path=PENDING_FILE):
    """The reason of every corner that stands on the pending list, by corner."""
    try:
        with open(path) as handle:
            lines = [line.split(None, 1) for line in handle
                     if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise BuildFailed(f"pending list {path} not read: {error}") from None
    found = {}
    for parts in lines:
        match = CORNER_ROW.fullmatch(parts[0])
        if match:
            found[match.group(1)] = parts[1].strip() if len(parts) > 1 else ""
    return found


def listed_corners(path=PENDING_FILE):
    """Corners that stand on the pending list, whose Liberty is left out of the release."""
    return set(pending_corners(path))


def write_corner_libraries(models, process, index, build_dir, generator, leave_out=()):
    """Every corner's Liberty but those left out, written to the staging folder, where no user
    or signoff reads it until its gates have passed."""
    paths = {}
    for corner in corners.process_corners(process):
        if corner.name in leave_out:
            continue
        path = staged_path(build_dir, corner.name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        liberty.write_library(corner_library(models, corner, index, generator), path)
        paths[corner.name] = path
    return paths


def withdraw(build_dir, process):
    """No corner of the process keeps a Liberty in build/lib."""
    for corner in corners.process_corners(process):
        path = liberty_path(build_dir, corner.name)
        if os.path.exists(path):
            os.remove(path)


def release(staged, left_out, build_dir, process):
    """The staged Liberty of every corner that passed its gates, moved into build/lib; a corner
    left out keeps none there, nor does any corner of a process whose gates failed."""
    withdraw(build_dir, process)
    released = {}
    for name, path in staged.items():
        if name in left_out:
            continue
        target = liberty_path(build_dir, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        os.replace(path, target)
        released[name] = target
    return released


def judged(build_dir, process, gates):
    """Runs the gates on the staged Liberty; on a miss no corner of the process is left in
    build/lib."""
    try:
        return gates()
    except ProjectError:
        withdraw(build_dir, process)
        raise
