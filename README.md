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

The figures below come from the clean-clone CI run of f5050c7 (`bash .ci/run`, one `signoff run`
of each configuration). Every transistor bench simulates the first integrator's core extracted
from its drawn layout (capacitance only), with the rest of the circuit as schematics with
estimated wire loads, so those figures are tagged extracted. The sign-off tool's own table says
"on the schematic" for every row, since it names the rest of the circuit. sndr comes from the
real-number model, whose parameters come from transistor runs of the same corner (extracted), and
agree compares that same model, since convert makes the model bench's parameter runs at its own
corner.

| Row | Limit | tt | slow | fast | Tag | Status |
|---|---|---|---|---|---|---|
| convert_tt, decoded DC error at +0.3 / -0.3 FS | 0.02 FS | 0.0036 / 0.0041 | | | extracted | met |
| convert, the same at every corner | 0.02 FS | 0.0036 / 0.0041 | 0.0109 / 0.0109 | 0.0041 / 0.0041 | extracted | met |
| sndr, -6 dBFS 2.1875 kHz tone, 65536 clocks | 70 dB | 77.1 | 57.4 | 74.2 | model | open (slow) |
| sndr_stretch | 76 dB | 77.1 | 57.4 | 74.2 | model | stretch, met at tt only |
| agree, model against transistors at +0.3 / -0.3 FS | 0.01 FS | 0.0005 / 0 | 0.0015 / 0.0005 | 0 / 0 | model and extracted | met |
| cm, output common mode through the conversion | 60 mV | 11.5 | 24.5 | 7.6 | extracted | met |
| cm_mismatch, five fixed-seed samples at tt, both inputs | 60 mV | 18.3 worst of 10 | | | extracted | met |
| power, supply and references | 40 uW | 36.3 | (19.1) | (55.6) | extracted | met |
| gain1, first amplifier's DC gain | 30 dB | 38.7 | 39.2 | 37.9 | extracted | met |
| gain2, second amplifier's DC gain | 30 dB | 38.7 | 39.3 | 37.9 | extracted | met |
| gain1_swing, first amplifier's lowest gain over +-0.44 V | 30 dB | 34.2 | 36.8 | 28.4 | extracted | open (fast) |
| gain2_swing, second amplifier's lowest gain over +-0.35 V | 30 dB | 37.6 | 38.5 | 34.1 | extracted | met |
| pm1, first integrator's phase margin | 60 deg | 89.1 | 94.3 | 87.6 | extracted | met |
| pm2, second integrator's phase margin | 45 deg | 88.4 | 94.9 | 86.9 | extracted | met |
| cmfb, error 20 clocks after a 100 mV step | 5 mV | 10.0 | 13.4 | 9.1 | extracted | open |
| startup, clocks from rail 0 / rail 1 | 64 | 2 / 27 | 2 / 27 | 1 / 26 | extracted | met |
| noise, in-band input-referred at 85 C (estimate) | 20 uV | 15.3 | 15.7 | 15.3 | extracted | met |
| switch, Cs1 sampling residual at slow | -80 dB | | -95.3 | | extracted | met |
| step_residual, first integrator at the end of p2 | 0.5 % | | 11.1 | | extracted | open |
| step_peak, peak over quiescent current at the step | 3 | | 1.36 | | extracted | open |

Power in brackets is printed for information; the row holds at typical. These power figures
net off what vrefn sinks (0.68 uW at typical). Every source now counts by its magnitude, and
`make convert` (typical, transistors with the extracted first integrator, by hand) reads 37.6 uW
at din = +0.3 and at -0.3, with err_fs 0.0036 and 0.0041 and cm_mv 11.5 and 10.5, as the CI run
does. The inputs can be centred anywhere from 0.55 V to 0.65 V with convert and cm met at typical
and slow (`make inputcm`, figures in doc/design.rst). The drawn core
(signoff/integ1.toml) signs off: DRC clean, LVS matched, 131,865 um2, and pm1 of 88.9 (tt), 92.4
(slow) and 87.6 deg (fast) on its own loop bench, extracted. Its planted fault (one CI1 unit's top
plate left unwired) fails LVS. In signoff/pulmira.toml the swapped second DAC fails convert_tt (and
agree, since the model then decodes -1). CI2 drawn at a tenth of its size takes sndr to -22.3 dB
at tt and fast (the model reads c2 = 3.98 from the netlist), but while sndr misses at slow without
it the sign-off cannot count the fault as caught, and it stands in signoff/pending. The
clock generator's rows and the quantizer's are met at every corner (own rows in
signoff/pulmira.toml), and the crossing corners are in doc/crossings.rst. The clkgen bench now
loads each phase as the modulator does and starts from a stated state, and its rows were run
again on their own at every corner and crossing (doc/design.rst, Switches and clock). Everything that is not
met is listed, with its reason, in signoff/pending. The model, its parameters and its records are
described in doc/design.rst (Real-number model), the changes from the 1 V original in
doc/porting.rst, and the IP's figures in doc/datasheet.rst.

![First integrator, drawn](doc/integ1_layout.png)

convert makes the model bench's parameter runs at its own corner (the capacitor run, the 80-clock
sine transient, and the DC sweeps and .noise of the frozen p2 copy), which take 84 s of CPU at tt
and 86 s at slow (hand runs of benches/parameters.py on the cells and headers of the CI run
below). With `time` on `signoff sim signoff/pulmira.toml convert --corner tt --samples 0 -j 1`,
both inputs took 532 s of user and sys CPU against 309 s for a96ccb0, and one convert run at slow
(din = +0.3) took 248 s, over the 3 CPU minutes that the plan allows for the convert run itself.
These runs shared a machine whose load average stood near 11 on 8 cores, where the model bench
at tt took 140 s against the 92 s that an idle machine gave, so every CPU figure here reads high.
The addition is paid for in part elsewhere, with no check dropped. Each DC sweep of the frozen
copy is now one dc analysis in place of 46 operating points solved from scratch, so the model
bench at tt fell from 140 s to 90 s, and the amp bench runs the model bench's transient and
sweeps in 76 s a corner, where its own deck took 117 s at slow (same machine). Mismatch samples
of convert leave the model out, since only the cm row judges them.

The whole `.ci/run` on a clean clone of f5050c7 with an empty HOME, pinned to two cores of that
loaded machine, took 7,822 s of user and sys CPU (70 minutes wall). It gave SIGNOFF PASS for
signoff/integ1.toml and SIGNOFF FAIL for signoff/pulmira.toml, whose failures were the open rows
of signoff/pending, sndr at slow, and the CI2 fault, which cannot be shown caught while sndr
misses without it. Both are in signoff/pending since. From the runs above this change adds about
480 s of CPU to the whole CI on that machine (890 s for the eight convert runs at the corners and
under the swapped-DAC fault, less 300 s on the six model bench runs, 120 s on the amp bench and
25 s on the samples, plus 40 s of tests), about a third less on an idle one. The clean-clone run
of fa391eb took 6,212 s on an idle machine, so the whole CI should land near 6,500 s, under the
7,000 s limit with little margin, and an idle clean-clone run must confirm it.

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
| `make tone CORNER=tt` | 8192 clocks of the -6 dBFS tone on transistors at that corner (tt, slow or fast, about 2.7 CPU hours at tt), then the model over the same record with the model bench's parameters of that corner, written as that corner's rows of doc/records/tone.csv |
| `make inputcm` | convert at din = +0.3 with the inputs centred at 0.55 V and 0.65 V, at typical and slow, written to doc/records/inputcm.csv |
| `make datasheet` | writes doc/datasheet.rst and its plots from a sign-off run (SIGNOFF_RUN, default build/signoff/pulmira) and the records |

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
| xschem/ | leaf cells: amp, cmfb, cmbias, tgate, tgate_wide, clkgen, preamp, latch, srlatch |
| spice/ | hand-written levels above them: integ1_core (the drawn core), integ1, integ2, quant, pulmira |
| layout/ | the Magic script that draws integ1_core, and the script of its picture |
| benches/ | sign-off decks and the Python drivers of the command benches |
| pulmira/ | measurements (decoder, SNDR, common mode, power), bench reductions, and the model's runner and parameter fits |
| model/ | the real-number SystemVerilog model of the loop |
| tests/ | pytest tests, with our own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configurations (pulmira, and integ1 for the drawn core), the locked limits and the pending list |
| doc/ | design notes, the porting note from the 1 V original (doc/porting.rst), the design review table, the record of design failures, and the records of the longer runs (doc/records) |
