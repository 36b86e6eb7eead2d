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

The figures below come from the clean-clone CI run of 25e6e95 (`bash .ci/run`, one `signoff run` of
each configuration). Every transistor bench simulates the first integrator's core extracted from
its drawn layout (capacitance only), with the rest of the circuit as schematics with estimated wire
loads, so those figures are tagged extracted. The sign-off tool's own table says "on the schematic"
for every row, since it names the rest of the circuit. sndr comes from the real-number model, whose
parameters come from transistor runs of the same corner (extracted), and agree compares that same
model, since convert makes the model bench's parameter runs at its own corner.

| Row | Limit | tt | slow | fast | Tag | Status |
|---|---|---|---|---|---|---|
| convert_tt, decoded DC error at +0.3 / -0.3 FS | 0.02 FS | 0.0041 / 0.0007 |  |  | extracted | met |
| convert, the same at every corner | 0.02 FS | 0.0041 / 0.0007 | 0.0036 / 0.0003 | 0.0036 / 0.0007 | extracted | met |
| sndr, -6 dBFS 2.1875 kHz tone, 65536 clocks | 70 dB | 78.1 | 73.3 | 71.5 | model | met |
| sndr_stretch | 76 dB | 78.1 | 73.3 | 71.5 | model | stretch, missed at slow and fast |
| agree, model against transistors at +0.3 / -0.3 FS | 0.01 FS | 0.0015 / 0 | 0.0005 / 0.0010 | 0.0005 / 0.0005 | model and extracted | met |
| model_fit, worst fit residual over the -70 dBc bound | 1 | 1.63 | 1.42 | 1.47 | model | open |
| cm, output common mode through the conversion | 60 mV | 11.2 / 11.4 | 13.3 / 13.4 | 11.2 / 11.3 | extracted | met |
| power, supply and references at +0.3 / -0.3 FS | 40 uW | 37.8 / 37.8 |  |  | extracted | met |
| cm_mismatch, five fixed-seed samples at tt, both inputs | 60 mV | 15.5 worst of 10 | | | extracted | met |
| gain1, first amplifier's DC gain | 30 dB | 42.9 | 43.6 | 42.0 | extracted | met |
| gain2, second amplifier's DC gain | 30 dB | 42.9 | 43.5 | 41.9 | extracted | met |
| gain1_swing, first amplifier's lowest gain over +-0.44 V | 30 dB | 39.4 | 41.9 | 31.5 | extracted | met |
| gain2_swing, second amplifier's lowest gain over +-0.35 V | 30 dB | 41.2 | 42.7 | 36.9 | extracted | met |
| pm1, first integrator's phase margin | 60 deg | 88.5 | 98.1 | 87.0 | extracted | met |
| pm2, second integrator's phase margin | 45 deg | 88.6 | 94.6 | 87.6 | extracted | met |
| cmfb, error 20 clocks after a 100 mV step | 5 mV | 3.12 | 2.89 | 4.06 | extracted | met |
| startup, clocks from rail 0 / rail 1 | 64 | 1 / 19 | 2 / 25 | 4 / 18 | extracted | met |
| noise, in-band input-referred at 85 C (estimate) | 20 uV | 15.3 | 15.5 | 15.2 | extracted | met |
| switch, Cs1 sampling residual at slow | -80 dB |  | -101.1 |  | extracted | met |
| step_residual, first integrator at the end of p2, tone's largest step | 0.5 % |  | 3.27 | 1.46 | extracted | open |
| step_nonlinear, share of that residual growing with the step | 0.5 % |  | 0.70 | 0.71 | extracted | open |
| step_peak, peak over quiescent supply current at that step | 3 |  | 3.08 |  | extracted | met |
| step_peak_fast, the same at fast | 3 |  |  | 1.05 | extracted | open |

Power is judged at typical only. The drawn core (signoff/integ1.toml) signs off: DRC clean, LVS
matched, 149,880 um2, and pm1 on its own loop bench, extracted. Its planted fault (one CI1 unit's top
plate left unwired) fails LVS. In signoff/pulmira.toml the swapped second DAC fails convert_tt, and
CI2 drawn at a tenth of its size fails sndr. The clock generator's and the quantizer's own rows are
met at every corner. Everything that is not met is listed, with its reason, in signoff/pending.

The first integrator's amplifier units keep a PMOS tail alone, which is a switch at slow, and
their NMOS sits on vss, so the stack is class AB where current is scarce. Three units at nine
tenths of the width serve the first integrator and one the second. Beside the top-plate
common-mode path, a pair of 0.3 pF capacitors on each summing node samples both outputs in p1 and
hands their common mode to the summing node in p2, so no capacitor meets a summing node in p1.
doc/design.rst gives the design, doc/failures.rst the steps that led to it, and
doc/design_review.rst the faults found at each review with the run that covers each. The
8192-clock transistor tones of `make tone` at tt, slow and fast (doc/records/tone.csv) read 64.2,
62.5 and 68.2 dB, under 70 dB at every corner, against 77.6, 73.3 and 71.1 dB from the model over
the same records. A second harmonic that came with the Cx path in p2 sets each of them, while the
model's third harmonic lands within 0.2 dB of the transistors' at slow and fast (doc/failures.rst). The changes from the 1 V original are
in doc/porting.rst.

![First integrator, drawn](doc/integ1_layout.png)

The whole `.ci/run` on a clean clone of 2a93bf0 with an empty HOME and nothing else running took
4,032 s of user and sys CPU (12 minutes 51 seconds wall on 8 cores), under the 7,000 s that CI may
spend, and ended with SIGNOFF PASS for signoff/integ1.toml and SIGNOFF OPEN for
signoff/pulmira.toml, whose open rows (model_fit, step_residual, step_nonlinear and
step_peak_fast) are all in signoff/pending, with both planted faults caught. Clean clones of
8d310c3 and 25e6e95, with the same benches, took 7,292 s and 6,490 s, the second with three long
transistor tones running beside it. What makes the runs differ by that much was not found, so the
budget holds on the latest run and not with margin on every run recorded. Spread over 2 cores
7,292 s comes to about 61 minutes, inside CI's 120. The model's parameter
transient is run once per corner within a sign-off run and shared by convert, model and amp.

## Getting started

Everything is set up and run by two commands on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make convert` | builds the netlists, extracts the first integrator's core from its layout (`signoff extract`) and runs the whole modulator on transistors at the typical corner for din = +0.3 and -0.3 of full scale, side by side, on the view that sign-off simulates, printing that view, progress and the decoded values |
| `make test` | builds the netlists and runs the Python tests (`python3 -m pytest -q tests`) |
| `make layout` | draws the first integrator's core (layout/integ1.tcl) in Magic into build/layout, and writes its LVS schematic |
| `make png` | renders doc/integ1_layout.png from the drawn core |
| `make crossings` | runs the shortest benches at the crossing corners of benches/crossings.toml and writes doc/crossings.rst |
| `python3 benches/power.py` | power at typical by block, from one supply a block |
| `make model` | compiles the real-number model (model/pulmira.sv) with Icarus into build/model |
| `make amplitude` | runs the model bench at each corner, then the model over input amplitudes, and writes doc/records/sndr_amplitude.csv |
| `make dcsweep` | convert at typical over DC inputs from -0.5 to +0.5 of full scale, written to doc/records/dcsweep.csv |
| `make tone CORNER=tt` | 8192 clocks of the -6 dBFS tone on transistors at that corner (tt, slow or fast, about 3.3 CPU hours at each), then the model over the same record with the model bench's parameters of that corner, written as that corner's rows of doc/records/tone.csv |
| `make inputcm` | convert at din = +0.3 with the inputs centred at 0.55 V and 0.65 V, at typical and slow, written to doc/records/inputcm.csv |
| `make datasheet` | writes doc/datasheet.rst and its plots from a sign-off run (SIGNOFF_RUN, default build/signoff/pulmira, described by SIGNOFF_LABEL) and the records |

`bash .ci/run` does what CI does: it installs the Python packages into build/venv, builds the netlists
and the layout, runs the tests and then `signoff run` on every configuration in signoff/, after
printing signoff/pending.

## Tools

The project needs ngspice 45, xschem, Magic, Icarus Verilog 13 (for the model), KLayout (for the layout picture), Python 3.11 with numpy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. `signoff` is our sign-off: it runs the
benches at the typical, slow and fast corners and in mismatch, holds every figure to the
specification, and plants the faults listed in signoff/pulmira.toml. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is the one list of what is not met yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: amp, cmfb, cmbias, tgate, tgate_wide, tgate_small, clkgen, preamp, latch, srlatch |
| spice/ | hand-written levels above them: integ1_core (the drawn core), integ1, integ2, quant, pulmira |
| layout/ | the Magic script that draws integ1_core, and the script of its picture |
| benches/ | sign-off decks and the Python drivers of the command benches |
| pulmira/ | measurements (decoder, SNDR, common mode, power), bench reductions, and the model's runner and parameter fits |
| model/ | the real-number SystemVerilog model of the loop |
| tests/ | pytest tests, with our own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configurations (pulmira, and integ1 for the drawn core), the locked limits and the pending list |
| doc/ | design notes, the porting note from the 1 V original (doc/porting.rst), the design review table, the record of design failures, and the records of the longer runs (doc/records) |
