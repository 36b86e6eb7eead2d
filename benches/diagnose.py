#!/usr/bin/env python3
"""Diagnostic outside the product and the sign-off: short coherent transistor tones, with ideal amplifiers or a half clock swapped into the deck."""

import argparse
import math
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
import tone  # noqa: E402
from pulmira import measure  # noqa: E402

FS, BAND = tone.FS, tone.BAND
SETTLE, CLOCKS = tone.SETTLE, 4320
CYCLES, AMPLITUDE = 3, 0.5
VARIANTS = ["baseline", "ideal1", "ideal2", "halfclock"]

# A record ranks designs only where the ideal loop itself reads clean on it, since short
# coherent tones carry the loop's own pattern into the band and onto the harmonics.
IDEAL_SNDR_DB, IDEAL_HD3_DBC = 80.0, -85.0

# Cs1 samples the input as p1 falls, one clock after the deck starts (1.003 periods in a convert
# run at tt), so the ideal loop takes its n-th input one clock later than the model's tone does.
DELAY = 1
PHASES = 16

# Voltage sources stand in for the amplifier, so its output has no current limit and no settling.
# The output common mode is held at vcm from a source of its own, to keep the fixture's vcm pin
# free of the amplifier's current.
IDEAL_AMP = """\
.subckt ideal_amp inp inn outp outn gain=1e4
* inverting from inp to outp, like the units it stands in for
vmid mid 0 {vcm}
eoutp outp mid inn inp {gain/2}
eoutn outn mid inp inn {gain/2}
.ends ideal_amp"""

INCLUDE = re.compile(r'(?m)^\.include\s+"?([^"\s]+)"?[ \t]*$')


def expand(text, folder):
    """The deck with every include of the project's spice/ and benches/ folders written out in
    place, so that the integrators can be edited in the deck text alone."""
    def one(match):
        path = Path(match[1])
        path = (path if path.is_absolute() else Path(folder) / path).resolve()
        if not any(path.is_relative_to(ROOT / part) for part in ("spice", "benches")):
            return match[0]
        if not path.exists():
            raise measure.MeasureError(f"the deck includes {path}, which is missing")
        return f"* {path.relative_to(ROOT)}\n" + expand(path.read_text(), path.parent).rstrip("\n")
    return INCLUDE.sub(one, text)


def substitute(text, pattern, replacement, count, what):
    text, found = re.subn(pattern, replacement, text)
    if found != count:
        raise measure.MeasureError(f"{what}: {found} matches in the deck, {count} expected")
    return text


def deck(variant="baseline", clocks=SETTLE + CLOCKS, frequency=None, amplitude=AMPLITUDE, gain=1e4):
    """The tone deck of benches/tone.py with the fine guard, changed for one variant."""
    if variant not in VARIANTS:
        raise measure.MeasureError(f"variant {variant!r} is not one of {', '.join(VARIANTS)}")
    period = convert.PERIOD * (2 if variant == "halfclock" else 1)
    frequency = frequency or CYCLES / (CLOCKS * period)
    text = tone.deck(clocks, "fine", amplitude, frequency)
    text = expand(text, ROOT / "benches")

    if variant == "ideal1":
        # The three units stay in the extracted core with their inputs on the summing nodes, so
        # the nodes keep their load, and the ideal outputs take up whatever current they give.
        text = substitute(text, r"(?m)^\.ends integ1$", f"xideal xp xn outp outn ideal_amp gain={gain:g}\n.ends integ1",
                          1, "the end of integ1")
    elif variant == "ideal2":
        text = substitute(text, r"(?m)^xamp1 xn xp outp outn cm vdd vss amp$",
                          f"xideal xp xn outp outn ideal_amp gain={gain:g}", 1, "the second integrator's unit")
    elif variant == "halfclock":
        text = substitute(text, r"(?m)^\.control$", f".param tper={period * 1e9:.6g}n\n.control", 1, "the control block")
        text = substitute(text, r"(?m)^tran (\S+) \S+ uic$", rf"tran \g<1> {(clocks + 1.25) * period:.6g} uic", 1,
                          "the tran line")
    if variant.startswith("ideal"):
        text = substitute(text, r"(?m)^\.control$", f"{IDEAL_AMP}\n.control", 1, "the control block")
    return text.replace("* tone,", f"* diagnose {variant}, tone,", 1)


def header_vdd(path):
    found = re.findall(r"(?m)^\.param vdd=(\S+)", Path(path).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{path} sets vdd {len(found)} times, once expected")
    return float(found[0])


def tone_figures(values, tone_hz, fs=FS, band=BAND):
    """SNDR, SNR without harmonics and each in-band harmonic in dBc of a coherent tone, Hann window.

    A coherent tone falls in three bins of a periodic Hann window, its centre bin A N/4 and its
    neighbours half that with the opposite sign. Each tone's complex amplitude is read from its
    centre bin, which no other harmonic reaches when the tone lies in bin 2 or higher, and its
    three bins are taken off the spectrum. Bins 0 and 1 hold the DC's own leakage and are not
    counted, so the band runs from bin 2 to its edge.

    Taking a tone off also takes off the noise in its centre bin and part of the noise beside it.
    The noise floor is the power left over the bins' remaining share of white noise, and that
    floor fills the share taken off. With few bins in the band (a tone in bin 2 of 2048 leaves
    under one bin's worth once four harmonics are off), the SNR is a coarse estimate.
    """
    values = np.asarray(values, dtype=float) if np.ndim(values) == 1 else None
    if values is None or values.size < 1024 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the sequence must be one-dimensional, finite and at least 1024 samples long")
    count = values.size
    position = tone_hz * count / fs
    base = round(position)
    if abs(position - base) > 1e-6:
        raise measure.MeasureError(f"tone {tone_hz:g} Hz is not a whole number of cycles in {count} samples")
    edge = int(math.floor(band * count / fs + 1e-9))
    if not 2 <= base <= edge:
        raise measure.MeasureError(f"tone {tone_hz:g} Hz lies in bin {base}, outside bins 2 to {edge}")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(values * window)[:edge + 3]
    orders = list(range(1, edge // base + 1))
    centres = {order: spectrum[order * base] for order in orders}
    if centres[1] == 0:
        raise measure.MeasureError("no signal in the tone's bin")

    # Hann as a kernel on the unwindowed bins, column j standing for bin j - 1
    size = edge + 3
    kernel = np.zeros((size, size + 2))
    for row in range(size):
        kernel[row, row:row + 3] = (-0.25, 0.5, -0.25)
    pattern = np.array([-0.5, 1.0, -0.5])

    def taken_off(taken):
        """Power left in the band and the band's remaining share of white noise, in bins."""
        residual, operator = spectrum.copy(), np.eye(size)
        for order in taken:
            middle = order * base
            residual[middle - 1:middle + 2] -= centres[order] * pattern
            # every centre is read before any tone is taken off, so the removals add up
            operator[middle - 1:middle + 2, middle] -= pattern
        share = np.sum((operator @ kernel) ** 2, axis=1) / np.sum(kernel[0] ** 2)
        return float(np.sum(np.abs(residual[2:edge + 1]) ** 2)), float(np.sum(share[2:edge + 1]))

    bins = edge - 1
    left, share = taken_off(orders)
    if share < 0.1:
        raise measure.MeasureError(f"{len(orders)} tones leave no noise to read in {bins} bins")
    floor = left / share
    distorted, distorted_share = taken_off([1])

    # a tone's three bins hold 1.5 times its centre bin's power
    signal = 1.5 * abs(centres[1]) ** 2
    figures = {"sndr_db": 10 * math.log10(signal / (distorted + floor * (bins - distorted_share))),
               "snr_db": 10 * math.log10(signal / (floor * bins))}
    for order in orders[1:]:
        ratio = abs(centres[order]) / abs(centres[1])
        figures[f"hd{order}_dbc"] = 20 * math.log10(ratio) if ratio > 0 else -math.inf
    return figures


def ideal_bits(clocks, tone_hz, amplitude=AMPLITUDE, settle=SETTLE, delay=DELAY):
    """Bits of the architecture's difference equation on a record's own tone, after its settling
    clocks. tone_hz is at the clock's own rate."""
    instants = (np.arange(settle + clocks) + delay) / FS
    return measure.ideal_modulator(amplitude * np.sin(2 * np.pi * tone_hz * instants))[settle:]


def ideal_figures(clocks, tone_hz, amplitude=AMPLITUDE, settle=SETTLE, delay=DELAY):
    return tone_figures(ideal_bits(clocks, tone_hz, amplitude, settle, delay), tone_hz)


def ideal_spread(clocks, tone_hz, amplitude=AMPLITUDE, settle=SETTLE, delay=DELAY):
    """Lowest and highest SNDR and HD3 of the ideal loop over sampling instants spread across one
    clock around delay. A single instant gives one draw of the loop's pattern, and a few
    nanoseconds move it by several dB."""
    figures = [ideal_figures(clocks, tone_hz, amplitude, settle, delay + (step + 0.5) / PHASES - 0.5)
               for step in range(PHASES)]
    return {name: (min(row[name] for row in figures), max(row[name] for row in figures))
            for name in ("sndr_db", "hd3_dbc")}


def check_ideal(ideal, what):
    """Refuses a record on which the ideal loop misses the bounds."""
    if "hd3_dbc" not in ideal:
        raise measure.MeasureError(f"{what}: the third harmonic lies outside the band, so the record cannot rank designs")
    if ideal["sndr_db"] < IDEAL_SNDR_DB or ideal["hd3_dbc"] > IDEAL_HD3_DBC:
        raise measure.MeasureError(f"{what}: the ideal loop reads {ideal['sndr_db']:.2f} dB and {ideal['hd3_dbc']:.2f} dBc "
                                   f"on this record, and a record that ranks designs needs at least "
                                   f"{IDEAL_SNDR_DB:g} dB and at most {IDEAL_HD3_DBC:g} dBc")


def report_line(figures):
    return ", ".join(f"{name} = {value:.2f}" for name, value in figures.items())


def pair(figures):
    return {name: figures[name] for name in ("sndr_db", "hd3_dbc") if name in figures}


def comparison(figures, ideal, model=None):
    """The record's figures, then the ideal loop's and the model's on the same record, each with
    the record's difference from it."""
    parts = [report_line(figures), f"ideal {report_line(pair(ideal))}",
             "record - ideal " + report_line({name: figures[name] - value for name, value in pair(ideal).items()})]
    if model is not None:
        parts += [f"model {report_line(pair(model))}",
                  "record - model " + report_line({name: figures[name] - value for name, value in pair(model).items()})]
    return "; ".join(parts)


def spread_line(spread):
    return (f"ideal loop over {PHASES} sampling instants across one clock: "
            + ", ".join(f"{name} {low:.2f} to {high:.2f}" for name, (low, high) in spread.items()))


def run(variant, folder, clocks, gain, minutes, cycles=CYCLES, model_path=None):
    """One variant at the corner of SIGNOFF_HEADER: runs the deck, writes bits.txt and figures.txt."""
    # the tone's bin at the clock's own rate, so the half clock reads as the others do
    tone_hz = cycles * FS / clocks
    ideal = ideal_figures(clocks, tone_hz)
    check_ideal(ideal, f"{clocks} clocks with {cycles} cycles")
    model = tone_figures(tone.read_bits(model_path, clocks), tone_hz) if model_path else None
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if not os.environ.get(name) or not Path(os.environ[name]).exists():
            raise measure.MeasureError(f"{name} must name the cells and the header, without its din line, "
                                       "of a sign-off convert run at the corner to diagnose")
    vdd = header_vdd(os.environ["SIGNOFF_HEADER"])
    folder = Path(folder)
    period = convert.PERIOD * (2 if variant == "halfclock" else 1)
    frequency = cycles / (clocks * period)

    def say(text):
        print(f"{clock.strftime('%H:%M:%S')} diagnose {variant}: {text}", flush=True)

    text = deck(variant, SETTLE + clocks, frequency, AMPLITUDE, gain)
    cpu = convert.watch(text, folder, say, 0.05, minutes)
    data = measure.read_wrdata(folder / "convert.dat", tone.VECTORS)
    bits = tone.decisions(data, SETTLE + clocks, vdd)[SETTLE:]
    tone.write_bits(folder / "bits.txt", bits, f"{clocks} decisions after {SETTLE} settling clocks, {variant}")

    figures = tone_figures(bits, tone_hz)
    lines = [f"variant = {variant}", f"clocks = {clocks}", f"settle = {SETTLE}", f"cycles = {cycles}",
             f"amplitude = {AMPLITUDE}", f"frequency_hz = {frequency:.6g}", f"gain = {gain:g}", f"cpu_s = {cpu:.0f}",
             f"netlist = {os.environ['SIGNOFF_NETLIST']}", f"header = {os.environ['SIGNOFF_HEADER']}",
             *(f"{name} = {value:.2f}" for name, value in figures.items()),
             *(f"ideal_{name} = {value:.2f}" for name, value in pair(ideal).items())]
    if model is not None:
        lines += [f"model = {model_path}", *(f"model_{name} = {value:.2f}" for name, value in pair(model).items())]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    say(f"{comparison(figures, ideal, model)} over {clocks} clocks, {cpu:.0f} s of CPU")
    say(spread_line(ideal_spread(clocks, tone_hz)))


def record(path, tone_hz, clocks):
    """Figures of a bits file written by benches/tone.py."""
    bits = tone.read_bits(path, clocks)
    figures = tone_figures(bits, tone_hz)
    # measure.sndr reads tones from bin 4 up, so it can check the figure on the long records
    if tone_hz * clocks / FS >= 4:
        figures["sndr_measure_db"] = measure.sndr(bits, FS, BAND, tone=tone_hz)
    return figures


def reduce(path, tone_hz, clocks, amplitude=AMPLITUDE, settle=SETTLE, model_path=None):
    """The figure lines of a bits file beside the ideal loop on the same record. A record on which
    the ideal loop misses the bounds is still read, since the long records' tone is fixed, and a
    third line says that its SNDR ranks nothing."""
    figures = record(path, tone_hz, clocks)
    model = tone_figures(tone.read_bits(model_path, clocks), tone_hz) if model_path else None
    ideal = ideal_figures(clocks, tone_hz, amplitude, settle)
    print(f"{path}: {comparison(figures, ideal, model)}")
    print(f"{path}: {spread_line(ideal_spread(clocks, tone_hz, amplitude, settle))}", flush=True)
    try:
        check_ideal(ideal, str(path))
    except measure.MeasureError as error:
        print(f"{error}, so only its third harmonic and its difference from the ideal loop rank designs", flush=True)


def show_ideal(clocks, cycles, amplitude=AMPLITUDE, settle=SETTLE, delay=DELAY):
    """The ideal loop alone on a record, refused where it misses the bounds."""
    tone_hz = cycles * FS / clocks
    bits = ideal_bits(clocks, tone_hz, amplitude, settle, delay)
    figures = tone_figures(bits, tone_hz)
    if cycles >= 4:
        figures["sndr_measure_db"] = measure.sndr(bits, FS, BAND, tone=tone_hz)
    what = f"{clocks} clocks at {tone_hz:.6g} Hz, {amplitude:g} of full scale, first sample after {delay:g} clocks"
    print(f"ideal loop, {what}: {report_line(figures)}")
    print(spread_line(ideal_spread(clocks, tone_hz, amplitude, settle, delay)), flush=True)
    check_ideal(figures, what)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    simulate = commands.add_parser("run", help="simulate one variant at the header's corner")
    simulate.add_argument("variant", choices=VARIANTS)
    simulate.add_argument("--folder", type=Path, required=True)
    simulate.add_argument("--clocks", type=int, default=CLOCKS)
    simulate.add_argument("--cycles", type=int, default=CYCLES, help="cycles of the tone in the record")
    simulate.add_argument("--gain", type=float, default=1e4, help="gain of the ideal amplifier")
    simulate.add_argument("--minutes", type=float, default=240)
    simulate.add_argument("--model", type=Path, help="the model's bits file on the same record")
    bits = commands.add_parser("bits", help="figures of a bits file")
    bits.add_argument("path", type=Path)
    bits.add_argument("--tone", type=float, default=tone.FREQUENCY, help="tone in Hz")
    bits.add_argument("--clocks", type=int, default=tone.CLOCKS)
    bits.add_argument("--amplitude", type=float, default=tone.AMPLITUDE, help="tone amplitude in full-scale units")
    bits.add_argument("--settle", type=int, default=tone.SETTLE, help="settling clocks before the record")
    bits.add_argument("--model", type=Path, help="the model's bits file on the same record")
    ideal = commands.add_parser("ideal", help="the ideal loop alone on a record")
    ideal.add_argument("--clocks", type=int, default=CLOCKS)
    ideal.add_argument("--cycles", type=int, default=CYCLES)
    ideal.add_argument("--amplitude", type=float, default=AMPLITUDE)
    ideal.add_argument("--delay", type=float, default=DELAY,
                       help="clocks from the start to the first input sample, 0 at the model's instants")
    arguments = parser.parse_args()

    if arguments.command == "run":
        run(arguments.variant, arguments.folder, arguments.clocks, arguments.gain, arguments.minutes,
            arguments.cycles, arguments.model)
    elif arguments.command == "bits":
        reduce(arguments.path, arguments.tone, arguments.clocks, arguments.amplitude, arguments.settle,
               arguments.model)
    else:
        show_ideal(arguments.clocks, arguments.cycles, arguments.amplitude, delay=arguments.delay)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"diagnose: {error}")
