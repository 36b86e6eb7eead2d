Pulmira design notes
====================

Pulmira is a second-order CIFB loop with a one-bit quantizer, clocked at 2.56 MHz. The input is
sampled on Cs1 (2 pF a side) in p1 and integrated onto CI1 (10 pF) in p2, where the bottom plate
of Cs1 also takes the DAC level, so c1 = 0.2 and the DAC coefficient is 1. The second integrator
samples the first one's output on Cs2 (1 pF) in p1 and integrates onto CI2 (2.5 pF) in p2
(c2 = 0.4). The quantizer strobes on the rising edge of p1 and an SR latch holds d and db until the
next strobe. Full scale is vrefp - vrefn = 0.6 V peak differential.

Amplifier
---------

Each amplifier unit is a pair of sg13_lv inverters whose NMOS sources sit on vss and whose PMOS
sources share one PMOS tail to vdd, with the tail gate on the common-mode node cm. The first
integrator uses three units in parallel and the second one. Parallel units share every node, so
they act as one amplifier of that many times the width, and one replica bias serves both
integrators.

The summing nodes sit near vcm = 0.6 V, so the input NMOS has a fixed gate and its width alone
sets the unit's current, which hardly moves over the corners. The PMOS side gains over the NMOS
as the supply rises. The tail takes up that difference: at slow (1.14 V, cold) it is a switch that
drops 30 mV, and at typical and fast it drops 0.13 and 0.24 V so that the outputs sit at vcm. A
step at the start of p2 throws the summing nodes by up to 0.2 V, and with no tail in the NMOS and
only a switch in the PMOS at slow, both sides then draw several times their quiescent current.

This replaces a unit with triode tails on both sides, which held the stack near class A where
current was scarce. At slow its tails let the units draw only 1.36 times their quiescent current
at the step, so 11.1 % of the step was left at the end of p2 and the loop's third harmonic rose to
-56 dBc (doc/failures.rst). A shared gate cannot make both tails switches, since one of them is
then starved at each end of the range, so the NMOS tail is gone.

The unit is the NMOS 1.08/10.8 um (11.7 um2) and the PMOS 14.4/3 um (43 um2), sized for flicker
noise, with a 3.6/1 um tail. DC runs of one unit (schematic, inputs at 0.6 V, cm where the outputs
sit at 0.6 V, run by hand) give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit current (uA)
     - Tail gate cm (V)
     - gm per side (uS)
     - gm/Id per side (1/V)
     - DC gain (dB)
     - Trip point per volt of cm
   * - tt, 1.2 V, 27 C
     - 5.44
     - 0.65
     - 51.4
     - 18.9
     - 42.9
     - 0.95
   * - slow: ss, 1.14 V, -20 C
     - 4.89
     - 0.30
     - 54.1
     - 22.1
     - 43.5
     - 0.06
   * - fast: ff, 1.26 V, 85 C
     - 5.67
     - 0.79
     - 46.6
     - 16.4
     - 41.9
     - 1.85

Note that the tail has almost no authority at slow. That is what makes the stack class AB there,
and the common-mode paths below, not the tail, hold the output common mode.

The step bench (benches/step.sp) runs the first integrator, loaded by the second as in the
modulator, with its input at 0.5 FS and a fixed d pattern, and holds one phase for 1.2 us to read
the settled value. Two runs hold p2 after the tone's largest DAC step (0.18 V differential, from
+0.5 FS against d = 0) and its smallest of the same sign (0.06 V, from -0.5 FS), both ending at
+0.45 V, the largest output of the -6 dBFS tone. A third run holds the next p1, after the tone's
largest Cs2 kick (about 1.04 V). The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - residual_pct
     - share of the larger step left at the end of p2
   * - nonlinear_pct
     - share of that residual that grows with the step, as step times its magnitude at the larger
       step, from the two sizes
   * - peak_ratio
     - peak over quiescent supply current of the first integrator in the larger step's p2
   * - p1_output_uv, p1_residual_uv
     - the output and the summing node at the end of p1 against their settled values after the
       largest kick

On the present design it reads a residual of 3.27 % at slow and 1.46 % at fast, a growing share of
0.70 % and 0.71 %, a peak ratio of 3.08 and 1.05, and 10,092 uV and 7,551 uV at the output at the
end of p1 (signoff sim of the step bench by hand, extracted first integrator of 3d7617f). The
p2 figures are over their rows at both corners. The same bench puts the design with the Cx path
in p1 at 1.26 % and 0.46 % at slow, which it ranks ahead of the present design, while that design's
tones are the worst recorded. The p1 figures order the recorded designs as their tones do
(doc/failures.rst). At fast the tail throttles the PMOS and the stack is class A, which is what
the peak ratio of 1.05 shows. The earlier bench applied half its stated input and took its two
sizes from steps of opposite sign, which is why it read 1.24 % and 0.24 % at slow.

The amp bench (benches/amp.py) reads each amplifier's gain where it works, in the frozen p2 copy
of both integrators (benches/static_p2.inc) with the second integrator and the quantizer as
loads, held at the levels that the model bench's sine transient reaches (see Real-number model).
A DC sweep of each amplifier's differential input about zero gives its output, and the gain is
the slope of that curve, taken at every point to second order and interpolated between points.
gain1_db and gain2_db are the slope where the output crosses zero, and gain1_swing_db and
gain2_swing_db the lowest slope over the integrator's working swing, +-0.44 V for the first and
+-0.35 V for the second. Each run also checks that the frozen copy's outputs land within 10 mV of
the transient's.

During the sweep each tail gate follows its stage's output common mode from the held point. Over
the many clocks of a tone the SC CMFB keeps cm less the output common mode at bias - vcm, so the
output common mode stays put while the differential output swings. With the tail gate held
instead, the PMOS tail becomes a current source at fast, the output common mode climbs by 60 mV
at the edge of the swing and the PMOS leaves saturation, and the sweep read 25.8 dB there (unit
DC runs by hand) where the circuit keeps about 32 dB. With the whole amplifier and its wiring the
figures are (signoff sim of the amp bench at each corner, extracted first integrator):

.. list-table::
   :header-rows: 1

   * - Corner
     - gain1_db
     - gain1_swing_db
     - gain2_db
     - gain2_swing_db
   * - tt
     - 42.9
     - 39.4
     - 42.9
     - 41.2
   * - slow
     - 43.6
     - 41.9
     - 43.5
     - 42.7
   * - fast
     - 42.0
     - 31.5
     - 41.9
     - 37.0

cmbias is a replica of one side of a unit at half width whose output is tied to its own tail
gate. It lands within 15 mV of the tail level that puts the outputs at 0.6 V at typical and fast,
and 0.1 V high at slow, where the tail has so little authority that the trip point moves by less
than 10 mV for it.

Common mode
-----------

The switched-capacitor CMFB (xschem/cmfb.sch) holds cm at the output common mode plus bias - vcm.
One refresh set of 50 fF capacitors is charged between vcm and bias in p1 and placed across the
100 fF sense capacitors in p2. With bias at the replica's level the trip point, and with it the
output common mode, lands at vcm.

A common-mode error of an integrator is charge on its CI, and only charge moved onto the summing
nodes removes it. The first integrator has two paths for that. Through the top plates, in p1 the
top plates of both sides meet at a node r instead of vcm, and capacitors Cc (2 pF a side) from
each output to r, reset to vcm in p2, pull r by Cc/(Cs1 + Cc) of the output common-mode error,
which Cs1 carries into CI1 in p2. That removes about 0.1 of the error a clock and never more than
Cs1/CI1 = 0.2, and the proportional CMFB on the tail scales the step and what is left of it alike,
so the decay stays the same. Through the summing nodes, each summing node has two 0.3 pF Cx,
one from each output. Their top plates sit on outp and outn in p1 and on the summing node in p2,
and their bottom plates stay on vcm. Each pair hands its summing node 2 Cx times the output
common-mode error in p2, which adds 2 Cx/CI1 = 0.06 of decay a clock. The two Cx of a pair carry
equal and opposite differential charge, so the path moves common mode only, and no plate meets a
summing node in p1, when the summing nodes are still recovering from the kicks of Cs2 and Cc. The
second integrator keeps its top-plate path alone (Cc = Cs2 = 1 pF).

An earlier version joined each summing node to both outputs through Cx in p1 and reset every plate
in p2. Each clock it took 2 Cx/CI1 of what the summing nodes held at the end of p1 off CI1, and
that voltage is far from settled (5.6 mV rms off the settled curve at slow against 0.2 mV at the
end of p2). The loss is not linear in the signal and set the transistor tones at slow and fast
(doc/failures.rst).

The cmfb bench reads 3.1, 2.9 and 4.1 mV at tt, slow and fast, with a decay of 0.841, 0.838 and
0.849 a clock (signoff sim of the cmfb bench at each corner, extracted first integrator, commit
3d7617f). It waits out the 64 start-up clocks that the startup row allows and refuses a run whose
common mode still moved by more than 2 % of the step over the 8 clocks before the kick. It sets the
kick from a trial run so that the output common mode steps by 100 mV, and prints the error to the
settled level 20 clocks after the step, the per-clock decay over those clocks, and the step itself.
The settled level is the asymptote of the decay, so a slow decay is not hidden by a record too
short to finish it. Larger Cc alone was tried first. With 4 pF a side the decay was 0.80 a clock
with Cx, but in p1 the first amplifier then drives Cc through r and Cs2 together, and the summing
nodes still held a tenth of the output swing at the end of p1 (doc/failures.rst).

Note that the input common mode enters the same path and moves the output common mode with it.
`make inputcm` runs convert by hand at din = +0.3 with the inputs centred 50 mV either side of vcm,
on transistors with the extracted first integrator (doc/records/inputcm.csv, commit 3d7617f):

.. list-table::
   :header-rows: 1

   * - Corner
     - Input common mode (V)
     - err_fs
     - cm_mv
     - power_uw
   * - tt
     - 0.55
     - 0.0046
     - 26.9
     - 39.1
   * - tt
     - 0.65
     - 0.0026
     - 9.2
     - 36.4
   * - slow
     - 0.55
     - 0.0046
     - 37.8
     - 33.3
   * - slow
     - 0.65
     - 0.0026
     - 21.0
     - 32.9

Convert and cm stay met over 0.55 V to 0.65 V at both corners, which is the range the datasheet
states. A low input common mode eats into the cm margin, most at slow. At 0.55 V the typical
power also rises to 39.1 uW, near the 40 uW row, which is judged at vcm. The fast corner was not
run.

Switches and clock
------------------

Cs1's sampling and integrating paths use the wide transmission gate (xschem/tgate_wide.sch,
8 um / 16 um, one finger each), about 3.4 k at mid-rail at slow, and so do the first integrator's
DAC gates, since Cs1's integrating charge runs through them. The common-mode and second-integrator
switches use the 4 um / 8 um gate (xschem/tgate.sch), and the Cx path the 0.5 um / 1 um gate
(xschem/tgate_small.sch). The clock generator is a
cross-coupled NOR pair with RC gap and lag networks, 38 transistors, whose rows on gaps, delays and
high times are in signoff/pulmira.toml.

The clkgen bench loads each phase with what the modulator puts on it, counted from
spice/integ1_core.spice, spice/integ2.spice, the cmfb leaf and the quantizer:

.. list-table::
   :header-rows: 1

   * - Phase
     - Load
     - Plain-gate equivalents
   * - p1
     - two wide and two plain gates, both CMFBs, the latch's clock
     - 6.6 and the latch
   * - p1d
     - two wide, six plain and four small gates (the Cx path)
     - 10.5
   * - p2
     - two wide, four plain and four small gates, both CMFBs
     - 9.1
   * - p2d
     - two wide and six plain gates
     - 10

A wide gate counts as two plain ones, a small gate (0.5 um / 1 um) as 0.125 and a CMFB switch (0.3
um / 0.6 um) as 0.075. The latch puts 2 um of NMOS and 2 um of PMOS gate on p1 alone. We hold the
bench clock low for its first half period and give the generator's nodes that state with .ic,
because the operating point of its cross-coupled gates otherwise fails at slow and ngspice falls
back to a transient one. With both, the logs at tt, slow and fast show a direct operating point. On
the schematic (`signoff sim signoff/pulmira.toml clkgen --corner C`, commit 555ae4c) the gaps read
5.28 and 5.26 ns at tt, 7.05 and 7.03 ns at slow and 4.17 and 4.16 ns at fast, the smallest spare
is 1.47 ns (fast), the high times are at least 185.0 ns and the skew at most 0.21 ns, so every
clkgen row is met at every corner. At the five corners that benches/crossings.toml adds (make
crossings, doc/crossings.rst) every row is met too, with the smallest spare 1.45 ns at fast_low.
The clock generator's rows inside the whole modulator are not measured.

Power
-----

Power at typical by block, from benches/power.py with one supply a block (doc/records/power.csv,
written by `make doc/records/power.csv` on commit 25e6e95, transistors with the extracted first
integrator, din = +0.3, each source by its magnitude):

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
   * - First integrator (three amplifier units, CMFB, Cx path)
     - 18.9
   * - Second integrator (one unit, CMFB)
     - 6.5
   * - Quantizer
     - 2.1
   * - Clock generator and switch drive
     - 5.9
   * - Replica bias
     - 1.6
   * - References (vrefp, vrefn, vcm)
     - 2.8
   * - Total
     - 37.8

The Cx path in p2 uses eight small switches in place of twelve, and the clock generator's share
reads 5.9 uW against 6.4 uW with the path in p1.
The total is under the 40 uW limit but above the 30 uW design target. The three first-stage units
take the room that the power row leaves, which is why they are at nine tenths of the width: three
full-width units read 41.4 uW (convert by hand at +0.3, extracted core). Every source counts by its
magnitude, because the buffer that holds vrefn dissipates what the DAC sinks into it.

Layout of the first integrator
------------------------------

The first integrator's core (spice/integ1_core.spice) is drawn by layout/integ1.tcl from the kit's
Magic device generators. The capacitor array holds Cs1, CI1 and Cc as 1 pF units inside a ring of
dummy units with both plates on vss, and the four 0.3 pF Cx sit in the CMFB's capacitor row,
mirrored about its middle. Mirror pairs of positions are filled from the centre out, Cs1
first, then CI1 and Cc alternating between the sides, so a gradient moves both sides alike. The
amplifier units sit in one row between dummy transistors, with the CMFB's switches continuing the
row, and the switches in rows beside the array, the Cx switches in a row of their own. Every
device is a single finger, so the extraction holds one transistor per schematic device (93).

A bundle of Metal3 wires at a 1 um pitch carries the shared nets, and Metal4 tracks in the channels
between rows reach the devices. The outputs, summing nodes, cm and bias sit at the bundle's right
end, next to the array, and each of them runs between vss wires or free places. In every channel
the two sides' tracks mirror about r, so outp and outn, xp and xn and the other pairs sit at
opposite ends of the channel, with vss shields between the nets that remain. This matters at slow,
where the first integrator barely settles. With the first, tightly packed wiring the step bench
left 19.9 % of the step at the end of p2 (signoff run, slow, extracted), against 5.7 % with the
wiring capacitance removed (hand run of the same deck), and the outputs each carried 425 fF of
wiring, 161 fF of it between them. With the spaced and mirrored wiring the outputs carry about
245 fF (15 fF between them) and the residual was 11.1 % (clean-clone CI run, slow, extracted, the
earlier amplifier). The present core's outputs carry about 255 fF each. The summing nodes leave the
cell twice (xp xn at the array, gp gn at the amplifier inputs) and cm is a port, so the loop and
noise benches can open the loop on the extracted netlist. The cell covers 155,991 um2, and its
extraction adds 2.9 pF of wiring capacitance (signoff run of signoff/integ1.toml in the clean-clone
CI run of f60dc6f, extracted).

Quantizer
---------

The quantizer is a plain NMOS-input preamplifier with diode and cross-coupled PMOS loads (gain
about 4, 1 uA), a StrongARM latch that is reset while p1 is low, and a NAND SR latch. It decides
within 3 ns at every corner (quant bench, schematic).

Real-number model
-----------------
The model (model/pulmira.sv, run with Icarus) steps the loop once a clock. Its state is each
integrator's differential output vo and summing-node voltage vx. The settled curve of each
amplifier is vx = offset - vo (inv_gain + gain_droop w^2 + gain_bend w^4), with w the larger
single-ended excursion from mid-rail, and the output stops at the amplifier's swing. What is not
settled at the end of a phase is a share of the previous phase's error (a carry) plus a residual
of that phase's step or kick, each with a term in the step and one in step times its magnitude,
fitted apart for steps up and down. The second term stands for slewing, which leaves more of a
large step than of a small one and so distorts. Input-referred noise (kT/C of Cs1 plus the first
amplifier's in-band noise) is added to the input from a seeded Gaussian source. With every term
off the model gives the ideal loop's bits exactly, 77.3 dB at -6 dBFS.

The model steps each integrator through p1 and p2 as two charge balances of its summing node. A
capacitor that only one phase switches onto the summing node joins it with no differential charge
and leaves at the end of that phase with what the summing node then holds. The summing node's own
capacitance has one value in each phase, and neither can hold charge that such a capacitor takes
away. With c = Cs/CI, k1 and k2 the capacitance that p1 and p2 switch onto the summing node over
CI, y this clock's decision and y_last the one before, the two phases are

::

    p1:  vo' - (1 + cp1 + k1) vx' = vo - (1 + cp1) vx + injection y_last + drift_p1
    p2:  vo' - (1 + c + cp2 + k2) vx' = vo - (1 + cp2) vx + (1 + transfer) c (x - vfs y)
                                        - (leak + kc) vo + drift

where vx' is the amplifier's settled curve plus what it has not settled, as before. The terms and
where each coefficient comes from:

.. list-table::
   :header-rows: 1

   * - Path or term
     - p1
     - p2
     - Coefficient from
   * - Cs1, input and DAC
     - not on the summing node
     - c1 (x - vfs y)
     - Cs1 and CI1 of the netlist (AC run)
   * - Cx path of the present design (top plates on the outputs in p1, on the summing nodes in p2)
     - none
     - k2 = 0.077 at tt, 0.076 at slow, 0.079 at fast
     - switched1_p2 of the netlist (AC run)
   * - Cx path of the earlier design (on the summing nodes in p1, reset in p2)
     - k1 = 0.084 at slow, 0.086 at fast
     - none
     - switched1_p1 of the netlist (AC run of the earlier core)
   * - Top-plate path through r (Cc)
     - puts r on Cs1's top plates
     - kc = 3.2e-4 (0 on the schematic)
     - coupling1 of the netlist (AC run)
   * - Summing node's own capacitance
     - cp1 = 0.176 at tt, 0.146 at slow, 0.204 at fast
     - cp2 = 0.148, 0.128, 0.176
     - fit of each phase's charge balance
   * - Charge left by the switches as p2 ends
     - injection = 49, 58 and 53 uV per DAC level, drift_p1 = 3.7, 5.4 and 3.7 uV
     - none
     - fit of the p1 charge balance
   * - Leak, drift, charge-transfer error
     - none
     - leak, drift, transfer
     - fit of the p2 charge balance

The values are from the model bench on the present design (`signoff sim signoff/pulmira.toml
model --corner CORNER`, extracted first integrator), and the earlier design's from the same bench
run in a scratch copy of the project at 17ab719. The second integrator has the same terms, with
nothing switched on in p1 and its top plates' wiring (0.017 of CI2) in p2.

The netlist reading is one AC run at 100 kHz at the corner. Each integrator's summing nodes (the
first integrator's two copies joined, as the SPICE level integ1 joins them) are driven apart with
the outputs, inputs and references held, once with every switch open, once in p1 and once in p2.
What a phase adds to the open reading is the capacitance that its switches put on the summing
nodes, less Cs in p2. The run therefore tells which phase a path joins in from the netlist alone.
On the schematic the present core reads 0.66 pF in p2 and nothing in p1, and the earlier core
0.81 pF in p1 and 0.05 pF in p2 (Cs1's top-plate switches). An AC run cannot see what a path
sampled in its other phase, so the model takes every such path to bring no differential charge.
That holds because each summing node meets one capacitor from each output, or plates reset to
vcm. A path that sampled one output alone would need a term of its own. The top-plate path is
read in p1 with the outputs driven apart and the inputs held, as the charge on the input pins,
which is the charge r puts on Cs1's top plates per volt of output. r is shared by both sides, so
this is zero on the schematic and 3.5 fF on the extraction, which also counts any direct coupling
from the outputs to Cs1's bottom plates. The open reading less CI is the summing node's fixed
capacitance (0.153, 0.123 and 0.180 of CI1 at tt, slow and fast), which the parameter file prints
beside the fitted terms. cp2 lands within 0.005 of it at every corner, and cp1 0.02 to 0.03 above.

Two known answers follow from the equations and are tested. With an amplifier of gain A, a path
of k CI1 in either phase adds k vx to the charge that leaves each clock, so the decoded error
grows from din/A to din (1 + k/c1)/A. Whatever the summing node holds at the end of p2 costs
c1 + k2 of it, so a p2 path scales the loss from settling by 1 + k2/c1 (1.38 for the present Cx),
and a p1 path does the same to the share of it that p1 carries. A shortfall of 0.2 % of the
largest step with k = 1.5 c1 costs what 0.5 % costs alone (70.6 dB on the ideal loop).

The settling and charge terms are fitted from the parameter transient: 40 clocks to settle, then
80 fitted clocks of half a cycle of a -6 dBFS sine at 16 kHz, from its crest to its trough. The
record had one cycle of 40 kHz in 64 clocks after 16. It now takes 1.47 times the time points
(17,208 against 11,711 at slow, 17,584 against 12,000 at fast). A carry is the share of the last
phase's error still left, so it must lie between 0 and 1. A carry outside that range by more than
twice its standard error fails the fit. One within twice its standard error is set at the nearer
end and the other terms fitted again, since at tt p2 settles the p1 error completely and
carry_p2_1 read -0.0008. A fit that fails, for this or any other reason short of a failed
simulation, makes the model bench print sndr_db = 0 with the reason in model_failed.txt, as
convert prints diff_fs = 1. The sign-off tool counts a bench that stops under a planted fault as
an error, and with CI2 at a tenth the fit fails at tt (carry_p1_1 = 1.48, standard error 0.24).
That fault now reads 0, -22.3 and -22.3 dB at tt, slow and fast (signoff sim of the model bench in
a patched copy, extracted first integrator). A failed simulation still stops the bench.

Each fit's rms residual is printed as the error it leaves on the first integrator's output each
clock, beside the error there that makes a -70 dBc harmonic of the -6 dBFS tone (fit_bound_uv,
0.3 V x 10^(-70/20) x c1 = 19.0 uV, which the plan rounds to about 25 uV). A charge-balance
residual is output volts already. A settling residual is on the summing node and counts by what
leaves with it: c + k2 at the end of p2, k1 and the carried share at the end of p1, plus, at the
end of p1 of the first integrator, the output that Cs2 samples, which the first integrator
shapes. Every residual of the second integrator is shaped by the first, which at the third
harmonic passes 2 sin(3 pi f/fs) = 0.016 of it, over c2. fit_excess is the largest ratio of
residual to bound. The bench still prints sndr_db when fit_excess exceeds 1, so that the figure
can be compared, and we propose a project row to judge it:

::

    [[spec]]
    name = "model_fit"
    figure = "model.fit_excess"
    max = 1
    about = "Largest residual of the model's fits over the per-clock error on the first integrator's output that makes -70 dBc"

On the present design it would fail at every corner (1.42 to 1.63), from the first integrator's
p2 charge balance alone, and would stand in the pending list until that term is found.

The model bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - c1, c2
     - Cs/CI of each integrator from the netlist
   * - k_p1, k_p2
     - k1 and k2 of the first integrator
   * - gain1_db, gain2_db, vn_uv
     - as before
   * - fit_bound_uv
     - error on the first integrator's output each clock that makes -70 dBc
   * - fit_NAME_STAGE_uv
     - each fit's rms residual on the first integrator's output (curve, balance_p1, balance_p2,
       settling_p1, settling_p2, for stage 1 and 2)
   * - fit_excess
     - largest fit_NAME_STAGE_uv over fit_bound_uv
   * - sndr_db
     - the model on the -6 dBFS tone, 65536 clocks

Every parameter comes from the corner that the model is judged at, through the model bench
(benches/model.py). The capacitor ratios and the switched capacitance of each phase come from the
AC run above. A CI2 drawn at a tenth of its size reads as c2 = 3.98, and that planted fault takes
sndr to 0 dB at tt, where its fit fails, and -22.3 dB at slow and fast. The settled curve and the
swing of each amplifier come from DC sweeps of the frozen p2 copy (benches/static_p2.inc), held
at the levels that the parameter transient reaches, from -12 to +12 mV of differential input about
zero in 0.25 mV steps. The amplifier noise comes from .noise of the frozen copy at those levels.

The parameter runs live in benches/parameters.py, which the model, amp and convert benches share
within one sign-off run. Benches share no results across runs, so convert makes the same runs at its
own corner, then runs the model at its din and decodes it as it decodes the transistors. The model
that agree compares is therefore the model that sndr judges, and convert never fits the record
that it judges. A test (tests/test_commands.py) checks that the comparison sees the parameters: a
first amplifier of 31.6 or 63.2 in the parameter file moves diff_fs by din/A, and a switched path
by din (1 + k/c1)/A. A mismatch sample of convert leaves the model out, since only the cm row judges
those runs.

Model bench on the present design (0.3 pF Cx in p2), extracted first integrator, `signoff sim
signoff/pulmira.toml model --corner CORNER --out build/sim/model_CORNER`, residuals on the first
integrator's output in uV:

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db (model)
     - p1 balance
     - p2 balance
     - p1 settling
     - p2 settling
     - curve
     - fit_excess
   * - tt
     - 78.1
     - 7.9
     - 31.1
     - 0.4
     - 6.2
     - 1.2
     - 1.63
   * - slow
     - 73.3
     - 6.7
     - 26.9
     - 2.1
     - 4.9
     - 0.3
     - 1.42
   * - fast
     - 71.5
     - 9.1
     - 27.9
     - 0.3
     - 10.6
     - 10.6
     - 1.47

The second integrator's residuals stay under 7.1 uV on the first output at every corner. The
carries read 0.17, 0, 0.010 and 0.14 at tt, 0.10, 0.005, 0.011 and 0.19 at slow and 0.26, 0.007,
0.009 and 0.05 at fast (carry_p1_1, carry_p2_1, carry_p1_2, carry_p2_2). The model as committed
before these terms read 75.5 and 74.2 dB at slow and fast on the same design (same command). The
bench takes about 2 minutes 20 seconds at each corner. The amp bench's figures on the new
transient are within 0.03 dB of those on the old one at slow and fast (its static runs by hand
on each transient, both stages checked against the transient's outputs). convert at slow, on the
parameter file that the model bench writes (the two are equal), reads agree = 0.0005 FS at +0.3
and 0.0010 FS at -0.3 (`signoff sim signoff/pulmira.toml convert --corner slow --samples 0`,
extracted first integrator).

Before the present design's 8192-clock tones were run, the model was read on the records of the
tones that were run on it and its predecessors, as below. These are model runs by hand on
each bench's parameter file, with the input taken where Cs1 samples it in the fixture (one clock
after the model bench's tone), seeds 1 to 4, 64 settling clocks dropped, read with
diagnose.tone_figures (Hann). The 0.4 pF design is the present layout with the Cx capacitors
drawn at 16.3 um, in a scratch copy of the project, rather than the layout of its tones. The
earlier design is the commit 17ab719 in a scratch copy, with this model and bench.

.. list-table::
   :header-rows: 1

   * - Record and design
     - Transistors, slow and fast
     - Model, slow
     - Model, fast
   * - 2048 clocks at 2.5 kHz, 0.3 pF Cx in p2
     - 72.5 dB, 70.7 dB
     - 72.2 to 76.9 dB
     - 68.9 to 74.3 dB
   * - 8192 clocks at 2187.5 Hz, 0.3 pF Cx in p2
     - 62.5 dB, 68.2 dB (run later, make tone)
     - 71.9 to 74.8 dB
     - 70.8 to 71.4 dB
   * - 8192 clocks at 2187.5 Hz, 0.4 pF Cx in p2
     - 68.31 dB, 70.08 dB
     - 72.0 to 72.8 dB
     - 71.0 to 71.8 dB
   * - 2048 clocks at 2.5 kHz, Cx in p1 (17ab719)
     - 66.1 dB, 68.7 dB
     - 57.5 to 57.7 dB
     - 68.0 to 68.1 dB
   * - 4320 clocks at 1777.78 Hz, Cx in p1 (17ab719)
     - 67.7 dB, 70.1 dB
     - 57.3 to 57.5 dB
     - 67.6 to 68.1 dB

The ideal loop reads 73.5, 83.2 and 79.8 dB over the 2048, 4320 and 8192-clock records. The
model of its time read 76.83 and 74.18 dB over the 0.4 pF design's records, at the model's own
sampling instant, so the new model is 3.7 to 4.5 dB above the transistors at slow, where that
model was 8.5 dB above, and 0.9 to 1.7 dB above at fast, where it was 4.1 dB above. The model
bench reads 73.0 and 71.1 dB on that design at slow and fast (k2 = 0.096 and 0.100). The
2048-clock record holds 8 in-band bins, and the model's spread over seeds there (up to 5.4 dB) is
wider than any difference it could show. On the earlier design the model lands within 0.7 dB of
the 2048-clock tone at fast and 2.0 to 2.5 dB under the 4320-clock tone, but 8.4 to 10.4 dB under
both tones at slow, where its p1 charge balance leaves 107 uV (fit_excess 5.6, against 1.25 at
fast). The review gives its held-out tones as records of about 4,000 clocks, which we take to be
the diagnostic driver's 4320-clock record.

The model_fit row holds fit_excess to 1. It stands in signoff/pending, since the first
integrator's p2 charge balance leaves 27 to 31 uV at every corner.

SNDR against input amplitude on the model at each corner is recorded by `make amplitude` in
doc/records/sndr_amplitude.csv (model bench parameters of commit 25e6e95's design, extracted first
integrator). It peaks at 79.2 dB (tt, -5 dBFS), 74.5 dB (slow, -5 dBFS) and 71.3 dB (fast,
-6 dBFS), and the small-signal line gives a dynamic range of 74.3, 74.1 and 70.5 dB. At fast the model
falls to 66.2 dB at -5 dBFS and 57.0 dB at -3 dBFS, so the fast corner has no headroom above the
-6 dBFS tone. At 0 dBFS the loop overloads at every corner (53.1, 53.2 and 32.7 dB).

The 8192-clock transistor tones of `make tone` (extracted first integrator of 3d7617f, about 11,700
to 12,100 s of one core each, with a timestep guard every 0.25 ns from 2 to 16 ns after each rising
clock edge) read 64.2, 62.5 and 68.2 dB at tt, slow and fast, and the model over the same records
77.6, 73.3 and 71.1 dB (doc/records/tone.csv). The model takes each sample of the sine one clock
after its zero, where Cs1 first samples it in the fixture. Each transistor record is set by a
second harmonic that the model cannot show, since it carries no common mode (doc/failures.rst). A
record this short holds 32 in-band bins, so every figure of it is coarse.