import json

import pytest

from samplecap import build
from samplecap.pad import cost


def engine_times():
    # (wall, CPU, time points) by view and pin; every value differs
    return {("extracted", "OUT"): (120.0, 112.0, 2172), ("extracted", "PAD"): (101.0, 99.0, 2632),
            ("devices", "OUT"): (53.0, 52.0, 2172), ("devices", "PAD"): (49.0, 48.0, 2614),
            ("schematic", "OUT"): (66.0, 56.0, 2172), ("schematic", "PAD"): (58.0, 33.0, 2614)}


def signoff_times():
    return {"extracted": {"logic": ("open", 900.0), "arcs": ("pass", 400.0)},
            "devices": {"logic": ("open", 600.0), "arcs": ("pass", 300.0)},
            "schematic": {"logic": ("open", 450.0), "arcs": ("pass", 100.0)}}


def cells(text, view, table):
    """The cells of one view's row in the first (engine) or second (signoff) table."""
    rows = text.split(".. list-table::")[table].split("   * - ")
    row = next(row for row in rows if row.startswith(view + "\n"))
    return [line.strip()[2:] for line in row.splitlines()[1:] if line.strip().startswith("- ")]


def test_ratios_are_of_cpu_seconds_to_the_schematic():
    text = cost.render(engine_times(), signoff_times(), "samplecap cost", "2026-12-20")
    # OUT 112 / 56 and PAD 99 / 33, so a ratio of wall seconds or of OUT to PAD would show
    assert cells(text, "extracted", 1)[:6] == ["120", "112", "2.00", "101", "99", "3.00"]
    assert cells(text, "schematic", 1)[2] == "1.00"


def test_signoff_ratios_per_check():
    text = cost.render(engine_times(), signoff_times(), "samplecap cost", "2026-12-20")
    assert cells(text, "extracted", 2) == ["900", "2.00", "open", "400", "4.00", "pass"]
    assert cells(text, "devices", 2) == ["600", "1.33", "open", "300", "3.00", "pass"]


def test_ci_sample_at_the_mean_extracted_rate():
    text = cost.render(engine_times(), signoff_times(), "samplecap cost", "2026-12-20")
    # mean of 112 and 99 CPU seconds
    assert "(106 CPU seconds, each with its own load)" in text
    total = cells(text, "total", 3)
    assert total[0] == str(sum(count for _, count in [(0, 4), (0, 4), (0, 5), (0, 1), (0, 4)]))


@pytest.mark.parametrize("content", [None, "{", json.dumps({"checks": {"logic": {"status": "open"}}}),
                                     json.dumps({"checks": {"logic": {"status": "open", "seconds": 1}}})])
def test_missing_or_garbled_signoff_report_fails(tmp_path, monkeypatch, content):
    monkeypatch.setattr(build, "ROOT", str(tmp_path))
    folder = tmp_path / "build" / "signoff" / "gpiov2-extracted"
    folder.mkdir(parents=True)
    if content is not None:
        (folder / "report.json").write_text(content)
    with pytest.raises(build.BuildFailed, match="signoff report"):
        cost.signoff_report("extracted")


def test_signoff_report_read(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "ROOT", str(tmp_path))
    folder = tmp_path / "build" / "signoff" / "gpiov2-devices"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"checks": {
        "logic": {"status": "open", "seconds": 982.5}, "arcs": {"status": "pass", "seconds": 875},
        "lock": {"status": "pass", "seconds": 0}}}))
    assert cost.signoff_report("devices") == {"logic": ("open", 982.5), "arcs": ("pass", 875.0)}


@pytest.mark.parametrize("content", [None, "[", json.dumps({"extracted OUT": [1, 2, 3]})])
def test_page_without_engine_times_fails(tmp_path, monkeypatch, content):
    monkeypatch.setattr(build, "ROOT", str(tmp_path))
    (tmp_path / "build").mkdir()
    if content is not None:
        (tmp_path / "build" / "cost_engine.json").write_text(content)
    with pytest.raises(build.BuildFailed):
        cost.main("tt_025C_1v80", "page")
