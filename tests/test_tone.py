"""Tests for the tone record's driver, on a short synthetic record and the model itself."""

import shutil
import sys
from pathlib import Path

import pytest

from pulmira import MeasureError, model
from pulmira.measure import ideal_modulator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tone  # noqa: E402

CASES = Path(__file__).parent / "cases"
CLOCKS = 8192


def _project(tmp_path, monkeypatch, corner="slow", fail=None):
    """A project root in tmp_path with a model run at that corner, and convert's view, run and
    decisions replaced by the ideal loop's bits on the tone."""
    monkeypatch.setattr(tone, "ROOT", tmp_path)
    run = tmp_path / "build/records" / f"model_{corner}"
    (run / "spec/model" / corner).mkdir(parents=True)
    model.write_params(model.ideal(), run / "spec/model" / corner / "params.txt", comment="ideal loop")

    def view(name, folder, say):
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "view/cells.spice"))
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "view/header.spice"))
        monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def watch(text, folder, report, every, minutes):
        if fail:
            raise MeasureError(fail)
        return 1.0

    bits = ideal_modulator(model.tone(tone.SETTLE + CLOCKS))
    monkeypatch.setattr(tone.convert, "view", view)
    monkeypatch.setattr(tone.convert, "watch", watch)
    monkeypatch.setattr(tone.measure, "read_wrdata", lambda path, names: {})
    monkeypatch.setattr(tone, "decisions", lambda data, clocks, vdd: bits[:clocks])
    return run


def test_tone_at_a_corner_joins_the_record(tmp_path, monkeypatch):
    run = _project(tmp_path, monkeypatch)
    record = tmp_path / "doc/records/tone.csv"
    record.parent.mkdir(parents=True)
    shutil.copy(CASES / "tone_record.csv", record)
    folder = tone.run_folder(tmp_path / "build/records", "slow")

    tone.transistors(folder, CLOCKS, 0.5, 1, corner="slow")
    assert "transistors at slow" in (folder / "bits.txt").read_text().splitlines()[0]
    assert "corner = slow" in (folder / "spice.txt").read_text()
    tone.model_half(folder, run, record, tmp_path / "unused.png")

    rows = tone.read_record(record)
    assert rows[("transistors", "tt")]["sndr_db"] == "76.70" and rows[("model", "tt")]["sndr_db"] == "77.74"
    assert rows[("transistors", "slow")]["status"] == rows[("model", "slow")]["status"] == "done"
    assert rows[("transistors", "slow")]["run"] == "build/records/tone_slow"
    assert rows[("model", "slow")]["run"] == "build/records/model_slow"
    # the ideal loop on the same tone decides alike on both halves
    assert float(rows[("transistors", "slow")]["sndr_db"]) > 60
    assert [rows[("transistors", "fast")]["status"], rows[("model", "fast")]["status"]] == ["not run", "not run"]
    assert (folder / "spectrum.png").is_file() and not (tmp_path / "unused.png").exists()
    assert [line.split(",")[2] for line in record.read_text().splitlines()[2:]] == ["tt", "tt", "slow", "slow",
                                                                                   "fast", "fast"]


def test_tone_failure_is_recorded_and_fails(tmp_path, monkeypatch):
    run = _project(tmp_path, monkeypatch, fail=f"ngspice failed on {tmp_path}/build/records/tone_slow/convert.sp: "
                                               "timestep too small, see convert.log")
    record = tmp_path / "doc/records/tone.csv"
    folder = tone.run_folder(tmp_path / "build/records", "slow")
    with pytest.raises(MeasureError, match="timestep"):
        tone.transistors(folder, CLOCKS, 0.5, 1, corner="slow")
    with pytest.raises(MeasureError, match="transistor half at slow failed"):
        tone.model_half(folder, run, record, tmp_path / "unused.png")

    rows = tone.read_record(record)
    status = rows[("transistors", "slow")]["status"]
    assert status.startswith("failed: ngspice failed on build/records/tone_slow/convert.sp")
    assert str(tmp_path) not in record.read_text()
    assert rows[("transistors", "slow")]["sndr_db"] == ""
    assert rows[("model", "slow")]["status"] == "done"
    assert rows[("transistors", "tt")]["status"] == "not run"


def test_tone_model_run_at_another_corner_is_refused(tmp_path, monkeypatch):
    run = _project(tmp_path, monkeypatch, corner="tt")
    with pytest.raises(MeasureError, match="not from a model bench run at slow"):
        tone.model_file(run, "params.txt", "slow")
    assert tone.model_file(run, "params.txt", "tt").name == "params.txt"


def test_tone_record_outside_the_project_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(tone, "ROOT", tmp_path / "project")
    with pytest.raises(MeasureError, match="outside the project"):
        tone.transistors(tmp_path / "elsewhere", CLOCKS, 0.5, 1, corner="slow")


def test_tone_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="garbled"):
        tone.read_record(CASES / "tone_record_garbled.csv")
    path = tmp_path / "tone.csv"
    path.write_text("source,corner,sndr_db\ntransistors,tt,76.7\n")
    with pytest.raises(MeasureError, match="columns"):
        tone.read_record(path)
    assert tone.read_record(tmp_path / "none.csv") == {}


def test_tone_short_record_checks_decisions_only(tmp_path, monkeypatch):
    run = _project(tmp_path, monkeypatch)
    folder = tone.run_folder(tmp_path / "build/records", "slow")
    tone.transistors(folder, 72, 0.5, 1, corner="slow")
    assert len(tone.read_bits(folder / "bits.txt", 72)) == 72
    assert "sndr_db" not in (folder / "spice.txt").read_text()
    with pytest.raises(MeasureError, match="short one"):
        tone.model_half(folder, run, tmp_path / "tone.csv", tmp_path / "unused.png")


def test_datasheet_reads_the_typical_tone_rows():
    sys.path.insert(0, str(ROOT / "doc"))
    import datasheet
    record = ROOT / "tests/cases/tone_record.csv"
    found = datasheet.read_tone(record)
    assert found["transistors"]["sndr_db"] == pytest.approx(76.70) and found["model"]["sndr_db"] == pytest.approx(77.74)
    assert found["model"]["clocks"] == 8192
    with pytest.raises(datasheet.DatasheetError, match="no transistors row at slow"):
        datasheet.read_tone(record, "slow")
