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
    ("params_garbled.txt", "is not a number"),
    ("params_short.txt", "lacks"),
    ("params_unknown.txt", "has no parameter"),
])
def test_bad_parameter_file_fails(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        model.read_params(CASES / case)


@pytest.mark.parametrize("case", ["params_garbled.txt", "params_short.txt", "params_unknown.txt"])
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


def synthetic(params, amplitude, vfs=0.6, vmid=0.6, clocks=256):
    """Samples of a loop that follows the model's own equations, for the fit's known answers."""
    c = {1: 0.2, 2: 0.4}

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
            new = vo
            for _ in range(40):
                new_vx = settled(new, stage) + error
                new = vo + (1 + params[f"parasitic{stage}"]) * (new_vx - vx)
            state[stage] = [new, new_vx]
            samples[f"vo{stage}_p1"][n], samples[f"vx{stage}_p1"][n] = state[stage]
        for stage in (1, 2):
            vo, vx = state[stage]
            x = u[n] if stage == 1 else samples["vo1_p1"][n]
            step = c[stage] * (x - vfs * y)
            parasitic = params[f"parasitic{stage}"]
            charge = (vo - (1 + parasitic) * vx + (1 + params[f"transfer{stage}"]) * step - params[f"leak{stage}"] * vo
                      + params[f"drift{stage}"])
            direction = "up" if step > 0 else "down"
            error = (params[f"carry_p2_{stage}"] * (vx - settled(vo, stage))
                     + (params[f"settle_{direction}{stage}"] + params[f"slew_{direction}{stage}"] * abs(step)) * step)
            new = vo + step
            for _ in range(40):
                new_vx = settled(new, stage) + error
                new = charge + (1 + c[stage] + parasitic) * new_vx
            state[stage] = [new, new_vx]
            samples[f"vo{stage}"][n], samples[f"vx{stage}"][n] = state[stage]
        y_last = y
    return samples


KNOWN = {"offset1": 2e-4, "inv_gain1": 0.02, "gain_droop1": 0.05, "gain_bend1": 0.3, "parasitic1": 0.1,
         "carry_p2_1": 0.2, "settle_up1": 0.03, "settle_down1": 0.01, "slew_up1": -0.2, "slew_down1": -0.05,
         "carry_p1_1": 0.1, "kick1": 0.002,
         "leak1": 0.002, "drift1": 1e-5, "transfer1": -0.004, "cm1": 0.62,
         "offset2": -1e-4, "inv_gain2": 0.01, "gain_droop2": 0.02, "gain_bend2": 0.1, "parasitic2": 0.2,
         "carry_p2_2": 0.05, "settle_up2": 0.005, "settle_down2": 0.02, "slew_up2": 0.03, "slew_down2": -0.1,
         "carry_p1_2": 0.3, "kick2": -0.001,
         "leak2": 0.004, "drift2": -2e-5, "transfer2": 0.003, "cm2": 0.59}
CAPS = {"cs1": 2e-12, "ci1": 10e-12, "cs2": 1e-12, "ci2": 2.5e-12}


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
