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

RESULTS_TABLE

## Getting started

Everything is set up and run by two commands on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make convert` | builds the netlists and runs the whole modulator on transistors at the typical corner for din = +0.3 and -0.3 of full scale, printing the decoded values |
| `make test` | builds the netlists and runs the Python tests (`python3 -m pytest -q tests`) |

`bash .ci/run` does what CI does: it installs the Python packages into build/venv, builds, runs the
tests and then `signoff run` on every configuration in signoff/, after printing signoff/pending.

## Tools

The project needs ngspice 45, xschem, Python 3.11 with numpy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. `signoff` is our sign-off: it runs the
benches at the typical, slow and fast corners and in mismatch, holds every figure to the
specification, and plants the faults listed in signoff/pulmira.toml. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is the one list of what is not met yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: amp, cmfb, cmbias, tgate, clkgen, preamp, latch, srlatch |
| spice/ | hand-written levels above them: integ1, integ2, quant, pulmira |
| benches/ | sign-off decks and the Python drivers of the command benches |
| pulmira/ | measurements (decoder, SNDR, common mode, power) and bench reductions |
| tests/ | pytest tests, with our own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and the record of design failures |
