"""Tests for the reductions inside the convert and noise command benches."""

import importlib.util
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from pulmira import MeasureError, model
from pulmira.spice import SimulationError
from pulmira.measure import ideal_modulator

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.2
PERIOD = 390.625e-9


def _load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


convert = _load("convert")
noise = _load("noise")


def _record(bits, cm1=0.6, cm2=0.6, supply_current=-25e-6):
    """A 1 ns record: strobe k at (k + 0.5) T, bit k on d from 10 ns after it."""
    count = len(bits)
    time = np.arange(0, (count + 2) * PERIOD, 1e-9)
    phase = (time / PERIOD) % 1
    p1 = np.where((phase > 0.5) & (phase < 0.98), VDD, 0.0)
    p2 = np.where((phase > 0.01) & (phase < 0.48) & (time > PERIOD), VDD, 0.0)
    decided = np.clip(np.floor(time / PERIOD - 0.53).astype(int), -1, count - 1)
    d = np.where((decided >= 0) & (np.asarray(bits)[np.maximum(decided, 0)] > 0), VDD, 0.0)
    flat = np.ones_like(time)

    # v2 through clock k has the sign of bit k, so every strobe agrees with it
    v2 = 0.1 * np.sign(np.asarray(bits, float))[np.clip(np.floor(time / PERIOD).astype(int), 0, count - 1)]
    return {"time": time, "v(d)": d, "v(db)": VDD - d, "v(xdut.p1)": p1, "v(xdut.p2)": p2,
            "v(xdut.o1p)": cm1 * flat + 0.1, "v(xdut.o1n)": cm1 * flat - 0.1,
            "v(xdut.o2p)": cm2 * flat + v2 / 2, "v(xdut.o2n)": cm2 * flat - v2 / 2,
            "v(vdd)": VDD * flat, "i(vdd)": supply_current * flat,
            "v(vrps)": 0.9 * flat, "i(vrp)": -1e-6 * flat, "v(vrns)": 0.3 * flat, "i(vrn)": 1e-6 * flat,
            "v(vcms)": 0.6 * flat, "i(vcm)": 0 * flat}


# convert

@pytest.mark.parametrize("din", [0.3, -0.3])
def test_convert_decodes_both_signs(din):
    bits = ideal_modulator(np.full(192, din))
    figures = convert.reduce(_record(bits), din, VDD)
    assert figures["decoded_fs"] == pytest.approx(din, abs=0.005)
    assert figures["err_fs"] < 0.005


def test_convert_error_and_power_known_answers():
    bits = ideal_modulator(np.full(192, 0.3))
    figures = convert.reduce(_record(bits, supply_current=-25e-6), 0.15, VDD)
    assert figures["err_fs"] == pytest.approx(0.15, abs=0.005)
    # 1.2 V x 25 uA from vdd, 0.9 V x 1 uA delivered by vrefp and 0.3 V x 1 uA taken by vrefn
    assert figures["power_uw"] == pytest.approx(31.2, rel=1e-3)


@pytest.mark.parametrize("levels", [(0.64, 0.6), (0.6, 0.64), (0.56, 0.6), (0.6, 0.56)])
def test_convert_common_mode_finds_the_worst_integrator(levels):
    bits = ideal_modulator(np.full(192, 0.3))
    figures = convert.reduce(_record(bits, *levels), 0.3, VDD)
    assert figures["cm_mv"] == pytest.approx(40, abs=1e-6)


def test_convert_fails_on_a_truncated_record():
    bits = ideal_modulator(np.full(150, 0.3))
    with pytest.raises(MeasureError, match="strobes"):
        convert.reduce(_record(bits), 0.3, VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_convert_fails_on_a_decision_against_v2(sign):
    bits = ideal_modulator(np.full(192, 0.3))
    record = _record(bits)
    wrong = int(np.nonzero(bits == sign)[0][40])
    clock = np.floor(record["time"] / PERIOD).astype(int) == wrong
    record["v(xdut.o2p)"][clock] -= sign * 0.1
    record["v(xdut.o2n)"][clock] += sign * 0.1
    with pytest.raises(MeasureError, match=r"1 of 192 strobes decide against v2"):
        convert.reduce(record, 0.3, VDD)


def test_convert_fails_on_an_undecided_bit():
    bits = ideal_modulator(np.full(192, 0.3))
    record = _record(bits)
    record["v(db)"] = record["v(d)"].copy()
    with pytest.raises(MeasureError):
        convert.reduce(record, 0.3, VDD)


# noise

def test_ktc_known_answer():
    frequency = np.logspace(1, 9, 801)
    quiet = np.full_like(frequency, 1e-12)
    total, ktc, inband, folded = noise.estimate(2e-12, 85, frequency, quiet)
    # 4 k T / (Cs1 OSR) at 358.15 K and 2 pF is 8.78 uV
    assert ktc == pytest.approx(8.78e-6, rel=2e-3)
    assert total == pytest.approx(ktc, rel=1e-3)


def test_ktc_raised_by_the_summing_node_path():
    frequency = np.logspace(1, 9, 801)
    quiet = np.full_like(frequency, 1e-12)
    # 0.8 pF on a summing node beside 2 pF of Cs1 adds 40 % of the kT/C power
    _, ktc, _, _ = noise.estimate(2e-12, 85, frequency, quiet, cx=0.8e-12)
    assert ktc == pytest.approx(8.78e-6 * np.sqrt(1.4), rel=2e-3)
    with pytest.raises(MeasureError, match="Cx"):
        noise.estimate(2e-12, 85, frequency, quiet, cx=-1e-13)


def test_summing_node_caps_read_from_the_first_integrator():
    caps = noise.sampling_caps(top=r"cxp\w", bottom="vcm", what="Cx")
    assert len(caps) == 2 and all("14.1e-6" in cap for cap in caps)


def test_inband_and_folded_known_answers():
    frequency = np.logspace(1, 9, 8001)
    white = np.full_like(frequency, 100e-9)
    total, ktc, inband, folded = noise.estimate(2e-12, 85, frequency, white)
    assert inband == pytest.approx(100e-9 * np.sqrt(10e3 - 10), rel=1e-3)
    assert folded == pytest.approx(100e-9 * np.sqrt((1e9 - 10e3) / 128), rel=1e-3)
    assert total == pytest.approx(np.sqrt(ktc**2 + inband**2 + folded**2), rel=1e-9)


def test_noise_fails_on_a_short_spectrum_or_no_capacitor():
    frequency = np.array([10.0, 100.0, 1e3])
    with pytest.raises(MeasureError, match="fewer than 4 points"):
        noise.estimate(2e-12, 85, frequency, np.ones(3) * 1e-8)
    with pytest.raises(MeasureError, match="Cs1"):
        noise.estimate(0.0, 85, np.logspace(1, 9, 81), np.ones(81) * 1e-8)


def test_sampling_caps_read_from_the_first_integrator():
    caps = noise.sampling_caps()
    assert len(caps) == 2
    assert all("w=25.8e-6" in line for line in caps)


def test_sampling_caps_missing_fails(tmp_path):
    path = tmp_path / "integ1.spice"
    path.write_text(".subckt integ1_core a b\nxc a b cap_cmim w=1e-6 l=1e-6\n.ends\n")
    with pytest.raises(MeasureError, match="no Cs1"):
        noise.sampling_caps(path)


# runs by hand

def _fake_ngspice(folder, body):
    """An ngspice stand-in on PATH that runs the given shell lines."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return str(folder)


DECK = "* fake\n.control\ntran 5n 1e-05 uic\n.endc\n.end\n"


def test_watch_reports_progress_and_cpu(tmp_path, monkeypatch):
    tools = _fake_ngspice(tmp_path / "bin", "for t in 1e-06 2e-06 5e-06 5.5e-06 9e-06; do printf ' Reference value : %s\\r' $t >&2; done\n"
                                             "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done\necho done\n")
    monkeypatch.setenv("PATH", tools + ":" + os.environ["PATH"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines = []
    cpu = convert.watch(DECK, tmp_path / "run", lines.append, every=0.25)

    # progress at each further quarter of the 10 us run, not at every line
    assert lines[0].startswith("started in")
    assert lines[1:] == ["5.0 of 10.0 us", "9.0 of 10.0 us"]
    assert 0 < cpu < 60
    assert "done" in (tmp_path / "run/convert.log").read_text()


@pytest.mark.parametrize("body", ["echo 'Error: timestep too small'\n", "exit 3\n"])
def test_watch_fails_on_a_failed_run(tmp_path, monkeypatch, body):
    tools = _fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", tools + ":" + os.environ["PATH"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="ngspice failed"):
        convert.watch(DECK, tmp_path / "run", lambda text: None)


def test_watch_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not installed"):
        convert.watch(DECK, tmp_path / "run", lambda text: None)


def test_by_hand_runs_both_inputs_side_by_side(tmp_path, monkeypatch):
    # each run sleeps a second, so two in sequence would take two
    tools = _fake_ngspice(tmp_path / "bin", "sleep 1; exit 3\n")
    monkeypatch.setenv("PATH", tools + ":" + os.environ["PATH"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines = []
    start = time.monotonic()
    results = convert.by_hand([0.3, -0.3], tmp_path, say=lambda text, flush: lines.append(text))
    assert time.monotonic() - start < 1.8
    assert all(isinstance(results[din], MeasureError) for din in (0.3, -0.3))
    assert sorted(line.split(":")[0] for line in lines if "started" in line) == ["din = +0.3", "din = -0.3"]
    assert (tmp_path / "plus/convert.sp").exists() and (tmp_path / "minus/convert.sp").exists()


def test_by_hand_moves_the_input_common_mode(tmp_path, monkeypatch):
    tools = _fake_ngspice(tmp_path / "bin", "exit 3\n")
    monkeypatch.setenv("PATH", tools + ":" + os.environ["PATH"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    convert.by_hand([0.3], tmp_path / "moved", say=lambda text, flush: None, input_cm=0.55)
    convert.by_hand([0.3], tmp_path / "plain", say=lambda text, flush: None)
    moved, plain = ((tmp_path / name / "plus/convert.sp").read_text() for name in ("moved", "plain"))
    assert "vip ips 0 {0.55 + 0.3*din}\nvin ins 0 {0.55 - 0.3*din}" in moved
    assert "{vcm + 0.3*din}" not in moved
    assert "vip ips 0 {vcm + 0.3*din}\nvin ins 0 {vcm - 0.3*din}" in plain


# convert's rerun with the full guard

def test_retried_reruns_once_with_the_full_guard(tmp_path):
    (tmp_path / "convert.log").write_text("first")
    calls, notes = [], []

    def run(full):
        calls.append(full)
        if not full:
            raise MeasureError("ngspice failed on convert.sp: Timestep too small; see convert.log")
        return 42.0

    assert convert.retried(run, tmp_path, notes.append) == 42.0
    assert calls == [False, True]
    assert (tmp_path / "convert_first.log").read_text() == "first"
    assert "again" in notes[0]


@pytest.mark.parametrize("message", ["ngspice failed on convert.sp: exit code 1", "only 3 strobes in the record"])
def test_retried_raises_other_failures_at_once(tmp_path, message):
    calls = []

    def run(full):
        calls.append(full)
        raise MeasureError(message)

    with pytest.raises(MeasureError, match=message):
        convert.retried(run, tmp_path, print)
    assert calls == [False]


def test_retried_fails_when_every_guard_fails(tmp_path):
    calls = []

    def run(full):
        calls.append(full)
        raise MeasureError(f"ngspice failed: Timestep too small (full={full})")

    with pytest.raises(MeasureError, match="full=fine"):
        convert.retried(run, tmp_path, print)
    assert calls == [False, True, "fine"]
    with pytest.raises(MeasureError, match="full=True"):
        convert.retried(run, tmp_path, print, steps=(False, True))


def test_retried_takes_the_fine_guard_third(tmp_path):
    (tmp_path / "convert.log").write_text("first")
    calls = []

    def run(full):
        calls.append(full)
        if full != "fine":
            (tmp_path / "convert.log").write_text(f"stopped {full}")
            raise MeasureError("ngspice failed on convert.sp: Timestep too small; see convert.log")
        return 7.0

    assert convert.retried(run, tmp_path, print) == 7.0
    assert calls == [False, True, "fine"]
    assert (tmp_path / "convert_second.log").read_text() == "stopped True"


def test_fine_guard_every_quarter_nanosecond():
    fine = convert.deck(0.3, 192, full="fine")
    assert "vguard_full" in fine and "vguard_fine" not in convert.deck(0.3, 192, full=True)
    line = fine.split("vguard_fine")[1].split("\n")[0]
    rising = [float(value) for value in re.findall(r"\{tper/2\+([\d.]+)n\}", line)]
    assert rising == [2 + index / 4 for index in range(57)]


def test_full_guard_covers_both_edges():
    plain, full = convert.deck(0.3, 192), convert.deck(0.3, 192, full=True)
    assert "vguard_full" not in plain
    line = full.split("vguard_full")[1].split("\n")[0]
    falling = [float(value) for value in re.findall(r"\{(\d+)n\}", line)]
    rising = [float(value) for value in re.findall(r"\{tper/2\+(\d+)n\}", line)]
    assert falling == rising == [float(index) for index in range(1, 22)]


def test_signoff_run_prints_only_figures_after_a_rerun(tmp_path, monkeypatch, capsys):
    calls = []

    def run(text, folder, name):
        calls.append("vguard_full" in text)
        if len(calls) == 1:
            raise MeasureError("ngspice failed on convert.sp: Timestep too small; see convert.log")
        return ""

    monkeypatch.setattr(convert.spice, "run", run)
    monkeypatch.setattr(convert.measure, "read_wrdata", lambda path, names: _record(ideal_modulator(np.full(192, 0.3))))
    monkeypatch.setattr(convert, "against_model", lambda din, decoded, folder: {"model_fs": 0.29, "diff_fs": 0.01})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIN", "0.3")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    convert.main()
    out, err = capsys.readouterr()
    assert calls == [False, True]
    assert err == ""
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["decoded_fs", "err_fs", "cm_mv", "power_uw",
                                                                   "model_fs", "diff_fs"]
    assert "finer guard" in (tmp_path / "convert_rerun.txt").read_text()


def test_convert_prints_a_failing_agreement_when_the_model_cannot_be_fitted(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(convert.spice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(convert.measure, "read_wrdata", lambda path, names: _record(ideal_modulator(np.full(192, 0.3))))
    monkeypatch.setattr(convert.model, "capacitors", lambda folder: {"cs1": 2e-12, "ci1": 1e-11, "cs2": 1e-12, "ci2": 2.5e-12})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIN", "0.3")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    # the parameter run's record has no summing nodes, so the fit cannot be made
    convert.main()
    out, _ = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["diff_fs"]) == 1.0 and float(figures["err_fs"]) < 0.02
    assert (tmp_path / "model_failed.txt").read_text().strip()


def test_convert_fails_when_the_capacitor_run_fails(tmp_path, monkeypatch):
    def broken(folder):
        raise SimulationError("ngspice failed on capacitors.sp: Error")

    monkeypatch.setattr(convert.spice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(convert.measure, "read_wrdata", lambda path, names: _record(ideal_modulator(np.full(192, 0.3))))
    monkeypatch.setattr(convert.model, "capacitors", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIN", "0.3")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="ngspice failed"):
        convert.main()


def _figures_against(params, din, tmp_path, monkeypatch, capsys):
    """convert's figures at din when the model's parameter runs give `params`, against a
    transistor record that holds the ideal loop's bits."""
    parameters = _load("parameters")

    def run(folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        model.write_params(params, Path(folder) / "params.txt")
        return params

    monkeypatch.setattr(parameters, "run", run)
    monkeypatch.setitem(sys.modules, "parameters", parameters)
    monkeypatch.setattr(convert.spice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(convert.measure, "read_wrdata", lambda path, names: _record(ideal_modulator(np.full(192, din))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIN", str(din))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    convert.main()
    out, _ = capsys.readouterr()
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


@pytest.mark.parametrize("din", [0.3, -0.3])
def test_a_perturbed_parameter_file_moves_diff_fs(din, tmp_path, monkeypatch, capsys):
    def figures(params):
        return _figures_against(params, din, tmp_path, monkeypatch, capsys)

    # the ideal model decodes the ideal loop's own bits
    assert figures(model.ideal())["diff_fs"] == 0

    # a first amplifier of 31.6 or 63.2 takes din/A off the decoded value, 0.0095 or 0.0047 FS
    for gain in (31.6, 63.2):
        found = figures(dict(model.ideal(), inv_gain1=1 / gain))
        assert found["diff_fs"] == pytest.approx(abs(din) / gain, abs=0.0015)
        assert abs(found["model_fs"]) < abs(found["decoded_fs"])

    # a summing-node path of c1 CI1 in either phase doubles it, 0.019 FS
    for phase in ("p1", "p2"):
        found = figures(dict(model.ideal(), inv_gain1=1 / 31.6, **{f"switched1_{phase}": 2e-12}))
        assert found["diff_fs"] == pytest.approx(2 * abs(din) / 31.6, abs=0.0015)


def test_a_mismatch_sample_leaves_out_the_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(convert.spice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(convert.measure, "read_wrdata", lambda path, names: _record(ideal_modulator(np.full(192, 0.3))))
    monkeypatch.setattr(convert, "against_model", lambda din, decoded, folder: pytest.fail("the model ran"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIN", "0.3")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    convert.main()
    out, _ = capsys.readouterr()
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["decoded_fs", "err_fs", "cm_mv", "power_uw"]


# amp

def test_amp_figures_stand_alone():
    amp = _load("amp")
    vx = np.arange(-12e-3, 12.001e-3, 0.25e-3)
    figures = amp.figures({1: (vx, -0.55 * np.tanh(100 * vx / 0.55)), 2: (vx, -0.4 * np.tanh(80 * vx / 0.4))})
    assert figures["gain1_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain1_swing_db"] == pytest.approx(20 * np.log10(36), abs=0.05)
    assert figures["gain2_db"] == pytest.approx(20 * np.log10(80), abs=0.01)
    # 80 (1 - (0.35/0.4)^2) = 18.75 at the second stage's 0.35 V
    assert figures["gain2_swing_db"] == pytest.approx(20 * np.log10(18.75), abs=0.1)

    short = amp.figures({1: (vx, -0.43 * np.tanh(100 * vx / 0.43)), 2: (vx, -0.4 * np.tanh(80 * vx / 0.4))})
    assert isinstance(short["gain1_swing_db"], MeasureError)
    assert short["gain1_db"] == pytest.approx(40.0, abs=0.01)
    assert short["gain2_swing_db"] == pytest.approx(figures["gain2_swing_db"])
