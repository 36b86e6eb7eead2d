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
---------------------------------------------------------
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
