"""Running the real-number model and fitting its parameters from a transistor transient."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import benches, measure

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model/pulmira.sv"
BINARY = ROOT / "build/model/pulmira.vvp"

FS = 2.56e6
OSR = 128
PERIOD = 1 / FS
BOLTZMANN = 1.380649e-23

STAGE_NAMES = ["offset", "inv_gain", "gain_droop", "gain_bend", "parasitic_p1_", "parasitic_p2_", "injection",
               "drift_p1_", "carry_p2_", "settle_up", "settle_down", "slew_up", "slew_down", "carry_p1_", "kick",
               "kick_bend", "share", "share_bend", "leak", "drift", "transfer", "cm", "swing"]

# capacitors read from the netlist, in farads
NETLIST = ["cs1", "ci1", "cs2", "ci2", "switched1_p1", "switched1_p2", "coupling1", "switched2_p1", "switched2_p2",
           "coupling2"]
NAMES = (["vfs", "vmid"] + NETLIST
         + [f"{name}{stage}" for stage in (1, 2) for name in STAGE_NAMES]
         + ["vn_ktc", "vn_amp", "osr"])

_LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def ideal(vfs=0.6, vmid=0.6):
    """Parameters of the ideal loop of the architecture: c1 = 0.2, c2 = 0.4, no other term."""
    params = {name: 0.0 for name in NAMES}
    params.update(vfs=vfs, vmid=vmid, cs1=2e-12, ci1=10e-12, cs2=1e-12, ci2=2.5e-12, cm1=vmid, cm2=vmid, osr=OSR,
                  swing1=1e3, swing2=1e3)
    return params


def read_params(path):
    """Parameters from a 'name = value' file, every name of the model exactly once."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no parameter file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = _LINE.match(line)
        if not found:
            raise measure.MeasureError(f"{path} line {number} is not 'name = number': {line!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise measure.MeasureError(f"{path} line {number}: {text!r} is not a number") from None
        if name not in NAMES:
            raise measure.MeasureError(f"{path} line {number}: the model has no parameter {name}")
        if name in params:
            raise measure.MeasureError(f"{path} line {number} gives {name} twice")
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path} line {number}: {name} is {value}")
        params[name] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    return params


def write_params(params, path, comment=None):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise measure.MeasureError(f"parameters lack {', '.join(missing)}")
    lines = [f"# {line}" for line in (comment or "").splitlines()]
    lines += [f"{name} = {params[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def build():
    """Compiles the model with Icarus when the source is newer than the binary."""
    if BINARY.exists() and BINARY.stat().st_mtime >= SOURCE.stat().st_mtime:
        return BINARY
    BINARY.parent.mkdir(parents=True, exist_ok=True)

    # benches run side by side, so each compiles to its own file and renames it into place
    partial = BINARY.with_name(f"{BINARY.name}.{os.getpid()}")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(partial), str(SOURCE)], capture_output=True, text=True)
    except FileNotFoundError:
        raise measure.MeasureError("iverilog is not installed") from None
    if done.returncode != 0:
        partial.unlink(missing_ok=True)
        raise measure.MeasureError(f"iverilog failed on {SOURCE}: {done.stdout}{done.stderr}")
    os.replace(partial, BINARY)
    return BINARY


def simulate(params, u, seed=1, folder=None):
    """Bits (+1/-1) of the model for an input u in full-scale units, one value a clock."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise measure.MeasureError("the model's input must be a non-empty sequence of numbers")
    binary = build()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        params_path, input_path, bits_path = folder / "params.txt", folder / "input.txt", folder / "bits.txt"
        if isinstance(params, (str, Path)):
            params_path = Path(params)
        else:
            write_params(params, params_path)
        volts = read_params(params_path)["vfs"] * u
        input_path.write_text("\n".join(f"{value:.12g}" for value in volts) + "\n")
        bits_path.unlink(missing_ok=True)
        try:
            done = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+input={input_path}",
                                   f"+bits={bits_path}", f"+seed={int(seed)}"], capture_output=True, text=True,
                                  timeout=600)
        except FileNotFoundError:
            raise measure.MeasureError("vvp is not installed") from None
        except subprocess.TimeoutExpired:
            raise measure.MeasureError("the model ran past 10 minutes") from None
        text = done.stdout + done.stderr
        if done.returncode != 0 or "FATAL" in text.upper() or f"model: {u.size} clocks" not in text:
            raise measure.MeasureError(f"the model failed: {text.strip()}")
        bits = np.array([int(line) for line in bits_path.read_text().split()])
    if bits.size != u.size or not np.all((bits == 1) | (bits == -1)):
        raise measure.MeasureError(f"the model wrote {bits.size} bits for {u.size} clocks")
    return bits


def tone(clocks, amplitude=0.5, frequency=2187.5, delay=0):
    """A sine in full-scale units, one value a clock, sampled at the end of each p1, delay clocks
    after the sine's zero."""
    return amplitude * np.sin(2 * np.pi * frequency * (np.arange(clocks) + delay) / FS)


def ktc_noise(cs1, temperature):
    """In-band kT/C noise of Cs1 referred to the input, V rms, for both sides' sampling."""
    if cs1 <= 0:
        raise measure.MeasureError(f"Cs1 of {cs1:g} F")
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) / (cs1 * OSR))


# fitting from a transistor transient

def clock_samples(data, vdd, first, count, inputs=("v(inp)", "v(inn)")):
    """Per clock n from strobe `first`: the input and both stages' outputs, summing nodes and
    common modes, 1 ns before p1 ends and 1 ns before p2 ends, with the decision of the strobe.

    Returns a dict of arrays of `count` clocks, and the state before the first clock (the end of
    the p2 before its strobe).
    """
    needed = ["time", "v(xdut.p1)", "v(xdut.p2)", "v(d)", "v(db)", *inputs]
    needed += [f"v(xdut.{node})" for stage in (1, 2)
               for node in (f"o{stage}p", f"o{stage}n", f"xint{stage}.xp", f"xint{stage}.xn")]
    missing = [name for name in needed if name not in data]
    if missing:
        raise measure.MeasureError(f"the record lacks {', '.join(missing)}")
    time = data["time"]
    strobes = benches.strobes(time, data["v(xdut.p1)"], vdd)
    if strobes.size < first + count + 1:
        raise measure.MeasureError(f"only {strobes.size} strobes in the record, {first + count + 1} needed")
    p1_ends = benches.edges(time, data["v(xdut.p1)"], vdd, rising=False)
    p2_ends = benches.edges(time, data["v(xdut.p2)"], vdd, rising=False)

    def after(edges, times):
        index = np.searchsorted(edges, times)
        if np.any(index >= edges.size):
            raise measure.MeasureError("a clock has no phase end after its strobe")
        return edges[index]

    starts = strobes[first:first + count]
    end_p1 = after(p1_ends, starts) - 1e-9
    end_p2 = after(p2_ends, end_p1) - 1e-9
    before = after(p2_ends, strobes[first - 1:first]) - 1e-9 if first > 0 else None
    if np.any(end_p2 > strobes[first + 1:first + count + 1]):
        raise measure.MeasureError("a p2 ends after the next strobe")

    def differential(plus, minus, at):
        return measure.sample(time, data[plus] - data[minus], at)

    def common(plus, minus, at):
        return measure.sample(time, (data[plus] + data[minus]) / 2, at)

    at = strobes[first - 1 if first else 0:first + count] + 0.75 / FS
    bits = measure.bits_from_levels(measure.sample(time, data["v(d)"], at), measure.sample(time, data["v(db)"], at), vdd)
    samples = {"y": bits[-count:], "y_last": np.concatenate(([bits[0] if first else 1], bits[-count:][:-1])),
               "u": differential(*inputs, end_p1)}
    for stage in (1, 2):
        outputs = (f"v(xdut.o{stage}p)", f"v(xdut.o{stage}n)")
        summing = (f"v(xdut.xint{stage}.xp)", f"v(xdut.xint{stage}.xn)")
        samples[f"vo{stage}_p1"] = differential(*outputs, end_p1)
        samples[f"vx{stage}_p1"] = differential(*summing, end_p1)
        samples[f"vo{stage}"] = differential(*outputs, end_p2)
        samples[f"vx{stage}"] = differential(*summing, end_p2)
        samples[f"cm{stage}"] = common(*outputs, end_p2)
        if before is not None:
            samples[f"vo{stage}_before"] = float(differential(*outputs, before)[0])
            samples[f"vx{stage}_before"] = float(differential(*summing, before)[0])
    return samples


def _excursion(vo, cm, vmid):
    return np.abs(vo) / 2 + abs(cm - vmid)


def _solve(columns, target, names, what):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < 3 * matrix.shape[1]:
        raise measure.MeasureError(f"{what}: {matrix.shape[0]} clocks are too few for {matrix.shape[1]} terms")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not np.all(np.isfinite(solution)):
        raise measure.MeasureError(f"{what}: the fit did not converge")
    residual = target - matrix @ solution
    return dict(zip(names, solution.tolist())), float(np.sqrt(np.mean(residual ** 2)))


CURVE = ["offset", "inv_gain", "gain_droop", "gain_bend"]
SETTLING = ["carry_p2_", "settle_up", "settle_down", "slew_up", "slew_down", "carry_p1_", "kick", "kick_bend", "share",
            "share_bend"]


def curve_columns(vo, cm, vmid):
    """Columns of the settled curve vx = offset - vo (inv_gain + gain_droop w^2 + gain_bend w^4),
    with w the larger single-ended excursion from mid-rail."""
    square = _excursion(np.asarray(vo, float), cm, vmid) ** 2
    return np.column_stack([np.ones_like(square), -np.asarray(vo, float), -vo * square, -vo * square ** 2])


def fit_curve(vo, vx, cm, vmid, stage, limit=0.5):
    """Settled curve of one amplifier from a DC sweep, over outputs up to `limit` differential.
    A sweep that does not reach the limit is fitted over what it covers; the model's output stops
    at the largest output of the sweep, so a short sweep only makes the model more pessimistic."""
    vo, vx = np.asarray(vo, float), np.asarray(vx, float)
    inside = np.abs(vo) <= limit
    if inside.sum() < 12:
        raise measure.MeasureError(f"stage {stage}: {inside.sum()} points of the DC sweep lie within "
                                   f"+-{limit:g} V at the output, 12 are needed")
    curve, rms = _solve(list(curve_columns(vo[inside], cm, vmid).T), vx[inside], CURVE, f"stage {stage} DC curve")
    return curve, rms


def _carried(columns, target, names, what):
    """_solve with its first term a carry, the share of the last phase's error still left, which
    only 0 to 1 can be. A carry outside that range by no more than twice its standard error is
    set at the nearer end and the rest fitted again, since the record cannot tell it from there.
    One further out means the fit has taken it for something else, and the fit fails."""
    found, rms = _solve(columns, target, names, what)
    carry = found[names[0]]
    if 0 <= carry <= 1:
        return found, rms
    matrix = np.column_stack(columns)
    spread = rms * math.sqrt(matrix.shape[0] / (matrix.shape[0] - matrix.shape[1])
                             * np.linalg.inv(matrix.T @ matrix)[0, 0])
    end = 0.0 if carry < 0 else 1.0
    if abs(carry - end) > 2 * spread:
        raise measure.MeasureError(f"{what}: {names[0]} of {carry:.3g} leaves 0 to 1 by more than twice its "
                                   f"standard error of {spread:.2g}, so the fit does not describe the amplifier")
    rest, rms = _solve(columns[1:], target - end * columns[0], names[1:], what)
    return {names[0]: end, **rest}, rms


def _settling(error1, error2, last_error2, up, down, load, last_vo, stage):
    """The unsettled terms, linear once the curve is known. In p1 the amplifier is left with what
    p2 left, the next stage's sampling kick (load, the output against the last DAC level) and the
    kick of the common-mode paths' capacitors that p1 connects to the output (in proportion to the
    output), each with a term in itself times its magnitude for the slewing of the larger ones."""
    phase2, rms2 = _carried([error1, up, down, up ** 2, -down ** 2], error2, [f"carry_p2_{stage}", *SETTLING[1:5]],
                            f"stage {stage} p2 settling")
    phase1, rms1 = _carried([last_error2, load, load * np.abs(load), last_vo, last_vo * np.abs(last_vo)], error1,
                            [f"carry_p1_{stage}", *SETTLING[6:]], f"stage {stage} p1 settling")
    phase2["carry_p2_"] = phase2.pop(f"carry_p2_{stage}")
    phase1["carry_p1_"] = phase1.pop(f"carry_p1_{stage}")
    return {**phase2, **phase1}, rms2, rms1


def fit_stage(samples, stage, caps, vfs, vmid, curve, swing):
    """One stage's amplifier and charge terms from per-clock samples of a transient, with the
    netlist's capacitors, its settled curve and its output limit from a DC sweep.

    Each phase's charge balance gives that phase's summing-node parasitic, with what the netlist
    switches onto the summing node in that phase taken as read. p2's balance also gives the leak,
    drift and charge-transfer error. The amplifier need not settle in either phase, so what each
    phase leaves unsettled is fitted against the settled curve.
    """
    y, y_last = samples["y"], samples["y_last"]
    cm = float(np.mean(samples[f"cm{stage}"]))
    ci = caps[f"ci{stage}"]
    c = caps[f"cs{stage}"] / ci
    joined_p1, joined_p2 = caps[f"switched{stage}_p1"] / ci, caps[f"switched{stage}_p2"] / ci
    coupling = caps[f"coupling{stage}"] / ci
    x = samples["u"] if stage == 1 else samples["vo1_p1"]
    step = c * (x - vfs * y)
    vo1, vx1 = samples[f"vo{stage}_p1"], samples[f"vx{stage}_p1"]
    vo2, vx2 = samples[f"vo{stage}"], samples[f"vx{stage}"]
    last_vo2 = np.concatenate(([samples[f"vo{stage}_before"]], vo2[:-1]))
    last_vx2 = np.concatenate(([samples[f"vx{stage}_before"]], vx2[:-1]))

    # p1 keeps the summing node's charge but for what the switches leave as they open, p2 adds
    # Cs's and what is unexplained there is the leak, drift and charge-transfer error
    target = vo1 - last_vo2 - (1 + joined_p1) * vx1 + last_vx2
    hold, hold_rms = _solve([vx1 - last_vx2, y_last.astype(float), np.ones_like(vx1)], target,
                            ["parasitic_p1_", "injection", "drift_p1_"], f"stage {stage} p1 charge balance")
    target = vo2 - vo1 - step - (1 + c + joined_p2) * vx2 + vx1 + coupling * vo1
    columns = [vx2 - vx1, -vo1, np.ones_like(vo2), step]
    balance, balance_rms = _solve(columns, target, ["parasitic_p2_", "leak", "drift", "transfer"],
                                  f"stage {stage} p2 charge balance")

    # what each phase leaves unsettled
    load = last_vo2 - vfs * y_last
    up, down = np.maximum(step, 0), np.minimum(step, 0)
    values = np.array([curve[name] for name in CURVE])
    errors = [vx - curve_columns(vo, cm, vmid) @ values for vo, vx in ((vo1, vx1), (vo2, vx2), (last_vo2, last_vx2))]
    settling, rms2, rms1 = _settling(*errors, up, down, load, last_vo2, stage)

    terms = {**{name: curve[name] for name in CURVE}, **settling, **hold, **balance, "cm": cm, "swing": swing}
    params = {f"{name}{stage}": value for name, value in terms.items()}
    quality = {f"balance_p1_rms{stage}": hold_rms, f"balance_p2_rms{stage}": balance_rms,
               f"p2_settling_rms{stage}": rms2, f"p1_settling_rms{stage}": rms1}
    return params, quality


def fit(samples, caps, vfs, vmid, vn_ktc, vn_amp, curves, swings):
    """Every model parameter from the samples of one transient and the netlist's capacitors, with
    each amplifier's settled curve and output limit from `curves` and `swings` (by stage)."""
    missing = [name for name in NETLIST if name not in caps]
    if missing:
        raise measure.MeasureError(f"the netlist's capacitors lack {', '.join(missing)}")
    params = {"vfs": vfs, "vmid": vmid, **{name: caps[name] for name in NETLIST}, "vn_ktc": vn_ktc, "vn_amp": vn_amp,
              "osr": OSR}
    quality = {}
    for stage in (1, 2):
        found, rms = fit_stage(samples, stage, caps, vfs, vmid, curves[stage], swings[stage])
        params.update(found)
        quality.update(rms)
    return params, quality


# what a fit's residual may be

RESIDUALS = ["curve", "balance_p1", "balance_p2", "settling_p1", "settling_p2"]


def residual_bound(params, amplitude, dbc=-70.0):
    """The per-clock error on the first integrator's output, V peak, that makes a harmonic dbc
    below a tone of the given amplitude (full-scale units): an error of e there each clock is one
    of e/c1 at the input."""
    return amplitude * params["vfs"] * 10 ** (dbc / 20) * params["cs1"] / params["ci1"]


def referred_residuals(params, quality, tone):
    """Each fit's rms residual as the error it leaves on the first integrator's output each clock,
    V, by the model's own equations.

    A charge-balance residual is charge on CI, output volts already. A summing-node error at the
    end of p2 leaves with Cs and with what p2 switches on (c + k2), one at the end of p1 leaves with
    what p1 switches on (k1) and the share that p2 carries, and the curve's error stands in both
    phases. The first output at the end of p1 is also what Cs2 samples, which the first integrator
    shapes, and everything on the second integrator is shaped by the first: at the third
    harmonic of the tone each passes |1 - 1/z| of it, and the second's over c2.
    """
    if not 0 < tone < FS / 6:
        raise measure.MeasureError(f"a tone of {tone:g} Hz has no third harmonic below fs/2")
    shaping = 2 * math.sin(math.pi * 3 * tone / FS)
    found = {}
    for stage in (1, 2):
        ci = params[f"ci{stage}"]
        c = params[f"cs{stage}"] / ci
        k1, k2 = params[f"switched{stage}_p1"] / ci, params[f"switched{stage}_p2"] / ci
        p2 = c + k2
        p1 = k1 + params[f"carry_p2_{stage}"] * p2
        if stage == 1:
            p1 += shaping * (1 + params["parasitic_p1_1"] + k1)
            scale = 1.0
        else:
            scale = shaping / c
        factors = {"curve": p2 + k1, "balance_p1": 1.0, "balance_p2": 1.0, "settling_p1": p1, "settling_p2": p2}
        keys = {"curve": "curve_rms", "balance_p1": "balance_p1_rms", "balance_p2": "balance_p2_rms",
                "settling_p1": "p1_settling_rms", "settling_p2": "p2_settling_rms"}
        for name in RESIDUALS:
            key = f"{keys[name]}{stage}"
            if key not in quality or not math.isfinite(quality[key]):
                raise measure.MeasureError(f"the fit gives no residual {key}")
            found[(name, stage)] = quality[key] * abs(factors[name]) * scale
    return found


def write_fit(samples, path, caps, vfs):
    """Per clock and stage: output, summing node and step, the data behind the gain curve."""
    lines = ["stage,clock,vo_p1,vx_p1,vo_p2,vx_p2,step"]
    for stage, (cs, ci) in ((1, ("cs1", "ci1")), (2, ("cs2", "ci2"))):
        x = samples["u"] if stage == 1 else samples["vo1_p1"]
        step = caps[cs] / caps[ci] * (x - vfs * samples["y"])
        for clock in range(step.size):
            lines.append(f"{stage},{clock},{samples[f'vo{stage}_p1'][clock]:.6g},{samples[f'vx{stage}_p1'][clock]:.6g},"
                         f"{samples[f'vo{stage}'][clock]:.6g},{samples[f'vx{stage}'][clock]:.6g},{step[clock]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def gain_db(params, stage, vo=0.0):
    """Amplifier gain at a differential output vo from the fitted settled curve."""
    excursion = abs(vo) / 2 + abs(params[f"cm{stage}"] - params["vmid"])
    inverse = (params[f"inv_gain{stage}"] + params[f"gain_droop{stage}"] * excursion ** 2
               + params[f"gain_bend{stage}"] * excursion ** 4)
    if inverse <= 0:
        raise measure.MeasureError(f"stage {stage}: the fitted gain is not positive")
    return -20 * math.log10(inverse)


def environment_corner():
    """Temperature, supply and references of the sign-off corner, or typical for a run by hand."""
    return {"temp": float(os.environ.get("SIGNOFF_TEMP", "27")), "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2")),
            "vfs": float(os.environ.get("SIGNOFF_VREFP", "0.9")) - float(os.environ.get("SIGNOFF_VREFN", "0.3"))}


# capacitors of the netlist

# Each integrator twice: with every switch open and the output driven, the summing node takes
# CI's current, and with p2 high and both reference pins driven, it takes Cs's through the
# switches, whichever level the DAC picks. The summing nodes and amplifier inputs are held by
# sources, so nothing else reaches them.
#
# Then each integrator in each phase and with every switch open, its summing nodes (both of the
# first one's, joined as the SPICE level integ1 joins them) driven apart and everything else held:
# what a phase adds to the open reading is the capacitance that its switches put on the summing
# nodes, which tells which phase a path joins them in. Last, each in p1 with its outputs driven
# apart and its inputs held: the charge on the inputs is what the top-plate path puts on Cs's
# top plates per volt of output.
_CAPACITORS = """
.include "{root}/spice/pulmira.spice"
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vmid mid 0 {{vcm}}
vrn vrefn 0 {{vrefn}}
vrp vrefp 0 {{vrefp}}
vdrive_ci drive_ci 0 dc {{vcm}} ac 1
vdrive_cs drive_cs 0 dc {{vcm}} ac 1
vplus plus 0 dc {{vcm}} ac 1
vminus minus 0 dc {{vcm}} ac 1 180

* CI1, CI2: phases low, output driven
xci1 mid mid drive_ci mid 0 high 0 high 0 high 0 high 0 high vrefp vrefn mid mid vdd 0 sum_ci1 mid mid mid mid integ1_core
vsum_ci1 sum_ci1 0 {{vcm}}
xci2 mid mid drive_ci mid sum_ci2 mid 0 high 0 high 0 high 0 high 0 high vrefp vrefn mid vdd 0 integ2_network
vsum_ci2 sum_ci2 0 {{vcm}}

* Cs1, Cs2: p2, p2d and d high, both references driven
xcs1 mid mid mid mid high 0 0 high 0 high high 0 high 0 drive_cs drive_cs mid mid vdd 0 sum_cs1 mid mid mid mid integ1_core
vsum_cs1 sum_cs1 0 {{vcm}}
xcs2 mid mid mid mid sum_cs2 mid high 0 0 high 0 high high 0 high 0 drive_cs drive_cs mid vdd 0 integ2_network
vsum_cs2 sum_cs2 0 {{vcm}}
{phases}
* top-plate paths: p1, outputs driven apart, inputs held
xtop1 in1p in1n plus minus high 0 high 0 high 0 0 high 0 high vrefp vrefn mid mid vdd 0 mid mid mid mid mid integ1_core
vin1p in1p 0 {{vcm}}
vin1n in1n 0 {{vcm}}
xtop2 in2p in2n plus minus mid mid high 0 high 0 high 0 0 high 0 high vrefp vrefn mid vdd 0 integ2_network
vin2p in2p 0 {{vcm}}
vin2n in2n 0 {{vcm}}
"""

# p1 p1b p1d p1db p2 p2b p2d p2db for each reading of the summing nodes
PHASES = {"open": "0 high 0 high 0 high 0 high", "p1": "high 0 high 0 0 high 0 high", "p2": "0 high 0 high high 0 high 0"}


def _phase_instances():
    lines = []
    for phase, levels in PHASES.items():
        lines += [f"* summing nodes, {phase}",
                  f"x{phase}1 mid mid mid mid high 0 {levels} vrefp vrefn mid mid vdd 0 s1p_{phase} s1n_{phase} "
                  f"s1p_{phase} s1n_{phase} mid integ1_core",
                  f"v{phase}1p s1p_{phase} 0 dc {{vcm}} ac 1", f"v{phase}1n s1n_{phase} 0 dc {{vcm}} ac 1 180",
                  f"x{phase}2 mid mid mid mid s2p_{phase} s2n_{phase} high 0 {levels} vrefp vrefn mid vdd 0 integ2_network",
                  f"v{phase}2p s2p_{phase} 0 dc {{vcm}} ac 1", f"v{phase}2n s2n_{phase} 0 dc {{vcm}} ac 1 180"]
    return "\n".join(lines).replace("{", "{{").replace("}", "}}") + "\n"


READINGS = ["ci1", "ci2", "cs1", "cs2"] + [f"sum{stage}_{phase}" for stage in (1, 2) for phase in PHASES] + ["top1", "top2"]


def capacitor_deck():
    # A source's current is negative into a capacitor that it drives, and each pair is read as
    # half the difference of its two currents, so a reading is the capacitance on one side.
    omega = "(2*pi*100e3)"
    control = [".control", "ac lin 1 100k 100k"]
    control += [f"let {name} = abs(imag(i(vsum_{name})))/{omega}" for name in ("ci1", "ci2", "cs1", "cs2")]
    control += [f"let sum{stage}_{phase} = -imag(i(v{phase}{stage}p) - i(v{phase}{stage}n))/(2*{omega})"
                for stage in (1, 2) for phase in PHASES]
    control += [f"let top{stage} = imag(i(vin{stage}p) - i(vin{stage}n))/(2*{omega})" for stage in (1, 2)]
    control += [f"print {' '.join(READINGS[:8])}", f"print {' '.join(READINGS[8:])}", ".endc", ".end", ""]
    from . import spice
    return "\n".join(["* capacitors of both integrators at this corner", spice.netlist(ROOT, CELLS),
                      _CAPACITORS.format(root=ROOT, phases=_phase_instances()), spice.header(), *control])


CELLS = ["amp", "cmfb", "cmbias", "tgate", "tgate_wide", "tgate_small", "clkgen", "preamp", "latch", "srlatch", "integ1_core"]


def capacitors(folder):
    """The netlist's capacitors at this corner, in farads: Cs1, CI1, Cs2 and CI2, and for each
    stage the capacitance that p1 and p2 switch onto its summing nodes besides Cs (switchedN_p1,
    switchedN_p2) and the top-plate path's charge on Cs per volt of output in p1 (couplingN)."""
    from . import spice
    log = spice.run(capacitor_deck(), folder, "capacitors", minutes=5)
    return read_capacitors(log)


def read_capacitors(log):
    readings = {}
    for name in READINGS:
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise measure.MeasureError(f"the capacitor run printed no {name}")
        try:
            readings[name] = float(found.group(1))
        except ValueError:
            raise measure.MeasureError(f"the capacitor run printed {name} = {found.group(1)}") from None
    caps = {name: readings[name] for name in ("cs1", "ci1", "cs2", "ci2")}
    for name, value in caps.items():
        if not 1e-13 < value < 1e-10:
            raise measure.MeasureError(f"{name} of {value:g} F is not a capacitor of this design")
    for stage in (1, 2):
        ci, cs = caps[f"ci{stage}"], caps[f"cs{stage}"]
        opened = readings[f"sum{stage}_open"]
        if not ci < opened < 2 * ci:
            raise measure.MeasureError(f"stage {stage}: the open summing nodes read {opened:g} F against CI of {ci:g} F")
        found = {"p1": readings[f"sum{stage}_p1"] - opened, "p2": readings[f"sum{stage}_p2"] - opened - cs}
        found["coupling"] = readings[f"top{stage}"]

        # A reading below zero by more than a hundredth of CI is no capacitor, so the run or
        # the netlist is wrong.
        for name, value in found.items():
            if name != "coupling" and value < -0.01 * ci:
                raise measure.MeasureError(f"stage {stage}: {name} takes {value:g} F off the summing nodes")
            if abs(value) > ci:
                raise measure.MeasureError(f"stage {stage}: {name} reads {value:g} F, more than CI")
        caps[f"switched{stage}_p1"], caps[f"switched{stage}_p2"] = found["p1"], found["p2"]
        caps[f"coupling{stage}"] = found["coupling"]
        caps[f"fixed{stage}"] = opened - ci
    return caps
