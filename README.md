# Pulmira

Pulmira is a second-order discrete-time sigma-delta modulator for the always-on audio and sensor
input of a low-power microcontroller, on IHP SG13G2 with sg13_lv devices. It converts a 10 kHz band
at 2.56 MHz (OSR 128) from a 1.2 V supply (1.14 V to 1.26 V, -20 °C to 85 °C) and delivers a
one-bit stream. The loop is CIFB, single-loop and single-bit. Both integrators use a self-biased
fully differential inverter amplifier with switched-capacitor common-mode feedback, which is what
sets this design apart from an OTA-based one. Decimation runs in the microcontroller.

```
 clk ──► clkgen ──► p1 p1d p2 p2d (and complements) to every switch
                                                                         d
 inp ─┐   ┌──── integ1 ────┐   ┌──── integ2 ────┐   ┌──── quant ─────┐   db
      ├──►│ Cs1 2p  CI1 10p├──►│ Cs2 1p CI2 2.5p├──►│ preamp, latch, ├──►──┬──►
 inn ─┘   │ amp + cmfb     │   │ amp + cmfb     │   │ SR latch       │     │
          └───────▲────────┘   └───────▲────────┘   └────────────────┘     │
                  └── DAC (vrefp/vrefn) ◄── DAC (vrefp/vrefn) ◄────────────┘
```

## Results

All figures below come from the `signoff run signoff/pulmira.toml` that `.ci/run` made on a clean
clone of this tree, of the schematic netlists with estimated wire loads. Nothing is drawn or extracted yet, and the real-number model
is not built, so no figure is from the model.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| convert_tt, decoded DC error at +-0.3 FS | 0.02 FS | 0.0119 | | | met |
| convert, decoded DC error at every corner | 0.02 FS | 0.0119 | 0.0271 | 0.0114 | open (slow) |
| cm, output common mode through the conversion | 60 mV | 2.3 | 8.2 | 6.6 | met |
| cm_mismatch, five fixed-seed samples at tt | 60 mV | 16.8 worst | | | met |
| power, supply and references at tt | 40 uW | 34.8 | (17.3) | (48.2) | met |
| gain1, first amplifier's DC gain | 30 dB | 38.1 | no figure | 36.9 | open (slow) |
| gain2, second amplifier's DC gain | 30 dB | 38.4 | no figure | 37.3 | open (slow) |
| pm1, first integrator's phase margin | 60 deg | 92.7 | 99.0 | 90.9 | met |
| pm2, second integrator's phase margin | 45 deg | 91.8 | 95.2 | 91.0 | met |
| cmfb, error 20 clocks after a 100 mV step | 5 mV | 0.86 | 0.26 | 0.40 | met |
| startup, clocks from rail 0 / rail 1 | 64 | 2 / 13 | 3 / 10 | 5 / 9 | met |
| switch, Cs1 sampling residual at slow | -80 dB | | -97.3 | | met |
| noise, in-band input-referred at 85 C (estimate) | 20 uV | 22.2 | 22.6 | 22.0 | open |
| sndr and agree | 70 dB, 0.01 FS | | | | open (model not built) |

The decoded DC error at typical was 0.0085 to 0.0144 FS in the five mismatch samples. The
clock generator's gaps are 5.1 to 5.4 ns and its delays 1.9 to 2.1 ns at every corner, and the
quantizer decides within 3 ns (own rows in signoff/pulmira.toml). Everything that is not met is
listed, with its reason, in signoff/pending.

One convert run at slow took 310 s to 334 s of CPU on a loaded machine, against the 3 CPU minutes
that the plan allows, and is listed as open. The whole of `.ci/run` took 24 minutes on 8 cores
(1442 s wall, 9122 s of CPU), so a 2-core machine needs about 80 minutes.

## Getting started

Everything is set up and run by two commands on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and runs the whole modulator on transistors at the typical corner for din = +0.3 and -0.3 of full scale, side by side, printing progress and the decoded values |
| `make test` | builds the netlists and runs the Python tests (`python3 -m pytest -q tests`) |
| `make layout` | draws the first integrator's core (layout/integ1.tcl) in Magic into build/layout, and writes its LVS schematic |
| `make png` | renders doc/integ1_layout.png from the drawn core |
| `make crossings` | runs the shortest benches at the crossing corners of benches/crossings.toml and writes doc/crossings.rst |
| `python3 benches/power.py` | power at typical by block, from one supply a block |

`bash .ci/run` does what CI does: it installs the Python packages into build/venv, builds the netlists
and the layout, runs the tests and then `signoff run` on every configuration in signoff/, after
printing signoff/pending.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout (for the layout picture), Python 3.11 with numpy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. `signoff` is our sign-off: it runs the
benches at the typical, slow and fast corners and in mismatch, holds every figure to the
specification, and plants the faults listed in signoff/pulmira.toml. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is the one list of what is not met yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: amp, cmfb, cmbias, tgate, tgate_wide, clkgen, preamp, latch, srlatch |
| spice/ | hand-written levels above them: integ1_core (the drawn core), integ1, integ2, quant, pulmira |
| layout/ | the Magic script that draws integ1_core, and the script of its picture |
| benches/ | sign-off decks and the Python drivers of the command benches |
| pulmira/ | measurements (decoder, SNDR, common mode, power) and bench reductions |
| tests/ | pytest tests, with our own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configurations (pulmira, and integ1 for the drawn core), the locked limits and the pending list |
| doc/ | design notes, the design review table and the record of design failures |
