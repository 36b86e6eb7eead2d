#!/usr/bin/env python3
"""convert bench: decoded DC error, output common mode and power of the whole modulator."""

import argparse
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pulmira import benches, measure, model, spice  # noqa: E402

PERIOD = 390.625e-9
SETTLE, TAPS = 64, 128
CELLS = ["amp", "cmfb", "cmbias", "tgate", "tgate_wide", "tgate_small", "clkgen", "preamp", "latch", "srlatch", "integ1_core"]
VECTORS = ["v(d)", "v(db)", "v(xdut.p1)", "v(xdut.p2)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)",
           "v(vdd)", "i(vdd)", "v(vrps)", "i(vrp)", "v(vrns)", "i(vrn)", "v(vcms)", "i(vcm)",
           "v(inp)", "v(inn)", "v(xdut.xint1.xp)", "v(xdut.xint1.xn)", "v(xdut.xint2.xp)", "v(xdut.xint2.xn)"]
PROGRESS = re.compile(r"Reference value\s*:\s*(\S+)")


def _body(path):
    """A plain deck without its title line, with its includes made absolute."""
    lines = path.read_text().split("\n")[1:]
    return "\n".join(re.sub(r'^(\.include\s+)"?([^"\s/][^"\s]*)"?', lambda match: f'{match[1]}"{path.parent / match[2]}"', line)
                     for line in lines)


# The fixture's guard covers the latch's regeneration only. A run that still stops there is run
# again with this second source, whose corners every nanosecond for 21 ns after both clock edges
# are the guard that the first whole-modulator runs needed.
FULL_GUARD = ("vguard_full guard_full 0 pwl(0 0 "
              + " ".join(f"{{{edge}{index}n}} {index % 2}" for edge in ("", "tper/2+") for index in range(1, 22))
              + " {tper} 0 r=0)\nrguard_full guard_full 0 1k")

# A run that stops with the full guard too gets a breakpoint every 0.25 ns from 2 ns to 16 ns after
# each rising edge as well, which the 8192-clock tones have always run through.
FINE_GUARD = ("vguard_fine guard_fine 0 pwl(0 0 "
              + " ".join(f"{{tper/2+{2 + index / 4:g}n}} {index % 2}" for index in range(57))
              + " {tper} 0 r=0)\nrguard_fine guard_fine 0 1k")


def deck(din, clocks, full=False, inputs=None, pulses=0, stop=None, name="convert", vectors=VECTORS):
    """The convert deck, or with `inputs` in place of its two DC input sources, `pulses` clock
    pulses before the clock stops in p2 (0 runs it to the end) and `stop` as the run's length."""
    stop = stop or (clocks + 1.25) * PERIOD
    body = _body(ROOT / "benches/convert.sp")
    if inputs:
        body, count = re.subn(r"(?m)^vip .*\nvin .*$", inputs, body)
        if count != 1:
            raise measure.MeasureError("benches/convert.sp has no vip and vin lines to replace")
    # the corner's header goes last, so that its parameters override the deck's defaults
    return "\n".join([
        f"* {name}, din = {din}",
        spice.netlist(ROOT, CELLS),
        body,
        f".param din={din} clocks={pulses}",
        *([FULL_GUARD] if full else []),
        *([FINE_GUARD] if full == "fine" else []),
        spice.header(),
        ".control",
        "save " + " ".join(vectors),
        f"tran 20n {stop:.6g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        # steps after the timestep guard's breakpoints can be shorter than 0.1 ps
        "set numdgt=15",
        f"wrdata {name}.dat " + " ".join(vectors),
        ".endc",
        ".end", ""])


def decisions(data, clocks, vdd):
    """The strobes and the bit of each of the first `clocks` strobes, read in the middle of the
    next p2, refused where a decision goes against the second integrator."""
    time = data["time"]
    strobes = benches.strobes(time, data["v(xdut.p1)"], vdd)
    if strobes.size < clocks + 1:
        raise measure.MeasureError(f"only {strobes.size} strobes in the record, {clocks + 1} needed")
    strobes = strobes[:clocks + 1]
    at = strobes[:clocks] + 0.75 * PERIOD
    bits = measure.bits_from_levels(measure.sample(time, data["v(d)"], at), measure.sample(time, data["v(db)"], at), vdd)

    # A time step that skips the latch's regeneration can decide against the second integrator.
    v2 = measure.sample(time, data["v(xdut.o2p)"] - data["v(xdut.o2n)"], strobes[:clocks] - 1e-9)
    wrong = benches.wrong_decisions(v2, bits)
    if wrong.size:
        raise measure.MeasureError(f"{wrong.size} of {clocks} strobes decide against v2, the first at "
                                   f"{strobes[wrong[0]] * 1e6:.3f} us with v2 = {v2[wrong[0]] * 1e3:+.0f} mV")
    return strobes, bits


def reduce(data, din, vdd, clocks=SETTLE + TAPS):
    """err_fs, cm_mv and power_uw of one run, from its waveforms."""
    time = data["time"]
    strobes, bits = decisions(data, clocks, vdd)
    decoded = measure.sinc2_decode(bits, settle=SETTLE, taps=TAPS)

    # common mode 1 ns before each phase ends, over the decoded window, once the
    # 64 settling clocks that the startup row allows are over
    ends = np.concatenate([benches.edges(time, data["v(xdut.p1)"], vdd, rising=False),
                           benches.edges(time, data["v(xdut.p2)"], vdd, rising=False)])
    ends = np.sort(ends[(ends > strobes[SETTLE]) & (ends < strobes[clocks])]) - 1e-9
    outputs = [(data[f"v(xdut.o{stage}p)"], data[f"v(xdut.o{stage}n)"]) for stage in (1, 2)]
    cm = measure.worst_common_mode([measure.sample(time, p, ends) for p, _ in outputs],
                                   [measure.sample(time, n, ends) for _, n in outputs])

    # power over the decoded window
    terms = [(data[f"v({node})"], data[f"i({source})"]) for node, source in
             (("vdd", "vdd"), ("vrps", "vrp"), ("vrns", "vrn"), ("vcms", "vcm"))]
    power = measure.average_power(time, terms, strobes[SETTLE], strobes[clocks])
    return {"decoded_fs": decoded, "err_fs": abs(decoded - din), "cm_mv": cm, "power_uw": power * 1e6}


class FitError(measure.MeasureError):
    """The model's parameters could not be fitted at this corner."""


def against_model(din, decoded, folder):
    """The model at the same corner and din, decoded the same way, on the parameters that the
    model bench's own runs give at this corner. Those runs are made here, in folder/model, or
    copied from the same deck's run that another bench of this sign-off run made first
    (parameters.transient), and none of them is the record that the model is compared with."""
    # imported here because parameters imports this module
    import parameters

    folder = Path(folder) / "model"
    try:
        parameters.run(folder)
    except spice.SimulationError:
        raise
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    bits = model.simulate(folder / "params.txt", np.full(SETTLE + TAPS, din), seed=1, folder=folder)
    decoded_model = measure.sinc2_decode(bits, settle=SETTLE, taps=TAPS)
    return {"model_fs": decoded_model, "diff_fs": abs(decoded_model - decoded)}


def compared(din, decoded, folder):
    """against_model, or where the model's parameters cannot be fitted, a diff_fs of one full
    scale, which fails the agreement row, with the reason in model_failed.txt. A circuit fault
    that runs the loop away can leave no model to fit, and the transistors' own figures must still
    be printed for it to be caught. A simulation that fails still fails the run."""
    try:
        return against_model(din, decoded, folder)
    except FitError as error:
        (Path(folder) / "model_failed.txt").write_text(f"{error}\n")
        return {"diff_fs": 1.0}


def by_hand(inputs, root=ROOT / "build/convert", say=print, every=0.1, input_cm=None):
    """Runs one deck for each din side by side, reporting starts, progress and ends, and returns
    the figures of each run by din. input_cm moves the input common mode off vcm, in V."""
    lock = threading.Lock()
    results = {}
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    sources = None
    if input_cm is not None:
        sources = f"vip ips 0 {{{input_cm:g} + 0.3*din}}\nvin ins 0 {{{input_cm:g} - 0.3*din}}"

    def report(text):
        with lock:
            say(text, flush=True)

    def one(din):
        folder = Path(root) / ("plus" if din >= 0 else "minus")
        name = f"din = {din:+g}"
        try:
            cpu = retried(lambda full: watch(deck(din, SETTLE + TAPS, full, inputs=sources), folder,
                                              lambda text: report(f"{name}: {text}"), every),
                          folder, lambda text: report(f"{name}: {text}"))
            data = measure.read_wrdata(folder / "convert.dat", VECTORS)
            results[din] = reduce(data, din, vdd)
            results[din].update(compared(din, results[din]["decoded_fs"], folder))
            report(f"{name}: done in {cpu:.0f} s of CPU")
        except measure.MeasureError as error:
            results[din] = error
            report(f"{name}: failed, {error}")

    threads = [threading.Thread(target=one, args=(din,)) for din in inputs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


def view(corner="tt", folder=ROOT / "build/convert", say=print):
    """Sets up a run by hand on the view that sign-off simulates, unless the environment already
    names one (the records' runs), and says which view it is."""
    if os.environ.get("SIGNOFF_NETLIST"):
        if not os.environ.get("SIGNOFF_HEADER"):
            raise measure.MeasureError("SIGNOFF_NETLIST is given without SIGNOFF_HEADER")
        if corner != "tt":
            raise measure.MeasureError("SIGNOFF_NETLIST and SIGNOFF_HEADER name the view, so give no corner with them")
        say(f"convert: cells of {os.environ['SIGNOFF_NETLIST']}, header {os.environ['SIGNOFF_HEADER']}", flush=True)
        return
    os.environ.update(spice.signed_off_view(ROOT, CELLS, corner, folder))
    drawn = ", ".join(f"build/extracted/{cell}.spice" for cell in spice.drawn(ROOT))
    say(f"convert: {corner} corner on transistors, drawn cells extracted from their layout ({drawn}), "
        "the rest as schematics", flush=True)


def retried(run, folder, report, steps=(False, True, "fine")):
    """run(False), and again with each further guard in steps while ngspice stops with "timestep
    too small". Each stopped run's log is kept as convert_first.log, convert_second.log and so on,
    and report() gets a note of each rerun. Any other failure, or the last step's, is raised."""
    names = ["first", "second", "third", "fourth"]
    for index, guard in enumerate(steps):
        try:
            return run(guard)
        except measure.MeasureError as error:
            if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                raise
            log = Path(folder) / "convert.log"
            if log.exists():
                log.replace(Path(folder) / f"convert_{names[index]}.log")
            report(f"the run stopped with timestep too small, so it is run again with a finer guard: {error}")


def watch(text, folder, report, every=0.1, minutes=30):
    """Runs ngspice on one deck as spice.run does, reporting the simulated time at each further
    share 'every' of the run, and returns the run's CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "convert.sp").write_text(text)
    if "SPICE_USERINIT_DIR" not in os.environ:
        spice._spiceinit(folder)
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
    report(f"started in {folder}, {stop * 1e6:.1f} us to simulate")
    try:
        process = subprocess.Popen(["ngspice", "-b", "convert.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise spice.SimulationError("ngspice is not installed") from None
    timer = threading.Timer(minutes * 60, process.kill)
    timer.start()

    # ngspice ends each progress line with a carriage return
    output, rest, shown = [], b"", 0.0
    while chunk := process.stdout.read1(4096):
        output.append(chunk)
        *lines, rest = re.split(rb"[\r\n]", rest + chunk)
        for line in lines:
            found = PROGRESS.search(line.decode(errors="replace"))
            if found and float(found[1]) >= shown + every * stop:
                shown = float(found[1])
                report(f"{shown * 1e6:.1f} of {stop * 1e6:.1f} us")
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    timed_out = not timer.is_alive()
    timer.cancel()

    log = b"".join(output).decode(errors="replace")
    (folder / "convert.log").write_text(log)
    if timed_out:
        raise spice.SimulationError(f"ngspice ran past {minutes} minutes on {folder / 'convert.sp'}")
    found = spice._FATAL.search(log)
    if process.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {process.returncode}"
        raise spice.SimulationError(f"ngspice failed on {folder / 'convert.sp'}: {reason}; see {folder / 'convert.log'}")
    return usage.ru_utime + usage.ru_stime


def main():
    # the sign-off tool runs one din in its own folder, a run by hand takes its inputs as arguments
    if "SIGNOFF_DIR" in os.environ:
        din = float(os.environ.get("SIGNOFF_DIN", "0.3"))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        folder = Path(os.environ["SIGNOFF_DIR"])
        # the sign-off tool refuses any line besides the figures, so the rerun's note goes to a file
        retried(lambda full: spice.run(deck(din, SETTLE + TAPS, full), folder, "convert"), folder,
                lambda text: (folder / "convert_rerun.txt").write_text(text + "\n"))
        data = measure.read_wrdata(folder / "convert.dat", VECTORS)
        figures = reduce(data, din, vdd)

        # A mismatch sample is judged on the common mode alone, so it leaves out the model and
        # its parameter runs. Every corner run compares.
        if not os.environ.get("SIGNOFF_SEED"):
            figures.update(compared(din, figures["decoded_fs"], folder))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    parser = argparse.ArgumentParser(description="convert by hand, both inputs side by side")
    parser.add_argument("inputs", nargs="*", type=float, default=[0.3], help="din, as a share of full scale")
    parser.add_argument("--corner", default="tt", help="a corner of signoff/pulmira.limits.toml")
    parser.add_argument("--input-cm", type=float, help="input common mode in V, vcm if not given")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/convert")
    arguments = parser.parse_args()
    inputs = arguments.inputs
    if len(set(value >= 0 for value in inputs)) != len(inputs):
        raise measure.MeasureError("give at most one din of each sign, since each sign has its own folder")
    view(arguments.corner, arguments.folder)
    results = by_hand(inputs, root=arguments.folder, input_cm=arguments.input_cm)
    failed = False
    for din in inputs:
        print(f"din = {din:+g}")
        if isinstance(results[din], Exception):
            print(f"  failed: {results[din]}")
            failed = True
            continue
        for name, value in results[din].items():
            print(f"  {name} = {value:.6g}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"convert: {error}")
