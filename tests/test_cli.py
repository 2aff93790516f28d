import os
import re
import shutil
import subprocess

import pytest

from samplecap import build
from samplecap.models import stored
from samplecap import cli
from samplecap import kit
from samplecap.pad import netlist
from samplecap.engine import ngspice
from samplecap.engine import runner
from samplecap.models import surrogate
from samplecap.pad import table
from samplecap.errors import ProjectError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.path.join(ROOT, "build", "venv", "bin", "python")
CHECK_PENDING = os.path.join(ROOT, "scripts", "check-pending")
CORNER = "tt_025C_1v80"
PROCESS = "tt"
TABLE = os.path.join("char", f"{CORNER}.csv")
SWEEP_TABLE = os.path.join("char", f"{PROCESS}.csv")
MISSING_ROOT = "/nonexistent"
RUN_LIMIT = 300                    # seconds; these commands start no pad run
KEEP = "keep"                      # PDK_ROOT as the tests have it


def environment(pdk_root):
    """The test environment with PDK_ROOT set to pdk_root, or removed where it is None."""
    env = dict(os.environ)
    if pdk_root == KEEP:
        return env
    env.pop("PDK_ROOT", None)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return env


def samplecap(*arguments, cwd=ROOT, pdk_root=KEEP):
    return subprocess.run([PYTHON, "-m", "samplecap", *arguments], cwd=cwd, env=environment(pdk_root),
                          capture_output=True, text=True, timeout=RUN_LIMIT)


def refused(result, *names):
    """The one 'samplecap:' line of a command that exits 1 without a traceback."""
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert "Traceback" not in output, output
    lines = [line for line in output.splitlines() if line.startswith("samplecap: ")]
    assert len(lines) == 1, output
    for name in names:
        assert name in lines[0], output
    return lines[0]


def passed(result):
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Traceback" not in output, output
    return output


@pytest.fixture
def project(tmp_path, extraction):
    """A copy of the project without its history and build folder, so that commands write there,
    holding the session's extraction."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                             ".pytest_cache"))
    shutil.copytree(extraction, copy / "build" / "extract")
    return copy


@pytest.fixture
def fitted_project(project, models_file):
    """The project copy, which holds the committed hyperparameters that the checks load."""
    assert os.path.exists(stored.models_path(PROCESS, root=str(project)))
    return project


# PDK_ROOT UNSET

@pytest.mark.parametrize("pdk_root", [None, MISSING_ROOT])
def test_report_reads_only_the_table(project, pdk_root):
    """report needs no kit: it runs with PDK_ROOT unset or naming no folder."""
    page = project / "doc" / f"results_{CORNER}.rst"
    page.unlink(missing_ok=True)
    passed(samplecap("report", "--corner", CORNER, cwd=project, pdk_root=pdk_root))

    page = page.read_text()
    header = table.read_header(project / TABLE)
    for view in netlist.VIEWS:
        notes = [value for name, value in header.items() if name.startswith(f"netlist_note_{view}_")]
        assert notes, view
        for line in notes:
            assert f"- {view}: {line}" in page
    assert "Devices and wiring" in page


def test_check_order_without_pdk_root(fitted_project):
    output = passed(samplecap("check", "order", "--corner", CORNER, cwd=fitted_project,
                              pdk_root=None))
    assert "rise and fall order check passed" in output


# PDK_ROOT NAMING NO FOLDER

BUILD_COMMANDS = [["build"], ["build", "--ci"], ["build", "--views"], ["check", "pad-deck"]]


@pytest.mark.parametrize("command", BUILD_COMMANDS)
def test_missing_pdk_root_refused(command):
    result = samplecap(*command, "--corner", CORNER, pdk_root=MISSING_ROOT)
    refused(result, MISSING_ROOT, "sky130A")


@pytest.mark.parametrize("command", BUILD_COMMANDS)
def test_missing_pdk_root_starts_no_simulation(command, monkeypatch, capsys):
    def refuse(*arguments, **options):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(ngspice.Ngspice, "__init__", refuse)
    monkeypatch.setattr(runner.Worker, "__init__", refuse)
    monkeypatch.setattr(runner, "run_points", refuse)
    monkeypatch.setenv("PDK_ROOT", MISSING_ROOT)

    assert cli.main(command + ["--corner", CORNER, "--jobs", "1"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("samplecap: ") and MISSING_ROOT in error and "sky130A" in error


# TRUNCATED KIT LIBERTY

def fake_pdk(root, liberty_text):
    """A PDK root whose sky130A links to the installed kit, except for a Liberty folder of its own
    holding the kit's pad Liberty as given."""
    installed = os.path.join(kit.pdk_root(), kit.KIT)
    ours = root / kit.KIT
    (ours / "libs.ref" / "sky130_fd_io" / "lib").mkdir(parents=True)
    os.symlink(os.path.join(installed, "libs.tech"), ours / "libs.tech")

    # the model library includes files of libs.ref/sky130_fd_pr through libs.tech/..
    for library in os.listdir(os.path.join(installed, "libs.ref")):
        if library != "sky130_fd_io":
            os.symlink(os.path.join(installed, "libs.ref", library), ours / "libs.ref" / library)
    for folder in ("spice", "lef", "gds"):
        os.symlink(os.path.join(installed, "libs.ref", "sky130_fd_io", folder),
                   ours / "libs.ref" / "sky130_fd_io" / folder)

    path = ours / "libs.ref" / "sky130_fd_io" / "lib" / os.path.basename(kit.kit_liberty_path(CORNER))
    path.write_bytes(liberty_text)
    return path


def kit_liberty(kept):
    """The kit's pad Liberty whole, cut after the first half of its lines, or with two bytes that
    are not UTF-8 after the first kilobyte."""
    with open(kit.kit_liberty_path(CORNER), "rb") as handle:
        data = handle.read()
    if kept == "first half":
        lines = data.splitlines(keepends=True)
        return b"".join(lines[:len(lines) // 2])
    if kept == "not text":
        return data[:1024] + b"\xff\xfe" + data[1024:]
    return data


FAULTS = {"first half": "ends inside a group", "not text": "byte 1024 is not UTF-8 text"}


@pytest.mark.parametrize("kept", sorted(FAULTS))
def test_kit_liberty_fault(tmp_path, kept):
    path = tmp_path / "kit.lib"
    path.write_bytes(kit_liberty(kept))
    with pytest.raises(ProjectError, match=re.escape(str(path)) + ".*" + FAULTS[kept]):
        kit.kit_pin_capacitances(str(path))


@pytest.mark.parametrize("kept", ["whole", "first half", "not text"])
def test_check_kit_with_kit_liberty(fitted_project, tmp_path, kept):
    """The kit's own Liberty passes through check kit; a cut or garbled copy fails with a message
    and leaves the finding page as it was."""
    project = fitted_project
    path = fake_pdk(tmp_path / "pdk", kit_liberty(kept))
    finding = project / "doc" / "kit_finding_tt_025C_1v80.rst"
    before = finding.read_bytes() if finding.exists() else None

    result = samplecap("check", "kit", "--corner", CORNER, cwd=project, pdk_root=tmp_path / "pdk")
    if kept == "whole":
        assert "Median absolute error" in passed(result)
        page = " ".join(finding.read_text().split())
        assert f"the Liberty of {CORNER}, written from the surrogates fitted to the runs of the " \
               f"{netlist.LIBERTY_VIEW} view of the pad recorded in ``{SWEEP_TABLE}``" in page
    else:
        refused(result, "kit Liberty", str(path), FAULTS[kept])
        assert (finding.read_bytes() if finding.exists() else None) == before


# CORNER AND TABLE

def test_unknown_corner_context(tmp_path):
    """An unknown corner is refused before the netlist is prepared."""
    with pytest.raises(ProjectError, match="unknown corner nokit"):
        build.Context("nokit", build_dir=str(tmp_path / "build"))
    assert not (tmp_path / "build").exists()


def test_unknown_corner_option(capsys):
    with pytest.raises(SystemExit) as exit_status:
        cli.main(["report", "--corner", "nokit"])
    assert exit_status.value.code == 2
    assert "nokit" in capsys.readouterr().err


# the report reads the views table of the corner, the checks the sweep table of its process
TABLE_OF_COMMAND = [(["report"], TABLE), (["check", "order"], SWEEP_TABLE)]


@pytest.mark.parametrize("command, read", TABLE_OF_COMMAND)
def test_missing_table(project, command, read):
    (project / read).unlink(missing_ok=True)
    result = samplecap(*command, "--corner", CORNER, cwd=project)
    refused(result, str(project / read), "missing")


def short_views_table(project):
    header = "".join(f"# {name} = {value}\n" for name, value in
                     table.read_header(project / TABLE).items())
    row = ["extracted", "OUT", "operating", "index", "0.1", "1.8", "3.3", "25.0", "ok", "10.4"]
    return header + ",".join(table.COLUMNS) + "\n" + ",".join(row) + "\n"


def short_sweep_table():
    header = f"# process = {PROCESS}\n# index = 0.01 0.1 1.5\n"
    row = ["OUT", "operating", "start", "0.1", "1.8", "3.3", "25.0", "ok", "10.4"]
    return header + ",".join(table.SWEEP_COLUMNS) + "\n" + ",".join(row) + "\n"


@pytest.mark.parametrize("command, read", TABLE_OF_COMMAND)
def test_short_table_row(project, command, read):
    """A table whose last row lost its end (an interrupted write) is refused."""
    text = short_views_table(project) if read == TABLE else short_sweep_table()
    (project / read).write_text(text)

    result = samplecap(*command, "--corner", CORNER, cwd=project)
    refused(result, str(project / read), "row 2 is short or long")


# PENDING LIST

PENDING = """# Open items: one row each, key then reason.

samplecap:surrogate   not built yet: surrogates and their unseen-point check
samplecap:replay      not built yet: the timed-path check
gpiov2:logic:sky130_fd_io__top_gpiov2/tt_025C_1v80/liberty/PAD  tool: the float test of PAD
"""


def check_pending(folder, text=None):
    if text is not None:
        (folder / "signoff").mkdir()
        (folder / "signoff" / "pending").write_text(text)
    return subprocess.run([CHECK_PENDING], cwd=folder, capture_output=True, text=True, timeout=60)


def test_pending_list_passes(tmp_path):
    """Gate names in the reason only pass; the rows are printed, the comments are not."""
    result = check_pending(tmp_path, PENDING)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == PENDING.splitlines()[2:]


def test_pending_list_of_comments_passes(tmp_path):
    result = check_pending(tmp_path, "# Open items: one row each, key then reason.\n\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_pending_list_missing(tmp_path):
    result = check_pending(tmp_path)
    assert result.returncode != 0
    assert "pending list signoff/pending is missing" in result.stderr


def test_pending_list_unreadable(tmp_path):
    (tmp_path / "signoff" / "pending").mkdir(parents=True)
    result = check_pending(tmp_path)
    assert result.returncode != 0
    assert "pending list signoff/pending cannot be read" in result.stderr


@pytest.mark.parametrize("key", ["gpiov2:unseen", "gpiov2:timed_path", "samplecap:Kit-Median",
                                 "gpiov2:reference:OUT"])
def test_pending_gate_key_fails(tmp_path, key):
    result = check_pending(tmp_path, PENDING + f"{key}  misses its limit\n")
    assert result.returncode != 0
    assert f"an accuracy gate stands on the pending list: {key}" in result.stderr
