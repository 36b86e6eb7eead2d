Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from runs
of the schematic at the typical corner unless an entry says otherwise.

The whole modulator had no operating point
------------------------------------------
``.op`` of the modulator ended in failed gmin and source stepping, because the switched-capacitor
nodes have no DC path. Every modulator bench now starts from a transient (``uic``), with the
amplifier nodes, tail gates and bias set to vcm as after a reset, or to a rail in the startup
bench.

One slow convert run took six CPU minutes
-----------------------------------------
A first whole-modulator run of 40 us took 347 s, with the sampling switches built from eight small
transmission gates each and a 1 ns maximum step. The transmission gate was made a two-finger
4 um / 8 um cell so that a sampling path takes two instances, the maximum step was set to 5 ns
and the charge tolerance to 1e-13 C. A 75 us run then took about 110 s of CPU, on a machine shared with other runs.

The switch residual included the clock edge
-------------------------------------------
The switch bench first read Cs1's charge 0.5 ns before p1 crossed vdd/2, which already included the
top-plate switch's charge injection and gave -80.6 dB. The residual is now read 3 ns before p1
falls. It is -97.3 dB at slow.

A title line read as a device
-----------------------------
The convert driver first included benches/convert.sp whole, and ngspice took its title line for an
instance. The driver now takes the deck without its first line.

A glitch on p1 at the start counted as a strobe
-----------------------------------------------
With every node at zero at t = 0, the clock generator gives a sub-nanosecond pulse on p1, which the
first reduction took as the first strobe, shifting every decision by one clock. Strobes are now
rising edges of p1 followed by at least 100 ns high.

The common mode read at the start
---------------------------------
The first convert runs reported a common-mode error near 480 mV, taken in the first clocks while
the transient start settled. The figure is now taken over the decoded window, after the 64 clocks
that the startup row allows. It is under 15 mV there.

The first integrator did not settle in p2
-----------------------------------------
With one 10.5 uA amplifier the first integrator's loop crossed unity gain at 4.6 MHz (loop bench,
typical). Steps of the larger DAC direction left up to 7 mV between the amplifier inputs at the
end of p2, and in p1 the sampling kick of Cs2 was not recovered by 27 mV. The decoded value at
din = +0.3 came out at 0.281, an error of 0.019 FS against the 0.02 limit. The amplifier became a
half-size unit, the first integrator takes three units in parallel and the second one unit, so the
first loop has 1.5 times the transconductance at the same total current. The error at typical fell
to 0.015 FS (convert run by hand, din = +0.3, schematic, before the timestep guard below).

The common-mode charge path costs DC accuracy
---------------------------------------------
Reading Cs1's charge at the end of each phase in a closed-loop run (typical) shows that Cs1 alone
delivers what a decoded 0.297 needs, while the loop decodes 0.285. The rest of the error comes from
the common-mode charge path. Its capacitors leave the summing nodes in every clock holding Cx times
the voltage between the amplifier inputs, so with Cx = Cs1 they double the finite-gain error of
the first integrator. In p1 they also take up what is left of the Cs2 sampling kick on the first
integrator's outputs, about 11 mV after a DAC step of the larger direction. Moving the path to p2
gave no gain (0.280 at clock 155, typical), because it then loads the integrating phase. The
cure is more amplifier gain and a faster p1 recovery, which is open: see signoff/pending.

Whole-modulator runs ended in "timestep too small"
--------------------------------------------------
Long transients of the modulator stopped at random clock edges with "Timestep too small ... trouble
with node vrefp", at every corner and with several solver settings. The named node is only the
first free node of the matrix. A debug build of the kit's PSP model showed the cause: ngspice
applies no Newton limiting to the OSDI model, so a time step that spans a latch decision or a clock
generator edge can send the iterate to kilovolts and then to NaN, and every shorter retry starts
from that NaN. Excursions above 20 V happened at most edges and one in a few hundred clocks went to
NaN. The modulator fixture now has a timestep guard, a source on its own resistor whose corners
are breakpoints every nanosecond for 21 ns after each clock edge, so the step restarts small
across every edge. Decks that write waveforms set numdgt to 15, because the guard's steps can be
shorter than the nine significant digits that a waveform file keeps by default.

The corner's supply was overridden in the command benches
---------------------------------------------------------
The convert driver first put the corner's header ahead of the deck, so the deck's own default
``.param vdd=1.2`` replaced the corner's 1.14 V in runs by hand at slow. The header now comes after
the deck in convert and noise, so the corner's parameters win, as they do in the sign-off decks.

The loop bench compared an unsettled state
------------------------------------------
The loop bench first held the frozen copy at the levels of a normal end of p2. The second summing
node was still a few millivolts from its final value there, which the frozen copy turned into an
82 mV output difference, so the operating-point check failed and both margins printed 0. The bench
clock now stops after 40 pulses, the levels are read about 960 ns into the last p2, and the frozen
copy's operating point matches the transient within 0.7 mV at every corner (schematic). Before the
timestep guard, coarse steps also let the latch decide against inputs of 0.4 V, so the amp, cmfb
and startup reductions now fail whenever a strobe decides against v2 by more than 50 mV.

The noise figure was over its limit
-----------------------------------
The noise bench read 22.0 to 22.6 uV at 85 C (schematic, every corner), of which 15.6 to 15.8 uV was
the amplifier's in-band noise, the flicker noise of the unit's small input devices (2.2 um2 NMOS,
12 um2 PMOS). A .noise sweep of one unit showed both devices adding about equally, with the NMOS
worse per square micrometre. The NMOS went to 2.4/7.2 um and the PMOS to 8/3 um. The bench then
read 17.2 uV at tt and 85 C, 8.3 uV of it in-band (signoff sim noise, tt, schematic).

The common-mode charge path leaked the integrator
-------------------------------------------------
The first common-mode path tied each summing node to both outputs through Cx in p1 and reset Cx
to vcm in p2, so each clock it dropped 2 Cx times the voltage between the amplifier inputs. With
Cx = Cs1 that doubled the finite-gain error, and the loop decoded 0.96 of its input. The path now
runs through the sampling capacitors' top plates. Both sides' top plates meet at a node r in p1
instead of vcm, and capacitors from the outputs pull r by Cc/(Cs1 + Cc) of the output common-mode
error, which Cs1 carries into CI1 in p2. No capacitor of the path touches a summing node. At slow
and din = +0.3 the error fell from 0.027 FS to 0.0051 FS with the first amplifier (signoff sim
convert, slow, schematic).

The top-plate path alone settled the common mode too slowly
-----------------------------------------------------------
With the first amplifier the output common mode fell by only 0.903 a clock after a kick (cmfb bench
waveform, tt, schematic), as Cs1/CI1 times Cc/(Cs1 + Cc) = 0.1 predicts, against the 0.86 that
5 mV after 20 clocks needs. A DC sweep showed the tails moving the trip point by 0.3 V per volt of
cm at tt. The re-sized unit's tails drop more and move it by 1.5 V per volt, which adds that share
to the path. The cmfb bench still reads 7.6 mV at tt (signoff sim cmfb, tt), so the row is open.

The second integrator did not settle at slow
--------------------------------------------
With one re-sized unit the second summing node still held up to 45 mV at the end of p2 at slow
(amp bench waveform, slow, schematic), and the amp reduction refused gain2. The second integrator
now takes two units. The summing node still settles too slowly at slow for the fit (5.3 mV rms
unexplained), so gain2 at slow stays open.

The first integrator is near class A at its largest step
--------------------------------------------------------
The step bench at slow leaves 4.0 % of the step at the end of p2 and draws only 1.9 times the
quiescent supply current of the first integrator (signoff sim step, slow, schematic, before the
re-sizing). The tails that give the common-mode loop its authority also hold the stack near class A,
and the inverters' transconductance per microampere at slow is low. This is open.

The cmfb kick was sized for the old path
----------------------------------------
The cmfb bench's fixed 0.65 V kick moved the output common mode by 45 mV with the top-plate path.
The bench now sizes a six-clock negative kick from two trial runs, clamped 50 mV inside the rails,
and its reduction refuses a step outside 90 to 110 mV.

The drawn core was shorted to the substrate
-------------------------------------------
On narrow single-finger devices Magic's generator labels for drain and source were not found, so
their contact wires were drawn at the gate. The layout script now reads labels with findlabel and
places contacts and gates from the finger pitch (L + 0.38 um).

The generator's own devices broke design rules
----------------------------------------------
Two-finger 0.13 um gates with separate contacts came 0.08 um apart on Metal1 (fixed with joined gate
contacts), long wide devices put their source and drain vias 0.15 um from the gate strip on Metal2
(shorter vias), fingers under 1 um left Metal1 and Metal2 pads under the minimum area (gate contact
moved out, area patches), and one-sided gate contacts brought the guard ring's implant within
0.3 um of the gate (both contacts kept). A label given as ``label NAME c metal3`` landed on Metal4,
so labels use the full form with the layer named last.

The core's tail nodes have no name after extraction
---------------------------------------------------
The startup bench set every amplifier node, tail nodes included, to a rail. In the extracted core
the tail nodes are unnamed nets, so the bench now leaves the first integrator's tail nodes to the
transient. They follow their gates and drains within nanoseconds.

The switch bench read the common-mode drift of r
------------------------------------------------
With the top plates meeting at r, the switch bench's residual of one side against vcm read -44 dB
at slow, because r still drifts in p1 while the common mode settles and a common-mode current
flows through Cs1. The bench now takes the residual between the two sides, where that drift
cancels, toggles d as the loop does, and reads the thirteenth sampling phase, once the common mode
has settled from the start. It reads -82.7 dB at slow (signoff sim switch, slow, extracted first integrator), less
margin than the -97 dB of the vcm reset, since the remaining common-mode current meets slightly
unequal switch resistances.

A coarser timestep guard with looser tolerances failed
------------------------------------------------------
A guard every 2 ns for 16 ns after each clock edge, together with reltol 2e-3, chgtol 1e-12,
abstol 1e-10 and a 20 ns maximum step, ended both full convert runs in "timestep too small", at tt
after 40.8 us and at slow after 4.5 us, each 8 to 11 ns after a rising clock edge. In 40-clock
runs at tt each change alone had saved 15 to 30 % of the CPU time. All three were taken back. Each
must be tried alone on full runs at every corner before it is kept.

The planted DAC fault stopped applying
--------------------------------------
The planted fault swapped the DAC levels in spice/integ1.spice, which no longer holds them once the
first integrator became its drawn core, so the sign-off fault run failed to apply it. A schematic
patch of the core would not reach the simulation either, since every bench simulates the core's
extraction. The fault now swaps the second integrator's DAC levels and has not been run yet.

Convert runs still cost too much CPU
------------------------------------
With the drawn core in every bench, one convert run at slow took about 430 s of CPU and the whole
CI about 15,800 s. Three things set the cost. The extraction gave one transistor per gate finger,
so the switches' 34 transistors became 100 and the core held 138 against 72 in its schematic. The
timestep guard restarted the step 42 times a clock. The convert deck kept gear integration and a
5 ns maximum step through a 192-clock record. The switches are now drawn as single fingers (72
extracted transistors), the guard covers only the latch's regeneration (every nanosecond from 3 ns
to 15 ns after clk rises, 12 breakpoints a clock), and the convert deck takes steps of up to
20 ns. On full 192-clock runs at din = -0.3 with a 20 ns maximum step (hand runs of the
convert deck, extracted core with four-finger switches) the guard alone took the CPU from 201 s to 157 s at tt and from 201 s to
154 s at slow, and trapezoidal steps with it to 121 s and 128 s. The decoded error moved by at most
0.0015 FS between the variants, which is within the sinc2's resolution of a chaotic bitstream. The
convert reduction now also fails on any strobe that decides against the second integrator by more
than 50 mV, the symptom of a step that skipped the latch's regeneration. No convert run of the
sign-off set, mismatch samples included, has failed that check.

Trapezoidal steps did not hold. After about 34 whole runs that passed, the sign-off run on the
re-routed core stopped at fast and din = -0.3 with "timestep too small" 8 ns after the rising
edge of clock 153, and a rerun by hand stopped at the same place. Gear with the same guard ran
through it in 139 s, and so did trapezoidal steps with a guard every 0.5 ns (122 s) or the old
guard (146 s), all decoding -0.2959. The convert deck is back on gear, which takes about 120 s of
CPU for one run at slow (hand runs of the sign-off decks, both inputs). The planted DAC fault then
stopped at tt and din = +0.3 with gear too (10.4 us, again 8 ns after a rising edge), and a guard
every 0.5 ns stopped it later (35.4 us), while the first guard, every nanosecond for 21 ns after
both clock edges, ran it through in 181 s. Should a convert run stop with "timestep too small",
the bench now runs it once more with that full guard added, keeps the first log as
convert_first.log and notes the rerun in convert_rerun.txt beside it. A first version printed
that note, and the sign-off tool, which takes nothing but figures from a command bench, refused the
whole run (clean-clone CI run), so the planted fault gave no value.

The cmfb and startup runs stopped at typical
--------------------------------------------
With the drawn core, the cmfb run and the rail-1 startup run at typical stopped with "timestep too
small ... trouble with node vrefp" about 9 ns after a rising clock edge (34.19 us and 19.74 us).
Other iteration limits, trapezoidal integration, KLU, a larger gmin and other integration orders
all stopped at the same place. A 1 Tohm shunt from every node to ground (ngspice's rshunt) lets
both run through and changes no figure we compared (31-clock convert runs agree to 0.03 mV). It
is set in the sign-off options.

The amp reduction dropped both gains when one fit failed
--------------------------------------------------------
The amp reduction raised on the first stage whose fit it refused, so at slow neither gain was
printed. Each stage's gain is now printed on its own, and the run fails only when neither fit
stands. At slow the first stage's fit is refused and the second reads 37.5 dB.

The extracted core settles far slower than its schematic
--------------------------------------------------------
At slow the step bench leaves 19.9 % of the first integrator's step at the end of p2 on the
extracted core, and 5.7 % on the same extracted netlist with its wiring capacitors removed (hand
runs of the step deck, single-finger switches). At the start of p2 the DAC step throws the summing
node and with it the output about 0.32 V the wrong way, so the output must travel about 3.4 times
the step, and the loop's time constant is about 60 ns extracted against 44 ns without the wiring.
Removing the wiring capacitance of one group of nets at a time gave 14.2 % for the outputs (423
and 426 fF, 161 fF of it between outp and outn), 14.2 % for cm, bias and the CMFB's internal
nodes (whose 70 to 80 fF sit beside 50 fF and 100 fF capacitors, and which also took the quiescent
current from 6.4 to 5.7 uA), 16.5 % for the summing nodes and 16.8 % for Cs1's plates and the
common-mode path. The amp bench at slow gives no gain1 on the extracted core and 34.9 dB without
the wiring capacitance. The wiring was then spaced, mirrored and shielded (doc/design.rst). The
outputs now carry about 245 fF each and 15 fF between them, the summing nodes about 153 fF, cm
84 fF, and the cell grew from 86,053 to 131,865 um2. The step bench at slow reads 11.1 % and the
amp fit at slow still refuses gain1 (32.9 dB known only to 1.4 dB, signoff runs on the re-routed
core), so the rest is the amplifier's own time constant.

The crossings reader failed on a range, a condition and a bar
-------------------------------------------------------------
The cmfb deck runs three transients, so signoff prints its trial figures as a range
(kick_v=-0.447..-0.442), which the crossings reader took for one number and crashed on. It now
reads LOW..HIGH as a range and refuses any other form. The next run found two more faults of the
reader, each of which left the convert runs at the crossings without figures. Their result line
carries the input after the corner (convert slow din=0.3), which the reader did not expect, and
signoff's table escapes the bars in the cm row's text (\|output common mode - 0.6 V\|), which the
reader split as cells. Both are now read, with tests, and the crossings were run again.

More amplifier units settle the first integrator only past the power limit
--------------------------------------------------------------------------
To see how far the current alone goes, the step deck at slow was run by hand on the schematic core
with three, four and six amplifier units in parallel (single-finger switches, no wiring
capacitance). The residual at the end of p2 fell from 5.75 % to 1.53 % and 0.19 %, with the
first integrator's quiescent supply current at 6.4, 8.6 and 12.9 uA, and the peak-to-quiescent
ratio stayed between 1.3 and 1.7 in every case. Six units meet 0.5 % on the schematic, but they
add about 15.6 uW at typical (three units of 4.33 uA at 1.2 V, from the DC runs of one unit in
doc/design.rst) to the 36.1 uW that the convert bench then read (signoff run, extracted first
integrator), against the 40 uW limit, and the extracted wiring needs more still. Together with
the half-size units and the re-sizing for slow (above), this is the third attempt at the 34 ns
time constant, and it shows that the inverter pair's current spread between slow and typical
(1.80 against 4.33 uA a unit) must shrink before the row can be met at this power.

The model's settled curve from the ends of p1 read 30 dB at slow
----------------------------------------------------------------
The first model bench fitted each amplifier's settled curve to the summing-node voltage at the end
of p1, when the node is isolated and the amplifier was taken to have settled. At slow the first
amplifier has not settled by then either (its step bench leaves 11.1 % at the end of p2), so the
fit read a negative inverse gain with a large droop, 3 to 5 mV rms of error, and the model fell to
38 dB, then to 55 dB once the settled curve and the settling terms were fitted together. DC sweeps
of the frozen p2 copy at the transient's held levels now give the settled curve: 39.0 dB at slow,
flat to 0.4 V of output. The transient gives only what is not settled, and the model reads
74.3 dB at slow (model bench with 96 fitted clocks, signoff sim at slow, extracted first integrator).

A CI2 at a tenth of its size left the ideal model's bits unchanged
------------------------------------------------------------------
The model test of the planted CI2 fault found the same 77.25 dB with c2 = 4 as with c2 = 0.4. A
one-bit quantizer reads only the sign of v2, and c2 scales v2 and nothing else, so in a model with
no output limit every bit is the same. The transistors' second amplifier saturates instead. Each
stage now has a hard output limit, the largest output of its DC sweep, and the fault drops the
model to -22 dB at tt (model bench in a patched copy, signoff sim at tt). The model test checks
both, the bits unchanged without the limit and under 50 dB with a 0.7 V limit.

ngspice numbers its plots across analyses
-----------------------------------------
The model bench's static deck ran 66 operating points before its .noise analysis, whose plots
ngspice then named noise67 and noise68, so 'setplot noise1' failed and the run stopped. The noise
analysis now runs first.

The joint fit of the convert transient crept past 40 rounds
-----------------------------------------------------------
At fast with din = -0.3, the Gauss-Newton fit of the second stage's settled curve and settling
terms on the convert transient still took more than a millionth off its squared residual in each
of 40 rounds, as the two carry terms traded against each other. It settles in about 100 rounds.
The fit then allowed 200 and, past them, accepted a fit whose last ten rounds took off less than a
thousandth. Since convert compares the model on the model bench's own parameters, nothing fits
the curve and the settling together any more, and that fit is gone.

Two planted faults stopped the benches instead of failing a row
---------------------------------------------------------------
The first whole CI with the model found both planted faults uncaught, because the benches exited
instead of printing a failing figure, and the sign-off tool counts that as an error, not as a
catch. With the second DAC swapped, the capacitor run drove vrefp with d high and so reached Cs2
through no switch (cs2 read 1e-22 F), and convert stopped before printing err_fs. The capacitor run
now drives both reference pins, and a model that cannot be fitted to a runaway transient gives
diff_fs = 1 with its reason in model_failed.txt, while a failed simulation still stops the run.
With CI2 at a tenth, the frozen second amplifier held at the levels of a saturated loop gained only
about 16 dB about those levels, so its DC sweep never reached 0.4 V and the model bench refused the
curve. The sweep now runs about zero differential input at the held common mode, the curve is
fitted over what the sweep covers, and the model's output stops at the sweep's largest output.
The fault now reads -22, 45 and -22 dB at tt, slow and fast (signoff sim in a patched copy).

The 8192-clock transistor tone stopped twice
--------------------------------------------
The first two runs of `make tone` stopped with "timestep too small" during the latch's
regeneration, 8 to 9 ns after a rising clock edge: with the fixture's guard at clock 2930 and with
convert's full guard at clock 828. The tone deck now puts a breakpoint every 0.25 ns from 2 to 16 ns
after each rising edge, and the third run went through all 8192 clocks (10,160 s of one core,
76.7 dB, doc/records/tone.csv).

The first integrator distorts at slow and fast
----------------------------------------------
The 8192-clock transistor tones at -6 dBFS (2.1875 kHz, Hann) read 56.2 dB at slow and 64.1 dB at
fast, against 76.7 dB at typical. They are the slow and fast records made by ``python3
benches/tone.py spice`` of commit a96ccb0, with that corner's header and the extracted cells of
that commit's clean-clone CI convert runs, 9,400 to 9,800 s of one core each. Read by
``benches/diagnose.py bits``, the loss is the third harmonic alone:

.. list-table::
   :header-rows: 1

   * - Record (extracted first integrator)
     - SNDR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
     - HD4 (dBc)
     - SNR without harmonics (dB)
   * - slow: ss, 1.14 V, -20 C
     - 56.24
     - -84.0
     - -56.3
     - -88.6
     - 81.8
   * - fast: ff, 1.26 V, 85 C
     - 64.10
     - -89.1
     - -64.2
     - -86.1
     - 79.0

The SNDR agrees with measure.sndr on the same bits to 0.01 dB. The SNR counts every bin of the band
from bin 2, with the noise floor standing in for the share that taking off the tone and its
harmonics removes. The 86.2 and 86.7 dB that were first quoted with these records come out when
only the 9 of the 29 bins from bin 4 that lie more than two bins from the tone and from every
harmonic are summed, so they read 4 and 8 dB high.

To find the block, we ran short coherent tones with benches/diagnose.py, a diagnostic that is not
part of the product or the sign-off. Each run takes 2048 clocks after the 64 settling clocks, with
two cycles of a sine at 0.5 of full scale (2.5 kHz), so that the third harmonic falls on 7.5 kHz
inside the band, and reads them with a Hann window. The cells and header come from one convert
run at each corner, so the first integrator is its Magic extraction and every other block is
its schematic:

.. code-block:: sh

   signoff sim signoff/pulmira.toml convert --corner slow --samples 0 --at din=0.3 --out build/diag/convert_slow -j 1
   grep -v '^\.param din=' build/diag/convert_slow/spec/convert/slow_din_0.3/header.spice >build/diag/header_slow.spice
   SIGNOFF_NETLIST=build/diag/convert_slow/spec/convert/slow_din_0.3/cells.spice \
   SIGNOFF_HEADER=build/diag/header_slow.spice \
   python3 benches/diagnose.py run baseline --folder build/diag/slow_baseline

and likewise at fast and for each variant. The variants are made in the deck text only:

.. list-table::
   :header-rows: 1

   * - Variant
     - Change
   * - baseline
     - none, the tone deck with its fine timestep guard
   * - ideal1
     - a pair of voltage-controlled sources of gain 10^4 drives the first integrator's outputs,
       inverting from xp to outp, with the output common mode held at vcm by a source of its own.
       The three units stay in the extracted core with their inputs on the summing nodes, so the
       nodes keep their load, and the sources take whatever current the units give.
   * - ideal2
     - the same sources in place of the second integrator's two units
   * - halfclock
     - the clock period doubled to 781.25 ns and the tone halved to 1.25 kHz, so the loop sees the
       same tone per clock while every amplifier has twice the time to settle. A static error
       stays as it is, while slewing and settling errors shrink.

.. list-table::
   :header-rows: 1

   * - Run (extracted first integrator)
     - SNDR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
     - SNR without harmonics (dB)
     - CPU (s)
   * - slow, baseline
     - 55.79
     - -90.4
     - -56.5
     - 87.6
     - 3235
   * - slow, ideal1
     - 77.08
     - -93.9
     - -84.1
     - 81.5
     - 3317
   * - slow, halfclock
     - 81.48
     - -99.6
     - -86.0
     - 82.4
     - 3455
   * - fast, baseline
     - 64.78
     - -93.9
     - -65.4
     - 81.5
     - 3390
   * - fast, ideal1
     - 75.64
     - -94.0
     - -85.4
     - 71.6
     - 3564
   * - fast, halfclock
     - 63.05
     - -93.7
     - -63.5
     - 81.5
     - 3607

With seven bins in the band (bins 2 to 8) and four tones taken off, the SNR without harmonics rests
on less than one bin's share of the noise. In 400 trials of a clean tone in white noise of known
level it scattered by 3.5 dB (one sigma) about the true value, so only HD3 and SNDR are read from
these runs. The baselines repeat the long records' third harmonic within 0.2 dB at slow (-56.5
against -56.3 dBc) and 1.2 dB at fast (-65.4 against -64.2 dBc). At fast with the ideal first
amplifier the SNR even reads below the SNDR, which is that scatter.

The first amplifier makes the third harmonic at both corners. With it ideal, HD3 falls from -56.5 to
-84.1 dBc at slow and from -65.4 to -85.4 dBc at fast, and the SNDR rises to 77.1 and 75.6 dB, while
the second integrator and the quantizer stay on transistors. Neither of them adds a third harmonic
above about -84 dBc at either corner, so the ideal2 variant was not run.

The mechanism differs between the corners. At slow, twice the time to settle takes HD3 to -86.0 dBc
and the SNDR to 81.5 dB, the same as the ideal amplifier, so the distortion is dynamic. It is the
first integrator's incomplete settling after the DAC step, of which the step bench leaves 11.1 % at
the end of p2 after the 0.32 V wrong-way jump (see The extracted core settles far slower than its
schematic, above). A residue that grows as the step times its magnitude is odd in the signal, so it
shows as a third harmonic. At fast, twice the time leaves HD3 at -63.5 dBc (-65.4 dBc at the normal
clock), so the distortion is static. It is the first amplifier's gain falling over the working
swing, to about 28 dB at 0.44 V between the outputs (design review, gain1 row), where the NMOS tail
leaves the inverters little drain voltage (design notes, Amplifier). The triode tails are likely to
take part in both, since they hold the stack near class A at slow and take the drain room at fast,
but no run here separates them. A cure must give the first amplifier more peak current at slow and
keep its gain over the swing at fast, and the model needs a settling term that grows faster than
the step at slow. Both are in the design now (see the notes below and the design notes, Amplifier
and Real-number model).

We did not run the ideal second amplifier, an ideal first amplifier of finite linear gain, or the
first integrator's tails as near-switches, since the six runs above already decide the block and the
mechanism at both corners. A 24-clock ideal1 run at slow only checked the deck. Each 2048-clock run
took 3,235 to 3,607 s of one core, three at a time.

One tail gate for both tails starves a tail at each end
-------------------------------------------------------
Making both tails of the old unit wide, with their gates still on cm, did not make them switches.
DC runs of one unit (schematic, inputs at 0.6 V, cm where the outputs sit at 0.6 V, run by hand)
put cm at 0.37 V at slow and 0.83 V at fast with 5/0.5 um NMOS and 15/0.5 um PMOS tails. At slow
the NMOS side is the stronger at the fixed 0.6 V input and its tail throttles it, at fast the PMOS
side, so one tail is a current source at each end of the range. The unit now has a PMOS tail alone
with its NMOS on vss. The NMOS's fixed gate then sets the current at 4.9, 5.4 and 5.7 uA a unit at
slow, tt and fast, against 1.8, 4.3 and 6.9 uA before, and the PMOS tail is a switch at slow
(30 mV) and trims the trip point at tt and fast.

Two units of the new amplifier were too few
-------------------------------------------
With two full units in the first integrator, the step bench at slow left 4.0 % of the step at the
end of p2, 0.58 % of it growing with the step, and 1.37 % growing with the step at fast (signoff sim
of the step bench, extracted first integrator). At the end of p1 the summing nodes still held
about 2 % of the output swing at typical, which the summing-node common-mode path turned into a
leak, and convert decoded -0.3 as -0.2891 at typical (signoff sim, extracted). A 2048-clock tone at
slow on the schematic core without that path read 68.9 dB. Three units at nine tenths of the width
draw 38.6 uW at typical (convert run by hand at +0.3, extracted core) against 34.4 uW, leave 1.24 %
and 0.55 % at slow and fast with growing shares of 0.24 % and 0.30 %, and decode +0.3 as 0.2969.

A larger Cc left the summing nodes unsettled at the end of p1
-------------------------------------------------------------
With Cc = 4 pF a side and the summing-node path, the common mode decayed by 0.80 a clock at slow
(kick runs of the whole modulator by hand, schematic core), but in p1 the first amplifier drives
Cc through r together with Cs2, and at the end of p1 the summing nodes still held 0.11 of the
output swing at typical, against 0.023 with 2 pF (convert runs by hand at tt, din = +0.3,
schematic core, two units). Cc is back at 2 pF. With 8 pF and no summing-node path the decay was
0.85 a clock at slow, 5.0 mV after 20 clocks for a 100 mV step, with no margin.

The summing-node path first did nothing, then leaked
----------------------------------------------------
The first Cx path kept its top plates on the summing nodes. That made Cx part of the summing node's
charge, so it moved no common-mode charge at all, and the decay stayed at 0.90 a clock. With both
plates switched, Cx takes 2 Cx times what the summing nodes hold at the end of p1 off CI1 every
clock. With Cc = 4 pF that was 0.21 of the output swing, a leak of about 2.7 % a clock in the
fitted model, and the loop decoded +0.3 as 0.287 at typical against 0.297 without Cx. Switched in
p2 instead, where the summing nodes end within 0.005 of the swing, the path loaded the integrating
phase and doubled its time constant (about 22 to 45 ns at tt), and the loop decoded 0.293. The path
stays in p1, with Cc at 2 pF and three amplifier units, with which convert decodes +0.3 as 0.2969
at typical (run by hand, extracted core).

The cmfb run stopped at fast
----------------------------
With the new core the cmfb deck stopped with "timestep too small" 7.5 ns after a rising clock edge
at fast, in the latch's regeneration. The deck now adds a breakpoint every 0.5 ns from 2 ns to
16 ns after each rising edge.

The step deck lost its first run's figures
------------------------------------------
The share of the residual that grows with the step first read the down step's figures as vectors
after the deck's reset, where they no longer exist, so the run failed at every corner. The deck
now carries them across in variables, as it already did for the worse direction.

The static sweep read a compression that the running circuit does not have
--------------------------------------------------------------------------
With the tail gate held through its inductor, a DC sweep of the new unit at fast read 25.8 dB at
0.44 V between the outputs, because the PMOS tail then works as a current source and the output
common mode climbs by 60 mV at the edge of the swing. In the circuit the SC CMFB keeps cm less the
output common mode constant over the many clocks of a tone, and with cm following the output
common mode the same unit reads 31.8 dB there (unit DC runs by hand). The frozen copy's tail-gate
holds now follow their stage's output common mode in the amp and model sweeps.

The new amplifier's tones still miss 70 dB at slow
--------------------------------------------------
2048-clock tones (2.5 kHz at 0.5 of full scale, Hann, 64 settling clocks, reduced with
benches/diagnose.py) were run by hand on each step of the redesign, from convert's deck with the
tone deck's fine timestep guard:

.. list-table::
   :header-rows: 1

   * - Design
     - View of the first integrator
     - Slow SNDR, HD3
     - Fast SNDR, HD3
   * - Earlier unit, triode tails on both sides (diagnostic runs above)
     - extracted
     - 55.8 dB, -56.5 dBc
     - 64.8 dB, -65.4 dBc
   * - PMOS tail alone, two units, Cc 2 pF, no Cx
     - schematic
     - 68.9 dB, -72.4 dBc
     - 73.3 dB, -75.4 dBc
   * - The same with Cx in p1 and wide DAC gates
     - extracted
     - 62.5 dB, -63.1 dBc
     - 67.9 dB, -68.8 dBc
   * - Three full-width units, with Cx (41.4 uW at typical)
     - extracted
     - 70.5 dB, -71.2 dBc
     - not run
   * - Three units at nine tenths of the width, with Cx (the design)
     - extracted
     - 66.1 dB, -67.5 dBc
     - 68.7 dB, -69.5 dBc

The PMOS-tail unit took the third harmonic down by 11 to 16 dB at slow, but the summing-node
common-mode path costs part of it again. Cx samples what the summing nodes still hold at the end of
p1, about 5 % of the output swing with three units at typical, and that residue of the p1 kick from
Cc and Cs2 is not linear in the swing. The step bench's share that grows with the step reads only
p2 (0.24 % at slow), so it does not see this. The power row leaves no room for more current, so the
next step is a common-mode path that leaves p1 alone, and the slow corner stays open (signoff/pending).

A mismatch sample stopped through both timestep guards
------------------------------------------------------
With the new core, convert at typical, din = +0.3 and mismatch sample 1 stopped with "timestep too
small" at 38.1 us with the fixture's guard and again 9 ns after the first rising clock edge with the
full guard (signoff run, extracted first integrator). convert now retries a third time with a
breakpoint every 0.25 ns from 2 ns to 16 ns after each rising edge as well, the tone deck's guard,
and that run went through (about 400 s of CPU against about 150 s for a plain run).

The startup and loop decks named nodes that are gone
----------------------------------------------------
The startup deck set the second integrator's second unit and every NMOS tail node to a rail, and
the loop deck printed the operating point of the second stage's NMOS tail. With one unit and no
NMOS tail both decks stopped at every corner (.ic syntax error, no such device). The startup deck
now starts the PMOS tail nodes that remain, and the loop deck reads the unit's current from its
PMOS tail.

Larger Cc in place of the summing-node path slewed p1
-----------------------------------------------------
With the summing-node path taken out and Cc raised to 6 pF and 8 pF a side, the cmfb bench read
4.46 and 3.83 mV at slow (decay 0.857 and 0.850, signoff sim of the cmfb bench, extracted core).
2048-clock tones (as in the table above, benches/diagnose.py baseline by hand, extracted core) read 67.1 dB at slow and 69.7 dB at fast with 6 pF
(third harmonic -67.8 and -69.6 dBc) and 71.5 dB and 65.4 dB with 8 pF (-72.0 and -65.4 dBc). Cc
loads the outputs in p1, when Cs2 samples them. In the model bench's sine transient with 8 pF
(signoff sim of the model bench, extracted core) the summing nodes of the first integrator held 32 mV rms at the end of p1 at slow, about a tenth of
the output, so Cs2 took an output that had not recovered from Cc's kick, in a way that is not
linear in the output. Cc is back at 2 pF.

The model's p1 fit had no term for the common-mode path's kick
--------------------------------------------------------------
With Cc at 8 pF the model bench read 65.1 dB at slow (signoff sim by hand, extracted core). Its p1 fit had only what p2 left and the
second integrator's load (the output against the last DAC level) as columns, so it explained
only half of what the summing nodes held at the end of p1 (16 mV rms left) and put 376 on what p2
left, a term that is a few tens of microvolts. The p1 fit now also has a term in the output itself,
for the capacitors that the common-mode paths connect to it in p1, and a term in each of the two
kicks times its magnitude, for slewing. Refitted by hand on the same transients of that design,
what is left fell to 0.4 mV rms at slow and 0.7 mV at fast. On the design as committed the model
bench then reads 77.2, 76.5 and 73.6 dB at tt, slow and fast (signoff sim of the model bench by
hand, extracted core).

A summing-node path that sampled the outputs on its bottom plates pushed the wrong way
-------------------------------------------------------------------------------------
Moving the summing-node path's top plates to vcm in p1 and to the summing nodes in p2, with the
bottom plates on the outputs in p1 and on vcm in p2, keeps the summing nodes free in p1. But a
capacitor that samples on its bottom plate hands its charge on with the opposite sign to one that
samples on its top plate, so the path fed the output common mode back positively: the start-up
common mode fell by only about 0.95 a clock, still 11.5 mV over the 8 clocks before the kick at
slow, and the cmfb bench refused the run (signoff sim of the cmfb bench, extracted core). The
next try put the path's free plates on the outputs in p1 and on the summing nodes in p2, with the
other plates on vcm, which gives the top-plate path's sign (below).

A summing-node path switched onto the summing nodes in p2 slowed p2
-------------------------------------------------------------------
With the free plates of the two 0.4 pF Cx of each summing node on outp and outn in p1 and on the
summing node in p2 (other plates on vcm), the summing nodes are free in p1 and the sign is the
top-plate path's. The cmfb bench read 1.86 mV at slow and 2.44 mV at fast (decay 0.82 and 0.83),
convert read 0.0056 and 0.0008 FS at typical with 37.8 uW (signoff sim by hand, extracted core).
The 8192-clock tones of make tone, run in a scratch copy of the project with that design (extracted
core; the run folders were not kept), read 68.31 dB at slow and 70.08 dB at fast on transistors,
against 76.83 and 74.18 dB from the model on its bench's parameters over the same records. But Cx
then loads the summing nodes in p2 and hands them the outputs' swing at the start of it, and the
step bench at the slow crossing (make crossings on that design in the same scratch copy,
extracted core) read a residual of 4.34 % and a
growing share of 0.79 % against the 0.5 % of step_nonlinear. The design was not taken. The same
path with 0.3 pF Cx read 72.5 dB at slow and 70.7 dB at fast in 2048-clock tones (diagnose baseline,
extracted core) and 2.89 mV in cmfb at slow (signoff sim, extracted core), and its step figures
have not been run. The design then kept the path in p1.

The path in p1 was later shown to set the tones. With its one charge term (2 Cx/CI1 of what the
summing nodes hold at the end of p1, taken off CI1 each clock) the model reads 68.9 dB at slow
and at fast, where the transistors read 66 to 69 dB (Design review, fourth round). The step figures that had turned
the p2 path down read p2 alone, with two steps of opposite sign. The design now takes the p2 path
with 0.3 pF Cx, whose top plates sample the outputs and meet the summing nodes, with the bottom
plates on vcm. On it the cmfb bench reads 3.1, 2.9 and 4.1 mV at tt, slow and fast (decay 0.841,
0.838 and 0.849), and convert decodes within 0.0041 FS at every corner, against 0.0119 FS at slow
with the path in p1 (signoff sim of each bench by hand, extracted core, commit 3d7617f). The
step bench of that time read a residual of 3.22 %, a growing share of 0.56 % and a peak ratio of
1.80 at slow there, against 1.24 %, 0.24 % and 1.76 with the path in p1.

The step bench's input was half its stated level
------------------------------------------------
The step deck applied level (vrefp - vrefn)/4
a side, so its +0.3 FS was 0.15 FS (0.09 V differential), and its steps of 132 mV and -95 mV were
those of that input. It now applies level (vrefp - vrefn)/2 a side, as convert does with din.

The step rows read p2 only, and a p2 figure missed the p1 leak
--------------------------------------------------------------
The earlier step bench held two
steps of opposite sign from 0.15 FS (see above), both under the tone's largest, and judged the
rows at slow only. The Cx path in p1 took the third harmonic at slow from -72.4 to -63.1 dBc while
step_nonlinear stayed met, and the p2 variant was turned down on that row although its tones were
better. The bench now holds the tone's largest and smallest steps of one sign at the tone's
largest output, and a p1 after the tone's largest Cs2 kick, at slow and fast. On the recorded
designs the p1 figures order them as their tones do, and the p2 figures do not (table below).

The first walk of the step patterns ended 160 mV apart
------------------------------------------------------
With both runs started at -0.03 V, the
larger step ran from 0.19 V to 0.36 V and the smaller from 0.46 V to 0.52 V at slow, and the
check on the two ends refused the share that grows with the step. The bench's first half clock is
a p2 that empties Cs1's zero initial charge onto CI1, which moves the output by c1 Vfs = 0.12 V,
down for d = 1 and up for d = 0. Each run now starts 0.12 V away from the level that its
pattern needs, so that the half clock brings it there, and the two steps end at 0.456 V and
0.433 V at slow.

The step rows did not order the recorded designs as their tones do
-------------------------------------------------------------------

Each design was extracted from its own spice/integ1_core.spice and layout/integ1.tcl (`make
layout && make build/extracted/integ1_core.spice`), and the step bench of commit e9067f4 was run on
it at slow and fast (signoff sim by hand). The tones are those recorded in the failure notes (2048-clock tones at 2.5 kHz,
extracted core, benches/diagnose.py) except for the Cx path in p2 at 0.4 pF, whose only tones are
the 8192-clock tones of make tone.

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Tone SNDR, HD3
     - residual_pct
     - nonlinear_pct
     - peak_ratio
     - p1_residual_uv
     - p1_output_uv
   * - Cx in p1, 0.4 pF (17ab719)
     - slow
     - 66.1 dB, -67.5 dBc
     - 1.26
     - 0.46
     - 3.04
     - 14,931
     - 21,276
   * - 
     - fast
     - 68.7 dB, -69.5 dBc
     - 0.62
     - 0.41
     - 1.10
     - 11,951
     - 14,988
   * - Cx in p2, 0.4 pF
     - slow
     - 68.31 dB (8192 clocks)
     - 4.35
     - 1.05
     - 3.10
     - 10,529
     - 11,912
   * - 
     - fast
     - 70.08 dB (8192 clocks)
     - 1.71
     - 0.80
     - 1.06
     - 7,508
     - 8,719
   * - Cx in p2, 0.3 pF (3d7617f)
     - slow
     - 72.5 dB
     - 3.27
     - 0.70
     - 3.08
     - 8,920
     - 10,092
   * - 
     - fast
     - 70.7 dB
     - 1.46
     - 0.71
     - 1.05
     - 6,505
     - 7,551

The tones rank the designs in the same order at both corners: Cx in p2 at 0.3 pF first, then Cx in
p2 at 0.4 pF, then Cx in p1. Note that the second design's tones come from another record, and that
the fast corner's margins (0.6 dB and 1.4 dB) are within what a 2048-clock record at a round
frequency moves by.

- p1_residual_uv and p1_output_uv order all three designs as their tones do, at slow and at fast.
- residual_pct and nonlinear_pct order the two designs with the path in p2 as their tones do
  (0.3 pF ahead of 0.4 pF), but they put the design with the path in p1 first, which its tones put
  last. That design loses its tone through what its Cx takes off CI1 from the summing nodes at the
  end of p1, which no figure of p2 can see.
- peak_ratio orders nothing. It spans 3.04 to 3.10 at slow and 1.05 to 1.10 at fast, and at fast
  the design with the worst tone reads highest.

So the rows step_residual and step_nonlinear do not order the recorded designs as their tones do,
and step_peak does not rank them at all.

The Cx path in p2 slowed the end of p2
--------------------------------------

At slow the committed design leaves 3.27 % of the larger step on the extracted core and 1.81 % on
its schematic (nonlinear share 0.70 % and 0.36 %). With the four switches that join Cx to the
summing nodes in p2 made 4/8 um tgates in place of 0.5/1 um tgate_small, the schematic reads
1.18 % and 0.34 % (diagnostic run at slow, schematic core, not committed). Each Cx then hangs on its
summing node through the small switch's resistance, and that slow branch leaves a tail on the
summing node at the end of p2. The rest of the gap to 0.5 % is small-signal speed, which the design
with the path in p1 also lacked (1.26 % extracted).

A row on the whole p1 residue would fail designs whose tones pass
-----------------------------------------------------------------

A residue e at the first integrator's output at the end of p1 is what Cs2 samples, so the second
integrator sees v1 + e. Referred to the input, e becomes e (1 - z^-1)/c1, which is 0.123 e at the
band edge (10 kHz) and 0.081 e at the third harmonic of the 2.1875 kHz tone. -70 dBc of the
-6 dBFS tone is 94.9 uV at the input, so a per-clock error at the output that makes -70 dBc in the
band is 773 uV at the band edge, 607 uV if a bounded error's harmonic may reach 4/pi of its peak.

The committed design reads 10,092 uV at slow and 7,551 uV at fast, ten times that bound, while its
2048-clock tones read 72.5 dB and 70.7 dB. Most of the residue is linear in the kick. A part linear
in v1 only scales c2, and a part linear in the second DAC level adds a delayed second DAC term, so
neither makes a harmonic. A row at 0.77 mV on the whole residue would therefore fail a design
whose tones pass, and no limit that the loop justifies applies to it. The step bench prints
p1_output_uv and p1_residual_uv without a row. The share of the p1 residue that grows with the
kick is treated below.

p1_residual_uv bears on the loop only where a capacitor samples the summing node in p1, as the Cx
path of 17ab719 did. There it takes 2Cx/CI1 of the residue off CI1 unshaped, 0.4 times the
residue referred to the input with Cx = 0.4 pF, and the same -70 dBc allows 237 uV. That design
read 14,931 uV at slow.

The p1 residue's growing share does not set the tones
------------------------------------------------------
To find the part of the p1 residue that grows with the Cs2 kick, a version of the step bench held
the same p1 three times with the output at +0.45 V, with Cs2 arriving from -0.6 V (a kick of
1.06 V), from -0.05 V (0.50 V) and from +0.45 V (no kick), the last two by moving the second
integrator's references 20 ns into the p1 before. Two kick sizes alone read the residue that does
not come from the kick as growth, since it is divided by each kick in turn (a share of the wrong
sign, 7.9 mV at slow). Fitted as e0 + a k + b k|k|, the growing part b k|k| at the largest kick
read 1,905 and 1,803 uV for the Cx path in p1, 1,440 and 1,344 uV for the path in p2 at 0.4 pF and
1,317 and 1,243 uV for the present design, at slow and fast (signoff sim of that version of the
step bench by hand, extracted core). That orders the designs as their tones do, as p1_output_uv
already does.

The kick that Cs2 makes depends on the last bit: k = v1 - Vfs y[n-1]. With |v1| under Vfs the
term b k|k| is b (2 Vfs v1 - y[n-1] (Vfs^2 + v1^2)), that is a part that scales c2, a delayed DAC
term and a delayed DAC level modulated by v1^2. The first integrator shapes all three before they reach the
input, and little of the last lands on the third harmonic. We put the term into the ideal loop,

::

  y[n]    = sgn(v2[n])
  v1[n+1] = v1[n] + c1 (u[n] - Vfs y[n])
  v2[n+1] = v2[n] + c2 (v1[n] + b k[n] |k[n]| - Vfs y[n]),   k[n] = v1[n] - Vfs y[n-1]

with c1 = 0.2, c2 = 0.4, Vfs = 0.6 V and the -6 dBFS, 2.1875 kHz tone over 65536 clocks with a
Hann window, and read the third harmonic and SNDR of y with b of the measured sign:

.. list-table::
   :header-rows: 1

   * - b k|k| at a 1.05 V kick
     - SNDR
     - HD3
   * - 0
     - 77.3 dB
     - -82.9 dBc
   * - 1.3 mV (the present design)
     - 78.2 dB
     - -84.8 dBc
   * - 20 mV
     - 76.5 dB
     - -80.6 dBc
   * - 70 mV
     - 70.8 dB
     - -71.6 dBc
   * - 80 mV
     - 69.0 dB
     - -69.6 dBc

The term reaches -70 dBc between 70 and 80 mV (these figures come from the ideal loop in Python,
not from transistors). The 773 uV above holds for an error whose whole amplitude lies at the band
edge, and this term spreads over the band, so it is not the limit for it. The recorded designs
read 40 to 60 times under 70 mV, so the k|k| part of what Cs2 samples is not what sets their
tones. It only follows the first amplifier's recovery from the p1 kick. A row on it would be met
by every design and rank none, and the two extra transients cost about 85 s of CPU a corner, so
the version with three kicks was not kept.
Short round tones carried the ideal loop's own pattern
------------------------------------------------------
The diagnostic tones of benches/diagnose.py ran 2048 clocks with two cycles of a 0.5 full-scale
sine (2.5 kHz, fs/1024). On that record the ideal loop, the difference equation of the
architecture's loop with c1 = 0.2 and c2 = 0.4 and nothing else, reads only 73.47 dB with its
third-harmonic bin at -79.38 dBc, and the 4096-clock record at 2.5 kHz reads 73.15 dB and
-75.12 dBc. Designs were ranked by SNDR differences of 2 to 4 dB on such records, which is
within what the loop does by itself. The design review (fourth round, row 35) found this.

The driver now reads every record beside the ideal loop on the same record: the same amplitude,
frequency, clock count, 64 settling clocks and Hann window, with the input sampled where Cs1
samples it in the fixture. Each figure line of ``run`` and of ``bits`` gives the record's figures,
then the ideal loop's SNDR and third harmonic and the record minus the ideal. With ``--model
BITS`` it adds the model's figures on the same record and the record minus the model. A second
line gives the ideal loop's range over 16 sampling instants across one clock (below). The driver
refuses a record on which the ideal loop reads under 80 dB or its third harmonic over -85 dBc.
``run`` refuses before it starts ngspice. ``bits`` reads any record and adds a line saying that its SNDR ranks nothing when the ideal loop misses the bounds on it, since the long records' tone is fixed.
``python3 benches/diagnose.py ideal --clocks N --cycles K`` reads the ideal loop alone on a record.

The default record is now 4320 clocks with three cycles (1777.78 Hz, fs/1440), so the third
harmonic lies at 5.33 kHz, and each run still takes 64 settling clocks first. It is shorter
than the 4480 clocks at 2285.7 Hz that the review proposed, which the ideal loop does not pass
at the fixture's sampling instant. Every figure of the table is the ideal loop in Python, made by
``python3 benches/diagnose.py ideal`` with the clocks and cycles of its row:

.. list-table::
   :header-rows: 1

   * - Record
     - SNDR (dB)
     - HD3 (dBc)
     - SNDR over one clock of instants (dB)
     - HD3 over one clock of instants (dBc)
     - Verdict
   * - 2048 clocks, 2.5 kHz (the former default)
     - 73.47
     - -79.38
     - 73.31 to 81.32
     - -92.20 to -75.75
     - refused
   * - 4096 clocks, 2.5 kHz
     - 73.15
     - -75.12
     - 72.83 to 79.56
     - -99.69 to -78.55
     - refused
   * - 4480 clocks, 2285.7 Hz
     - 78.77
     - -82.45
     - 72.26 to 83.32
     - -89.78 to -79.43
     - refused
   * - 4320 clocks, 1777.78 Hz (the default)
     - 83.20
     - -90.19
     - 74.61 to 83.53
     - -108.42 to -84.70
     - taken
   * - 8192 clocks, 2187.5 Hz (the tone record of benches/tone.py)
     - 79.75
     - -81.94
     - 75.59 to 79.78
     - -91.01 to -82.82
     - refused

The review's figures for the 4096 and 4480-clock records (71.4 and 80.3 dB, -72.2 and -88.7 dBc)
come out with the input sampled one clock earlier, at the model's instants (``--delay 0``), with
measure.sndr for the SNDR (71.37 and 80.32 dB) and the power of the three bins at the third
harmonic against the tone's three bins for HD3. The driver reads HD3 from the centre bins
(-74.10 and -89.75 dBc) and its own SNDR gives 71.10 and 79.90 dB there, so the 4480-clock record
misses 80 dB at either instant (the three-bin HD3 is a hand check, not a figure the driver
prints). We searched records of 2048 to 8192 clocks with tones from 1.5 to 3.3 kHz at the
fixture's instant (a hand search with the driver's ideal loop, not kept) and took the one whose
ideal loop stays best over sampling instants and small amplitude changes. Records with the tone
near 1.5 to 1.8 kHz keep the third harmonic's bin lowest (see below).

A single instant is one draw of the loop's pattern
--------------------------------------------------
The ideal loop on a short record is not a smooth function of its input. Sampling 0.01 of a clock
(4 ns) earlier takes the default record from 83.20 to 79.03 dB (``--delay 0.99``), and 0.1 % more
amplitude takes it to 76.36 dB (``--amplitude 0.5005``). Over one clock of instants it reads 74.61
to 83.53 dB, so its 83.20 dB is a good draw, and at the model's instant the same record reads
79.71 dB and -85.44 dBc. No record of 2048 to 8192 clocks that we tried holds 80 dB over a whole
clock of instants, since the loop's SQNR at -6 dBFS is about 77 dB. The range narrows with
length, to 75.59 to 79.78 dB over 8192 clocks and 76.69 to 79.14 dB over 65536 clocks at
2187.5 Hz (``--clocks 65536 --cycles 56``). The transistor loop's noise and offsets move its
pattern far more than a few nanoseconds do.

Over 65536 clocks the ideal loop's third harmonic at 2187.5 Hz stays between -83.49 and
-86.60 dBc over the clock of instants, well above its noise in one bin, so the loop itself
makes a harmonic there near -84 dBc at -6 dBFS. At 1777.78 Hz (``--clocks 64800 --cycles 45``) it
stays between -87.40 and -92.62 dBc, which is one more reason for the lower tone.

A difference from the ideal loop therefore ranks designs only where it is larger than the ideal
loop's range on that record, which is what the second line prints. On the default record that
is about 9 dB of SNDR. The third harmonic stays the useful figure, since the ideal loop's bin
stays at or under -84.7 dBc there while the recorded designs' third harmonics read -56 to
-75 dBc.

The 8192-clock transistor records beside the ideal loop
-------------------------------------------------------
The slow and fast transistor records of commit a96ccb0 (first integrator extracted, 8192 clocks
at 2187.5 Hz), read by ``python3 benches/diagnose.py bits`` on each file, keep their figures:

.. list-table::
   :header-rows: 1

   * - Record (extracted first integrator)
     - SNDR (dB)
     - HD3 (dBc)
     - Ideal loop SNDR, HD3
     - Record minus ideal
   * - slow: ss, 1.14 V, -20 C
     - 56.24
     - -56.28
     - 79.75 dB, -81.94 dBc
     - -23.50 dB, 25.67 dB
   * - fast: ff, 1.26 V, 85 C
     - 64.10
     - -64.23
     - 79.75 dB, -81.94 dBc
     - -15.65 dB, 17.71 dB

measure.sndr reads 56.24 and 64.11 dB on the same bits. Designs are to be decided on 8192-clock
records, but at 2187.5 Hz the ideal loop reads 79.75 dB and -81.94 dBc, under both bounds, so the
command adds a line to each saying that only the third harmonic and the difference from the
ideal loop rank designs on it. These two records lie far
enough below the ideal loop to show the harmonic, but two designs within a few dB of each other
are not ranked on them by SNDR.

Sampling instant of the model's tone
------------------------------------
In the fixture Cs1 samples the input as p1 falls, 1.003 periods after the deck starts (the
convert bench at tt, signoff sim, extracted first integrator), so the n-th decision integrates
the sine at n + 1 clocks. The model's tone (pulmira/model.py, used by the model half of
benches/tone.py) takes it at n clocks, so the model's record leads the transistor record by one
clock. On a short record the two read different draws of the loop's pattern, as the
4320-clock record's 83.20 and 79.71 dB show, and even over 65536 clocks at 2187.5 Hz the ideal
loop reads 78.13 dB at the fixture's instant and 77.23 dB at the model's.

The fit record's first clocks held the start-up common mode
------------------------------------------------------------
With 16 settling clocks and 104 fitted clocks at 12.3 kHz, the second integrator's p2 fit read
carry_p2_2 = -0.90 at fast (standard error 0.29), and the bench failed there (`signoff sim
signoff/pulmira.toml model --corner fast`, extracted first integrator). The output common modes
start 0.4 V off and were still 12 to 65 mV off at clock 18 and 5 to 25 mV off at clock 24, and the
second integrator's p2 residue on the first fitted clocks was up to three times that of later
clocks of the same step. The fitted clocks now start at clock 40, where both common modes are
within 1 to 3 mV, and every carry lies between 0 and 1 at every corner (Figures). 144 clocks
cost 1.76 times the time points of the old record, so the fitted clocks were cut from 104 to 80.

The p1 charge balance left a charge that follows the DAC
--------------------------------------------------------
With cp1 alone, the first integrator's p1 charge balance left 57 uV rms at slow and 47 uV at fast
on the present design (same runs as above). A term in the last decision takes it to 7.4 and 8.7
uV, with 58 and 54 uV per DAC level. The summing node moves by about 0.5 mV while p2 falls (1.5
ns), after the last sample of p2, as p2's switches open with Cs1's bottom plates still on the
DAC. The term is a constant charge of either sign, so it scales the DAC slightly and adds no
distortion. On the earlier design the same balance left 304 and 434 uV at slow and fast, and a
constant charge beside it (0.44 mV a clock at fast, from the p1 path's small switches as they
open) takes fast to 9.5 uV, so the p1 balance now has both terms.

The earlier design's p1 balance at slow is not understood
---------------------------------------------------------
On the earlier design (Cx in p1, 17ab719 in a scratch copy, `signoff sim signoff/pulmira.toml
model --corner slow`, extracted core), the p1 charge balance leaves 107 uV with both terms, and
cp1 reads 0.36 against 0.19 at fast. The model then reads 57.4 dB where the transistor tones read
66.1 and 67.7 dB. What is left repeats with the decisions' four-clock pattern, and the previous
clock's summing-node voltage at the end of p1 takes it to 57 uV, so the p1 path carries charge
from one clock to the next that the model has no term for. fit_excess reads 5.6 there, so the
residual bound marks this model as unable to judge the tone. The present design has no p1 path.

The first integrator's p2 charge balance stays above the bound
---------------------------------------------------------------
The p2 charge balance of the first integrator leaves 26.9 uV at slow and 27.9 uV at fast, 1.4 to
1.5 times the bound. No further term in the outputs, the step or the decisions lowers it at
every corner. Terms in the common modes of the summing nodes and outputs at the end of p1 take it
to 13.9 uV at slow and 9.4 uV at tt but only to 21.9 uV at fast, with coefficients that change
sign and size from corner to corner, and the model carries no common mode. On the 104-clock record at 12.3 kHz of the first failure note it read 21.5 uV over
the first 80 clocks at slow and 27.8 uV over all of them, so it grows toward the sine's trough.
It is open.

The Cx path in p2 brought a second harmonic
--------------------------------------------
The 8192-clock tones of make tone on the design with the Cx path in p2 (commit 3d7617f, extracted
first integrator, about 11,700 to 12,100 s of one core each) read 64.21, 62.52 and 68.18 dB at tt,
slow and fast. The model over the same records reads 77.62, 73.29 and 71.11 dB
(doc/records/tone.csv). Read with ``benches/diagnose.py bits``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors: SNDR, HD2, HD3
     - Model: SNDR, HD2, HD3
   * - tt
     - 64.2 dB, -64.4 dBc, -87.5 dBc
     - 76.9 dB, -98.7 dBc, -98.7 dBc
   * - slow
     - 62.5 dB, -62.8 dBc, -77.2 dBc
     - 73.0 dB, -102.5 dBc, -77.0 dBc
   * - fast
     - 68.2 dB, -71.0 dBc, -72.8 dBc
     - 70.9 dB, -104.4 dBc, -72.8 dBc

The third harmonic of the model lands within 0.2 dB of the transistors' at slow and fast, so the
model now holds the odd-order mechanism. What it misses is a second harmonic, which sets the
transistor SNDR at every corner. Taken off, the rest of each record comes to about 78 dB at tt and
74 dB at slow, within about 1 dB of the model (arithmetic on the figures above). The earlier design,
with the Cx path in p1, read 78.4 dB at tt in a record of about 4,000 clocks (Design review,
fourth round), and the Cx path is the only circuit change since, so the second harmonic comes with
it.

A fully differential stage makes even harmonics only through an asymmetry. Each summing node's
pair of Cx hands it the common mode of the outputs, which moves with the square of the signal, so
any difference between the two pairs turns that common mode into a differential charge. The
extracted core shows such a difference. To vss the p pair carries 20.9 and 13.3 fF on its top
plates and the n pair 14.9 and 26.4 fF, 7.1 fF apart, and only the n pair's cxnp couples 3.0 fF to
p1 (extraction of commit 3d7617f). The cap row and the switch row of the Cx path were also drawn
mirrored end for end, not with the p side's devices facing their n-side partners. Drawing both
rows and the channel tracks as proper p-to-n mirrors was tried by hand: it passed DRC and LVS and
balanced the couplings to the summing nodes and outputs (2.72 against 2.73 fF, 2.93 against
2.93 fF), but the pairs still carried 34.3 and 41.6 fF to vss, since those come from the trunks'
places in the spine, so it was not kept. The common mode's second harmonic in the tone and how much
of the harmonic each asymmetry makes have not been run. The model carries no common mode, so it
cannot show this loss.
