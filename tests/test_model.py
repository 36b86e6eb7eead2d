"""Real-number model: known answers, its parameter file, and the fit from a transient."""

import subprocess

import numpy as np
import pytest

from pulmira import measure, model

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def dc_level(params, din, clocks=8192, settle=64):
    bits = model.simulate(params, np.full(clocks + settle, din))
    return float(np.mean(bits[settle:]))


@pytest.mark.parametrize("din", [0.3, -0.3, 0.5])
def test_finite_gain_leaves_din_over_a(din):
    params = model.ideal()
    params["inv_gain1"] = params["inv_gain2"] = 1 / 31.6
    error = din - dc_level(params, din)
    assert error == pytest.approx(din / 31.6, rel=0.1)


def test_ideal_loop_has_no_gain_error():
    assert dc_level(model.ideal(), 0.3) == pytest.approx(0.3, abs=0.001)


def test_ideal_loop_reaches_its_sqnr():
    bits = model.simulate(model.ideal(), model.tone(65536))
    assert measure.sndr(bits, tone=2187.5) == pytest.approx(77.3, abs=0.5)


@pytest.mark.parametrize("share, sndr_db", [(0.002, 74.7), (0.005, 70.6)])
def test_slewing_of_the_first_integrator_costs_sndr(share, sndr_db):
    # A summing-node error left at the end of p2 stays on Cs1 when it opens, so the first
    # integrator's step falls short by c1 times that error. Here the shortfall at the largest step
    # (0.2 (0.3 + 0.6) = 0.18 V) is the given share of it, and the error goes with step |step|.
    slew = -share / (0.2 * 0.18)
    params = dict(model.ideal(), slew_up1=slew, slew_down1=slew)
    bits = model.simulate(params, model.tone(65536))
    assert measure.sndr(bits, tone=2187.5) == pytest.approx(sndr_db, abs=0.7)


@pytest.mark.parametrize("phase", ["p1", "p2"])
@pytest.mark.parametrize("din", [0.3, -0.3])
def test_a_summing_node_path_adds_to_the_finite_gain_error(phase, din):
    # Capacitance k CI1 that one phase switches onto the summing nodes leaves with k vx each clock.
    # With vx = -vo/A that is a leak beside Cs1's own c1 vx, so the decoded error grows from
    # din/A to din (1 + k/c1)/A, twice as much at k = c1.
    params = dict(model.ideal(), inv_gain1=1 / 31.6, inv_gain2=1 / 31.6)
    params[f"switched1_{phase}"] = 0.2 * params["ci1"]
    error = din - dc_level(params, din)
    assert error == pytest.approx(2 * din / 31.6, rel=0.1)


def test_the_top_plate_path_leaks_in_proportion_to_its_charge():
    # kc vo1 taken off each p2 with an ideal amplifier: c1 (x - y) = kc x, so the loop decodes
    # din / (1 + kc/c1), 0.0273 short of 0.3 at kc = 0.02
    params = dict(model.ideal(), coupling1=0.02 * model.ideal()["ci1"])
    assert dc_level(params, 0.3) == pytest.approx(0.3 / 1.1, abs=0.001)


@pytest.mark.parametrize("phase", ["p1", "p2"])
def test_a_summing_node_path_scales_the_settling_loss(phase):
    # What the first summing node holds at the end of p2 (e) costs c1 e. A path of k CI1 on it in
    # p2 takes k e as well, and so does one in p1 when p1 carries all of e, so at k = 1.5 c1 a
    # shortfall of 0.2 % of the largest step costs what 0.5 % costs alone (70.6 dB).
    slew = -0.002 / (0.2 * 0.18)
    params = dict(model.ideal(), slew_up1=slew, slew_down1=slew, carry_p1_1=1.0)
    params[f"switched1_{phase}"] = 0.3 * params["ci1"]
    bits = model.simulate(params, model.tone(65536))
    assert measure.sndr(bits, tone=2187.5) == pytest.approx(70.6, abs=0.7)
    alone = model.simulate(dict(model.ideal(), slew_up1=slew, slew_down1=slew, carry_p1_1=1.0), model.tone(65536))
    assert measure.sndr(alone, tone=2187.5) == pytest.approx(74.7, abs=0.7)


def test_ideal_model_is_the_reference_loop():
    u = model.tone(4096)
    assert np.array_equal(model.simulate(model.ideal(), u), measure.ideal_modulator(u))


def test_ci2_at_a_tenth_breaks_the_loop_once_the_outputs_saturate():
    # A one-bit quantizer sees only the sign of v2, so c2 alone scales v2 and changes no bit
    # until the second amplifier runs out of swing. 16384 clocks hold 14 cycles of the tone.
    u = model.tone(16384)
    params = dict(model.ideal(), ci2=0.25e-12)
    assert np.array_equal(model.simulate(params, u), model.simulate(model.ideal(), u))
    limited = dict(params, swing1=0.7, swing2=0.7)
    assert measure.sndr(model.simulate(limited, u), tone=2187.5) < 50
    assert measure.sndr(model.simulate(dict(model.ideal(), swing1=0.7, swing2=0.7), u), tone=2187.5) > 74


def test_noise_is_seeded_and_lowers_the_sndr():
    params = model.ideal()
    params["vn_ktc"] = 100e-6
    short = model.tone(4096)
    assert np.array_equal(model.simulate(params, short, seed=3), model.simulate(params, short, seed=3))
    assert not np.array_equal(model.simulate(params, short, seed=3), model.simulate(params, short, seed=4))
    first = model.simulate(params, model.tone(65536), seed=3)
    # 100 uV rms in band against a 212 mV rms tone is 66.5 dB, beside 77.3 dB of quantization
    assert measure.sndr(first, tone=2187.5) == pytest.approx(66.1, abs=1.0)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no parameter file"):
        model.simulate(tmp_path / "absent.txt", np.zeros(16))


@pytest.mark.parametrize("case, message", [
    ("model_params_garbled.txt", "0.0l2.* is not a number"),
    ("model_params_short.txt", "lacks switched1_p2"),
    ("model_params_unknown.txt", "has no parameter parasitic1"),
])
def test_bad_parameter_file_fails(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        model.read_params(CASES / case)


@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_short.txt", "model_params_unknown.txt"])
def test_model_itself_refuses_a_bad_parameter_file(case, tmp_path):
    (tmp_path / "input.txt").write_text("0.1\n")
    done = subprocess.run(["vvp", "-n", str(model.build()), f"+params={CASES / case}",
                           f"+input={tmp_path / 'input.txt'}", f"+bits={tmp_path / 'bits.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "FATAL" in done.stdout + done.stderr


def test_garbled_input_fails(tmp_path):
    params = tmp_path / "params.txt"
    model.write_params(model.ideal(), params)
    (tmp_path / "input.txt").write_text("0.1\n0.2\nnothing\n")
    done = subprocess.run(["vvp", "-n", str(model.build()), f"+params={params}", f"+input={tmp_path / 'input.txt'}",
                           f"+bits={tmp_path / 'bits.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0 and "line 3" in done.stdout + done.stderr


def synthetic(params, amplitude, caps=None, vfs=0.6, vmid=0.6, clocks=256):
    """Samples of a loop that follows the model's own equations, for the fit's known answers."""
    caps = caps or CAPS
    c = {stage: caps[f"cs{stage}"] / caps[f"ci{stage}"] for stage in (1, 2)}
    joined = {(stage, phase): caps[f"switched{stage}_{phase}"] / caps[f"ci{stage}"] for stage in (1, 2) for phase in ("p1", "p2")}
    coupling = {stage: caps[f"coupling{stage}"] / caps[f"ci{stage}"] for stage in (1, 2)}

    def settled(vo, stage):
        square = (abs(vo) / 2 + abs(params[f"cm{stage}"] - vmid)) ** 2
        return params[f"offset{stage}"] - vo * (params[f"inv_gain{stage}"] + params[f"gain_droop{stage}"] * square
                                                + params[f"gain_bend{stage}"] * square ** 2)

    u = amplitude * np.sin(2 * np.pi * np.arange(clocks) / 97)
    samples = {"u": u, "y": np.zeros(clocks, int), "y_last": np.zeros(clocks, int)}
    state = {stage: [0.0, settled(0.0, stage)] for stage in (1, 2)}
    for stage in (1, 2):
        samples[f"vo{stage}_before"], samples[f"vx{stage}_before"] = state[stage]
        for name in ("vo", "vx", "vo_p1", "vx_p1"):
            samples[name[:2] + str(stage) + name[2:]] = np.zeros(clocks)
        samples[f"cm{stage}"] = np.full(clocks, params[f"cm{stage}"])
    y_last = 1
    for n in range(clocks):
        y = 1 if state[2][0] >= 0 else -1
        samples["y"][n], samples["y_last"][n] = y, y_last
        for stage in (1, 2):
            vo, vx = state[stage]
            error = params[f"carry_p1_{stage}"] * (vx - settled(vo, stage)) + params[f"kick{stage}"] * (vo - vfs * y_last)
            held = 1 + params[f"parasitic_p1_{stage}"]
            new = vo
            for _ in range(40):
                new_vx = settled(new, stage) + error
                new = (vo + (held + joined[stage, "p1"]) * new_vx - held * vx + params[f"injection{stage}"] * y_last
                       + params[f"drift_p1_{stage}"])
            state[stage] = [new, new_vx]
            samples[f"vo{stage}_p1"][n], samples[f"vx{stage}_p1"][n] = state[stage]
        for stage in (1, 2):
            vo, vx = state[stage]
            x = u[n] if stage == 1 else samples["vo1_p1"][n]
            step = c[stage] * (x - vfs * y)
            parasitic = params[f"parasitic_p2_{stage}"]
            charge = (vo - (1 + parasitic) * vx + (1 + params[f"transfer{stage}"]) * step
                      - (params[f"leak{stage}"] + coupling[stage]) * vo + params[f"drift{stage}"])
            direction = "up" if step > 0 else "down"
            error = (params[f"carry_p2_{stage}"] * (vx - settled(vo, stage))
                     + (params[f"settle_{direction}{stage}"] + params[f"slew_{direction}{stage}"] * abs(step)) * step)
            new = vo + step
            for _ in range(40):
                new_vx = settled(new, stage) + error
                new = charge + (1 + c[stage] + parasitic + joined[stage, "p2"]) * new_vx
            state[stage] = [new, new_vx]
            samples[f"vo{stage}"][n], samples[f"vx{stage}"][n] = state[stage]
        y_last = y
    return samples


KNOWN = {"offset1": 2e-4, "inv_gain1": 0.02, "gain_droop1": 0.05, "gain_bend1": 0.3, "parasitic_p1_1": 0.1,
         "parasitic_p2_1": 0.13, "injection1": 6e-5, "drift_p1_1": 3e-5,
         "carry_p2_1": 0.2, "settle_up1": 0.03, "settle_down1": 0.01, "slew_up1": -0.2,
         "slew_down1": -0.05, "carry_p1_1": 0.1, "kick1": 0.002,
         "leak1": 0.002, "drift1": 1e-5, "transfer1": -0.004, "cm1": 0.62,
         "offset2": -1e-4, "inv_gain2": 0.01, "gain_droop2": 0.02, "gain_bend2": 0.1, "parasitic_p1_2": 0.2,
         "parasitic_p2_2": 0.17, "injection2": -2e-5, "drift_p1_2": -1e-5,
         "carry_p2_2": 0.05, "settle_up2": 0.005, "settle_down2": 0.02, "slew_up2": 0.03,
         "slew_down2": -0.1, "carry_p1_2": 0.3, "kick2": -0.001,
         "leak2": 0.004, "drift2": -2e-5, "transfer2": 0.003, "cm2": 0.59}
CAPS = {"cs1": 2e-12, "ci1": 10e-12, "cs2": 1e-12, "ci2": 2.5e-12, "switched1_p1": 0.8e-12, "switched1_p2": 0.6e-12,
        "coupling1": 1e-14, "switched2_p1": 0.0, "switched2_p2": 0.05e-12, "coupling2": 0.0}


def curve_of(stage, values=KNOWN):
    return {name: values[f"{name}{stage}"] for name in model.CURVE}


CURVES = {1: curve_of(1), 2: curve_of(2)}
SWINGS = {1: 0.6, 2: 0.62}


def test_fit_recovers_known_terms_given_the_curve():
    samples = synthetic(KNOWN, 0.3)
    params, quality = model.fit(samples, CAPS, 0.6, 0.6, 8e-6, 10e-6, CURVES, SWINGS)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=0.01, abs=1e-8), name
    assert max(quality.values()) < 1e-8
    assert params["vn_ktc"] == 8e-6 and params["vn_amp"] == 10e-6
    assert params["swing1"] == 0.6 and params["swing2"] == 0.62


def test_fit_takes_the_netlist_terms_as_read():
    samples = synthetic(KNOWN, 0.3)
    params, quality = model.fit(samples, CAPS, 0.6, 0.6, 0, 0, CURVES, SWINGS)
    for name in model.NETLIST:
        assert params[name] == CAPS[name]

    # A netlist that lacks the p1 path leaves its loss in the p1 balance, since each phase has
    # its own parasitic and neither can hold charge that leaves the summing node.
    _, blind = model.fit(samples, dict(CAPS, switched1_p1=0.0), 0.6, 0.6, 0, 0, CURVES, SWINGS)
    assert blind["balance_p1_rms1"] > 1e-5 > 1e-8 > quality["balance_p1_rms1"]
    with pytest.raises(measure.MeasureError, match="lack coupling2"):
        model.fit(samples, {name: value for name, value in CAPS.items() if name != "coupling2"}, 0.6, 0.6, 0, 0,
                  CURVES, SWINGS)


@pytest.mark.parametrize("name, value", [("carry_p1_1", 1.3), ("carry_p2_1", -0.2), ("carry_p1_2", -0.3),
                                         ("carry_p2_2", 1.2)])
def test_fit_fails_when_a_carry_leaves_0_to_1(name, value):
    with pytest.raises(measure.MeasureError, match=f"{name} of {value:.3g} leaves 0 to 1"):
        model.fit(synthetic(dict(KNOWN, **{name: value}), 0.3), CAPS, 0.6, 0.6, 0, 0, CURVES, SWINGS)


@pytest.mark.parametrize("true, expected", [(-0.001, 0.0), (1.001, 1.0)])
def test_a_carry_just_outside_the_range_is_set_at_its_end(true, expected):
    # a carry within twice its standard error of the range is set at the nearer end, and the
    # other term fitted again
    rng = np.random.default_rng(5)
    carry, other = rng.normal(size=200), rng.normal(size=200)
    noise = 0.02 * rng.normal(size=200)
    found, _ = model._carried([carry, other], true * carry + 0.5 * other + noise, ["carry_p2_1", "settle_up"], "test")
    assert found["carry_p2_1"] == expected
    assert found["settle_up"] == pytest.approx(0.5, abs=0.01)
    # three times further out than the noise allows, it fails
    with pytest.raises(measure.MeasureError, match="more than twice its standard error"):
        model._carried([carry, other], (expected + 3 * (true - expected) / 0.001 * 0.01) * carry + 0.5 * other + noise,
                       ["carry_p2_1", "settle_up"], "test")


def test_fit_keeps_carries_at_the_ends_of_the_range():
    params, _ = model.fit(synthetic(dict(KNOWN, carry_p1_1=0.999, carry_p2_2=0.001), 0.3), CAPS, 0.6, 0.6, 0, 0,
                          CURVES, SWINGS)
    assert params["carry_p1_1"] == pytest.approx(0.999, abs=1e-4)


def test_residual_bound_known_answer():
    # -70 dBc of a 0.3 V tone is 94.9 uV at the input, c1 = 0.2 of it at the first output
    assert model.residual_bound(dict(model.ideal(), vfs=0.6), 0.5) == pytest.approx(18.97e-6, rel=1e-3)
    assert model.residual_bound(dict(model.ideal(), vfs=0.6, ci1=20e-12), 0.5) == pytest.approx(9.49e-6, rel=1e-3)


def test_residuals_referred_to_the_first_output():
    params = dict(model.ideal(), parasitic_p1_1=0.1, carry_p2_1=0.05, switched1_p2=0.6e-12, carry_p2_2=0.1,
                  switched2_p1=0.25e-12)
    quality = {f"{name}{stage}": 1e-5 for stage in (1, 2) for name in
               ("curve_rms", "balance_p1_rms", "balance_p2_rms", "p1_settling_rms", "p2_settling_rms")}
    found = model.referred_residuals(params, quality, 2187.5)
    shaping = 2 * np.sin(np.pi * 3 * 2187.5 / 2.56e6)
    assert found[("balance_p1", 1)] == pytest.approx(1e-5)
    # what Cs1 and the 0.06 of Cx take away at the end of p2
    assert found[("settling_p2", 1)] == pytest.approx(0.26e-5)
    # carried into p2, and sampled by Cs2 at 1 + cp1 and shaped
    assert found[("settling_p1", 1)] == pytest.approx((0.05 * 0.26 + shaping * 1.1) * 1e-5)
    # the second stage's, shaped over c2: charge, Cs2 alone at the end of p2, 0.1 of a p1 path
    assert found[("balance_p2", 2)] == pytest.approx(shaping / 0.4 * 1e-5)
    assert found[("settling_p2", 2)] == pytest.approx(shaping * 1e-5)
    assert found[("settling_p1", 2)] == pytest.approx(shaping / 0.4 * (0.1 + 0.1 * 0.4) * 1e-5)
    assert found[("curve", 2)] == pytest.approx(shaping / 0.4 * 0.5 * 1e-5)
    with pytest.raises(measure.MeasureError, match="p2_settling_rms2"):
        model.referred_residuals(params, {name: value for name, value in quality.items() if name != "p2_settling_rms2"},
                                 2187.5)
    with pytest.raises(measure.MeasureError, match="curve_rms1"):
        model.referred_residuals(params, dict(quality, curve_rms1=float("nan")), 2187.5)
    with pytest.raises(measure.MeasureError, match="third harmonic"):
        model.referred_residuals(params, quality, 500e3)


def _bench():
    import importlib.util
    import sys
    sys.path.insert(0, str(CASES.parent.parent / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", CASES.parent.parent / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.mark.parametrize("worse", [("balance_p2_rms", 1), ("p2_settling_rms", 2)])
def test_model_bench_prints_the_worst_fit_against_its_bound(worse):
    params = model.ideal()
    bound = model.residual_bound(params, 0.5)
    quality = {f"{name}{stage}": 0.1 * bound for stage in (1, 2) for name in
               ("curve_rms", "balance_p1_rms", "balance_p2_rms", "p1_settling_rms", "p2_settling_rms")}
    # 3 bounds on the first output, or 3 bounds' worth on the second, shaped over c2 by 0.0161
    name, stage = worse
    quality[f"{name}{stage}"] = 3 * bound if stage == 1 else 3 * bound / (2 * np.sin(np.pi * 3 * 2187.5 / 2.56e6))
    figures = _bench().fit_figures(params, quality)
    assert figures["fit_excess"] == pytest.approx(3.0)
    assert figures["fit_bound_uv"] == pytest.approx(18.97, rel=1e-3)
    assert figures[{"balance_p2_rms": "fit_balance_p2_1_uv", "p2_settling_rms": "fit_settling_p2_2_uv"}[name]] == \
        pytest.approx(3 * bound * 1e6)
    assert len([name for name in figures if name.startswith("fit_")]) == 12


def test_model_bench_fails_the_sndr_row_when_the_fit_fails(tmp_path, monkeypatch, capsys):
    bench = _bench()

    def unfit(folder):
        raise measure.MeasureError("stage 1 p1 settling: carry_p1_1 of 1.48 leaves 0 to 1")

    monkeypatch.setattr(bench.parameters, "run", unfit)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench.main()
    assert capsys.readouterr().out.splitlines() == ["sndr_db = 0"]
    assert "carry_p1_1 of 1.48" in (tmp_path / "model_failed.txt").read_text()


def test_model_bench_stops_when_a_simulation_fails(tmp_path, monkeypatch):
    from pulmira import spice
    bench = _bench()

    def broken(folder):
        raise spice.SimulationError("ngspice failed on params.sp: timestep too small")

    monkeypatch.setattr(bench.parameters, "run", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        bench.main()
    assert not (tmp_path / "model_failed.txt").exists()


# capacitors of the netlist

def test_capacitors_of_the_p2_path():
    caps = model.read_capacitors((CASES / "capacitors_cx_p2.log").read_text())
    assert caps["ci1"] == pytest.approx(10.02588e-12) and caps["cs2"] == pytest.approx(1.002583e-12)
    # two 0.3 pF Cx a side and Cs1's top-plate switches, switched in p2, nothing in p1
    assert caps["switched1_p2"] == pytest.approx(13.98378e-12 - 11.31796e-12 - 2.005168e-12, rel=1e-6)
    assert caps["switched1_p1"] == 0
    assert abs(caps["coupling1"]) < 1e-18


def test_capacitors_of_the_p1_path():
    caps = model.read_capacitors((CASES / "capacitors_cx_p1.log").read_text())
    assert caps["switched1_p1"] == pytest.approx(12.12233e-12 - 11.31675e-12, rel=1e-6)
    assert caps["switched1_p2"] == pytest.approx(13.37494e-12 - 11.31675e-12 - 2.005168e-12, rel=1e-6)
    assert caps["switched2_p2"] == pytest.approx(3.602091e-12 - 2.552890e-12 - 1.002583e-12, rel=1e-6)


@pytest.mark.parametrize("case, message", [("capacitors_missing.log", "printed no top2"),
                                           ("capacitors_garbled.log", "printed sum1_p2 = 1.398378e-1l")])
def test_bad_capacitor_readings_fail(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        model.read_capacitors((CASES / case).read_text())


@pytest.mark.parametrize("line, message", [("sum1_p1 = 1.0e-11", "p1 takes"), ("sum2_open = 1.0e-12", "open summing"),
                                           ("top1 = 2.0e-11", "coupling reads")])
def test_impossible_capacitor_readings_fail(line, message):
    text = (CASES / "capacitors_cx_p2.log").read_text()
    name = line.split()[0]
    text = "\n".join(line if row.startswith(name + " ") else row for row in text.splitlines())
    with pytest.raises(measure.MeasureError, match=message):
        model.read_capacitors(text)


@pytest.mark.parametrize("core, phase", [("spice/integ1_core.spice", "p2"), ("tests/cases/integ1_core_cx_p1.spice", "p1")])
def test_the_netlist_tells_which_phase_the_summing_node_path_joins(core, phase, tmp_path, monkeypatch):
    root = CASES.parent.parent
    leaves = [root / "build/netlist" / f"{cell}.spice" for cell in model.CELLS if cell != "integ1_core"]
    missing = [str(path) for path in leaves if not path.is_file()]
    assert not missing, f"make netlists first: {missing}"
    (tmp_path / "cells.spice").write_text("".join(f'.include "{path}"\n' for path in leaves + [root / core]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    caps = model.capacitors(tmp_path)
    other = {"p1": "p2", "p2": "p1"}[phase]
    # 2 Cx over CI1: 0.06 at 0.3 pF, 0.08 at 0.4 pF, and Cs1's top-plate switches in p2
    assert 0.055 < caps[f"switched1_{phase}"] / caps["ci1"] < 0.09
    assert caps[f"switched1_{other}"] / caps["ci1"] < 0.008


@pytest.mark.parametrize("term", ["settle", "slew"])
def test_fit_tells_the_step_directions_apart(term):
    up, down = KNOWN[f"{term}_up1"], KNOWN[f"{term}_down1"]
    swapped = dict(KNOWN, **{f"{term}_up1": down, f"{term}_down1": up})
    params, _ = model.fit(synthetic(swapped, 0.3), CAPS, 0.6, 0.6, 0, 0, CURVES, SWINGS)
    assert params[f"{term}_up1"] == pytest.approx(down, rel=0.01)
    assert params[f"{term}_down1"] == pytest.approx(up, rel=0.01)


def test_fit_refuses_too_few_clocks():
    with pytest.raises(measure.MeasureError, match="too few"):
        model.fit(synthetic(KNOWN, 0.3, clocks=3), CAPS, 0.6, 0.6, 0, 0, CURVES, SWINGS)


def test_curve_from_a_dc_sweep():
    vo = np.linspace(-0.6, 0.6, 49)
    vx = model.curve_columns(vo, 0.62, 0.6) @ np.array([curve_of(1)[name] for name in model.CURVE])
    found, rms = model.fit_curve(vo, vx, 0.62, 0.6, 1)
    for name in model.CURVE:
        assert found[name] == pytest.approx(curve_of(1)[name], rel=1e-6, abs=1e-12), name
    with pytest.raises(measure.MeasureError, match="12 are needed"):
        model.fit_curve(vo[::5], vx[::5], 0.62, 0.6, 1)


def test_gain_from_fit():
    params = dict(model.ideal(), inv_gain1=0.01, gain_droop1=0.0)
    assert model.gain_db(params, 1) == pytest.approx(40.0)
    # at 0.4 V out the excursion is 0.2 V, so 0.01 + 0.25 * 0.04 halves the gain
    assert model.gain_db(dict(params, gain_droop1=0.25), 1, vo=0.4) == pytest.approx(40.0 - 6.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        model.gain_db(dict(params, inv_gain1=-0.01), 1)


def test_ktc_noise_known_answer():
    # 4kT/(Cs1 OSR) at 300 K and 2 pF is 8.04 uV rms
    assert model.ktc_noise(2e-12, 26.85) == pytest.approx(8.04e-6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        model.ktc_noise(0, 27)


def test_dynamic_range_from_the_small_signal_line():
    import importlib.util
    spec = importlib.util.spec_from_file_location("amplitude", CASES.parent.parent / "benches/amplitude.py")
    amplitude = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(amplitude)
    levels = np.array([-100, -90, -80, -70, -10])
    # 82 dB of range: SNDR = level + 82 where small, flattening at the top
    assert amplitude.dynamic_range(levels, [-18, -8, 2, 12, 70]) == pytest.approx(82.0)
    with pytest.raises(measure.MeasureError):
        amplitude.dynamic_range(levels, [-18, -8, -2, 50, 70])


def _phased_record(clocks, vdd=1.2, period=1 / 2.56e6):
    """Phases as the modulator makes them, every waveform a staircase that steps each half clock,
    so that a sample names the half clock it was taken in."""
    time = np.arange(0, (clocks + 2) * period, 1e-9)
    phase = (time / period) % 1
    half = np.floor(2 * time / period)
    p1 = np.where((phase > 0.5) & (phase < 0.98), vdd, 0.0)
    p2 = np.where((phase > 0.01) & (phase < 0.48) & (time > period), vdd, 0.0)
    decided = np.floor(time / period - 0.53).astype(int)
    d = np.where((decided >= 0) & (decided % 3 == 0), vdd, 0.0)
    record = {"time": time, "v(xdut.p1)": p1, "v(xdut.p2)": p2, "v(d)": d, "v(db)": vdd - d,
              "v(inp)": 0.6 + 1e-3 * half, "v(inn)": 0.6 - 1e-3 * half}
    for stage in (1, 2):
        record[f"v(xdut.o{stage}p)"] = 0.6 + stage * 1e-3 * half
        record[f"v(xdut.o{stage}n)"] = 0.6 - stage * 1e-3 * half
        record[f"v(xdut.xint{stage}.xp)"] = 0.6 + stage * 1e-5 * half
        record[f"v(xdut.xint{stage}.xn)"] = 0.6
    return record


def test_clock_samples_take_each_phase_end():
    samples = model.clock_samples(_phased_record(20), 1.2, 4, 8)
    clocks = np.arange(4, 12)
    # strobe k opens p1 in half clock 2k + 1, whose p2 is half clock 2k + 2
    assert np.allclose(samples["u"], 2e-3 * (2 * clocks + 1))
    assert np.allclose(samples["vo2_p1"], 4e-3 * (2 * clocks + 1))
    assert np.allclose(samples["vo1"], 2e-3 * (2 * clocks + 2))
    assert np.allclose(samples["vx2"], 2e-5 * (2 * clocks + 2))
    assert samples["vo1_before"] == pytest.approx(2e-3 * (2 * 3 + 2))
    assert np.allclose(samples["cm1"], 0.6)
    assert list(samples["y"]) == [1 if clock % 3 == 0 else -1 for clock in clocks]
    assert list(samples["y_last"]) == [1 if clock % 3 == 0 else -1 for clock in clocks - 1]


def test_clock_samples_refuse_a_short_record():
    with pytest.raises(measure.MeasureError, match="strobes"):
        model.clock_samples(_phased_record(10), 1.2, 4, 8)


def test_tone_delay_takes_each_sample_a_clock_later():
    early = model.tone(8, amplitude=0.5, frequency=160e3)
    late = model.tone(8, amplitude=0.5, frequency=160e3, delay=1)
    # 160 kHz is 16 clocks a cycle, so the delayed record is the early one moved by one sample
    assert early[0] == 0 and late[0] == pytest.approx(0.5 * np.sin(2 * np.pi / 16))
    assert np.allclose(late[:-1], early[1:])
    assert not np.allclose(late, early)
