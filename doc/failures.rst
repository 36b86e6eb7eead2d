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

The noise figure is over its limit
----------------------------------
The noise bench reads 22.0 to 22.6 uV at 85 C (schematic, every corner), of which 15.6 to 15.8 uV is
the amplifier's in-band noise, mostly the flicker noise of the unit's small input devices. Larger
input devices would cure it at some cost in input capacitance. This is open and listed in
signoff/pending.
