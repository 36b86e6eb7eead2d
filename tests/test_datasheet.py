"""Tests for the datasheet generator and the long records' arithmetic."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import datasheet  # noqa: E402
import dcsweep  # noqa: E402
import tone  # noqa: E402
from pulmira import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROWS = [
    {"name": "gain2", "figure": "amp.gain2_db", "min": 30, "unit": "dB", "about": "Gain of amplifier 2",
     "corners": ["tt", "slow"]},
    {"name": "gap", "figure": "clkgen.gap_ns", "min": 2, "max": 10, "unit": "ns", "about": "Gap | both edges",
     "corners": ["tt"]},
    {"name": "sndr", "figure": "model.sndr_db", "min": 70, "unit": "dB", "about": "SNDR on the model"},
]


# figures of merit

def test_reference_design_figures_of_merit():
    # the reference design's own Section 5 gives ENOB 10.3395 and 0.197 pJ/step
    power, sndr, band = 5.1091e-6, 64.004, 10e3
    assert datasheet.enob(sndr) == pytest.approx(10.3395, abs=1e-4)
    assert datasheet.walden_j(power, sndr, band) == pytest.approx(0.197e-12, rel=0.005)
    assert datasheet.schreier_db(power, sndr, band) == pytest.approx(156.92, abs=0.01)


def test_figures_of_merit_follow_power():
    assert datasheet.walden_j(2e-6, 70, 10e3) == pytest.approx(2 * datasheet.walden_j(1e-6, 70, 10e3))
    assert datasheet.schreier_db(2e-6, 70, 10e3) == pytest.approx(datasheet.schreier_db(1e-6, 70, 10e3) - 3.0103,
                                                                  abs=1e-3)


# sign-off run

def test_results_of_a_run():
    entries = {entry["row"]["name"]: entry for entry in datasheet.results(CASES / "datasheet_run", ROWS)}

    assert entries["gain2"]["corners"] == {"tt": 38.8, "slow": 29.5}
    assert entries["gain2"]["status"] == "unmet"
    assert entries["gain2"]["tag"] == "extracted"
    assert entries["gap"]["corners"] == {"tt": 11.5}
    assert entries["gap"]["tag"] == "schematic"
    assert entries["sndr"]["status"] == "not measured"
    assert entries["sndr"]["tag"] == "model"


@pytest.mark.parametrize("case, reason", [
    ("datasheet_values_garbled.csv", "not a number"),
    ("datasheet_values_header.csv", "first line"),
    ("datasheet_values_short.csv", "fields"),
    ("datasheet_values_corner.csv", "no corner"),
    ("datasheet_values_missing.csv", "missing"),
])
def test_bad_values_fail(case, reason):
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.read_values(CASES / case)


def test_missing_corner_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    values = run / "spec/values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("gain2,slow")))
    with pytest.raises(datasheet.DatasheetError, match="no value at slow"):
        datasheet.results(run, ROWS)


def test_status_that_disagrees_with_the_values_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", run)
    table = run / "spec/table.md"
    table.write_text(table.read_text().replace("| 29.5 | 38.8 | missed", "| 29.5 | 38.8 | met"))
    with pytest.raises(datasheet.DatasheetError, match="outside the limit"):
        datasheet.results(run, ROWS)


def test_missing_figure_fails():
    with pytest.raises(datasheet.DatasheetError, match="no figure at tt"):
        datasheet.figure_at(datasheet.results(CASES / "datasheet_run", ROWS), "sndr", "tt")


# records

def test_gain_curve_known_answer():
    generator = np.random.default_rng(1)
    vo = generator.uniform(-0.4, 0.4, 2000)
    step = generator.uniform(-0.1, 0.1, 2000)
    curve = datasheet.gain_curve({"vo": vo, "vx": -vo / 100 + 1e-3 * step, "step": step})
    assert len(curve) > 5
    assert all(gain == pytest.approx(40, abs=0.05) for _, gain in curve)


def test_garbled_fit_fails(tmp_path):
    path = tmp_path / "fit.csv"
    path.write_text("stage,vo,vx\n1,0.1,-0.001\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_fit(path)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_fit(tmp_path / "none.csv")


def test_missing_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_tone(tmp_path / "tone.csv")
    path = tmp_path / "sndr_amplitude.csv"
    path.write_text("corner,amplitude_dbfs,sndr_db\ntt,-6,72\n")
    with pytest.raises(datasheet.DatasheetError, match="slow, fast"):
        datasheet.read_amplitude(path)


# transistor tones beside the model's SNDR row

def _entries():
    stretch = {"name": "sndr_stretch", "figure": "model.sndr_db", "min": 76, "unit": "dB", "stretch": True,
               "about": "Stretch: SNDR on the model"}
    return [{"row": ROWS[0], "corners": {"tt": 38.8, "slow": 29.5}, "tag": "extracted", "status": "unmet"},
            {"row": ROWS[2], "corners": {"tt": 78.1, "slow": 73.3, "fast": 71.5}, "tag": "model", "status": "met"},
            {"row": stretch, "corners": {"tt": 78.1, "slow": 73.3, "fast": 71.5}, "tag": "model",
             "status": "unmet, stretch"}]


def _tone_record(path, sndr, clocks=None):
    lines = ["source,netlist,corner,clocks,settle,amplitude_dbfs,frequency_hz,sndr_db,status,run"]
    for corner, value in sndr.items():
        length = (clocks or {}).get(corner, 8192)
        lines.append(f"transistors,extracted,{corner},{length},64,-6.02,2187.5,{value},done,build/records/tone_{corner}")
        lines.append(f"model,model,{corner},{length},64,-6.02,2187.5,75.00,done,build/records/model_{corner}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_transistor_tones_known_answer():
    tones = datasheet.read_tones(CASES / "tone_record_corners.csv")
    assert {corner: tone["sndr_db"] for corner, tone in tones.items()} == {"tt": 71.34, "slow": 66.41, "fast": 72.86}
    entries = _entries()
    sentence = datasheet.transistor_tones(entries, tones, ["step_residual", "tones"])
    assert sentence == ("On transistors the -6 dBFS tone reads 71.3, 66.4 and 72.9 dB at tt, slow and fast over "
                        "8192 clocks (make tone, extracted), under 70 dB at slow, so the SNDR row holds on the "
                        "model alone.\n")
    assert [entry["status"] for entry in entries] == [
        "unmet", "met on the model; transistors unmet (pending: tones)", "unmet, stretch"]


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_transistor_tone_missed_at_one_corner(tmp_path, corner):
    sndr = {name: (69.99 if name == corner else 70.0) for name in ("tt", "slow", "fast")}
    tones = datasheet.read_tones(_tone_record(tmp_path / "tone.csv", sndr))
    sentence = datasheet.transistor_tones(_entries(), tones, ["tones"])
    assert sentence.endswith(f"under 70 dB at {corner}, so the SNDR row holds on the model alone.\n")


def test_transistor_tones_missed_at_every_corner(tmp_path):
    tones = datasheet.read_tones(_tone_record(tmp_path / "tone.csv", {"tt": 64.21, "slow": 62.52, "fast": 68.18}))
    sentence = datasheet.transistor_tones(_entries(), tones, ["tones"])
    assert "reads 64.2, 62.5 and 68.2 dB at tt, slow and fast" in sentence
    assert sentence.endswith("under 70 dB at every corner, so the SNDR row holds on the model alone.\n")


def test_transistor_tones_met_leave_the_row_met(tmp_path):
    tones = datasheet.read_tones(_tone_record(tmp_path / "tone.csv", {"tt": 70.0, "slow": 74.2, "fast": 71.9}))
    entries = _entries()
    sentence = datasheet.transistor_tones(entries, tones, [])
    assert sentence.endswith("(make tone, extracted), at or above 70 dB at every corner.\n")
    assert [entry["status"] for entry in entries] == ["unmet", "met", "unmet, stretch"]


def test_transistor_tones_under_a_met_stretch_row(tmp_path):
    tones = datasheet.read_tones(_tone_record(tmp_path / "tone.csv", {"tt": 77.0, "slow": 75.9, "fast": 76.4}))
    entries = _entries()
    entries[2]["status"] = "met, stretch"
    sentence = datasheet.transistor_tones(entries, tones, ["tones"])
    assert sentence.endswith("at or above 70 dB at every corner.\n")
    assert [entry["status"] for entry in entries] == [
        "unmet", "met", "met on the model; transistors unmet (pending: tones), stretch"]


def test_transistor_tones_missed_but_not_pending_fail(tmp_path):
    tones = datasheet.read_tones(CASES / "tone_record_corners.csv")
    with pytest.raises(datasheet.DatasheetError, match="no tones row"):
        datasheet.transistor_tones(_entries(), tones, ["step_residual"])
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_pending(tmp_path / "pending")


def test_transistor_tone_records_that_cannot_be_read_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no transistors row at slow"):
        datasheet.read_tones(CASES / "tone_record.csv")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_tones(CASES / "tone_record_garbled.csv")
    path = _tone_record(tmp_path / "tone.csv", {"tt": 64.2, "slow": 62.5, "fast": 68.2}, {"fast": 4096})
    with pytest.raises(datasheet.DatasheetError, match="differ in clocks"):
        datasheet.read_tones(path)
    path.write_text(path.read_text().replace("62.5,done", ",not run"))
    with pytest.raises(datasheet.DatasheetError, match="'not run', not done"):
        datasheet.read_tones(path)


# tone and sweep

def test_tone_deck_drives_sines_through_the_fixture():
    text = tone.deck(72)
    assert "vip ips 0 sin({vcm} 0.15 2187.5)" in text
    assert "vin ins 0 sin({vcm} -0.15 2187.5)" in text
    assert "{vcm + 0.3*din}" not in text
    assert "save " + " ".join(tone.VECTORS) in text


def test_tone_spectrum_reads_dbfs():
    count = 8192
    u = 0.5 * np.sin(2 * np.pi * 7 * np.arange(count) / count)
    frequency, level = tone.spectrum_dbfs(u)
    assert frequency[7] == pytest.approx(2187.5)
    assert level[7] == pytest.approx(-6.02, abs=0.01)


def test_garbled_bits_fail(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("# bits\n+1\n-1\n0\n")
    with pytest.raises(MeasureError, match="not 3 bits|bits of"):
        tone.read_bits(path, 3)
    with pytest.raises(MeasureError, match="missing"):
        tone.read_bits(tmp_path / "none.txt")


def test_sweep_runs_one_of_each_sign():
    assert dcsweep.pairs([-0.5, -0.15, 0.0, 0.15, 0.5]) == [[-0.15, 0.0], [-0.5, 0.15], [0.5]]


def test_tone_fine_guard_and_reltol():
    text = tone.deck(72, "fine", reltol=1e-4)
    guard = next(line for line in text.splitlines() if line.startswith("vguard_fine"))
    assert guard.count("{tper/2+") == 57
    assert text.index("cornerMOSlv.lib") < text.index(".option reltol=0.0001") < text.index(".control")
    with pytest.raises(MeasureError, match="not one of"):
        tone.deck(72, "none")


# input common mode

LIMITS = [{"name": "convert", "max": 0.02}, {"name": "cm", "max": 60}]


def test_inputcm_range_all_met():
    runs = datasheet.read_inputcm(CASES / "inputcm_met.csv", LIMITS)
    assert runs[("slow", 0.55)] and runs[("tt", 0.65)]
    assert datasheet.inputcm_range(runs) == (0.55, 0.65, ["tt", "slow"])


def test_inputcm_range_stops_at_an_unmet_or_failed_run():
    runs = datasheet.read_inputcm(CASES / "inputcm_slow_low_unmet.csv", LIMITS)
    assert not runs[("slow", 0.55)] and runs[("tt", 0.55)]
    assert not runs[("tt", 0.65)] and runs[("slow", 0.65)]
    assert datasheet.inputcm_range(runs) == (0.6, 0.6, ["tt", "slow"])


@pytest.mark.parametrize("failing", [("tt", 0.55), ("slow", 0.55), ("tt", 0.65), ("slow", 0.65)])
def test_inputcm_range_one_failure_either_side_either_corner(failing):
    runs = {(corner, level): (corner, level) != failing for corner in ("tt", "slow") for level in (0.55, 0.65)}
    low, high, _ = datasheet.inputcm_range(runs)
    assert (low, high) == ((0.6, 0.65) if failing[1] == 0.55 else (0.55, 0.6))


def test_inputcm_range_walks_out_from_vcm():
    runs = {(corner, level): level != 0.5 for corner in ("tt", "slow") for level in (0.5, 0.55, 0.65, 0.7)}
    assert datasheet.inputcm_range(runs)[:2] == (0.55, 0.7)


def test_inputcm_bad_records_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_inputcm(tmp_path / "inputcm.csv", LIMITS)
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_inputcm(CASES / "inputcm_garbled.csv", LIMITS)
    with pytest.raises(datasheet.DatasheetError, match="outside"):
        datasheet.read_inputcm(CASES / "inputcm_met_over_limit.csv", LIMITS)
    with pytest.raises(datasheet.DatasheetError, match="no slow run"):
        datasheet.inputcm_range({("tt", 0.55): True, ("tt", 0.65): True, ("slow", 0.55): True})
