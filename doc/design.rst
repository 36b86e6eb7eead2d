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

Each amplifier is a pair of sg13_lv inverters between a shared PMOS tail to vdd and a shared NMOS
tail to vss, with both tail gates on the common-mode node cm. The tails work in triode, so they
trim the stack current without limiting it during a step, and the inverters stay class AB. One
amplifier unit (xschem/amp.sch) draws about 5.3 uA at the typical corner. The first integrator
uses three units in parallel and the second integrator one unit. Parallel units share every node,
so they act as one amplifier of three times the width, and the replica bias serves both
integrators because the current density is the same.

The top-plate resets pin each amplifier's input common mode at vcm, so the inverter's trip point
must sit at vcm. cmbias is a replica of one side of a unit at half width whose output is tied to
its own tail gates. It settles where the replica's trip point is at vcm, and its output (bias)
follows that tail level over process, supply and temperature.

Supply current of the amplifiers and the replica at their operating point (DC runs of the
schematic, inputs at vcm and the tail gates on the replica's bias):

.. list-table::
   :header-rows: 1

   * - Corner
     - bias (V)
     - One unit (uA)
     - First integrator, 3 units (uA)
     - Second integrator (uA)
     - Replica (uA)
   * - tt, 1.2 V, 27 C
     - 0.544
     - 5.34
     - 16.0
     - 5.34
     - 1.43
   * - slow: ss, 1.14 V, -20 C
     - 0.480
     - 1.95
     - 5.85
     - 1.95
     - 0.51
   * - fast: ff, 1.26 V, 85 C
     - 0.764
     - 7.48
     - 22.4
     - 7.48
     - 2.06

The current moves by a factor of 2.7 between slow and typical. Power is priced at typical. At slow
the amplifiers start up and hold their gain, but they do not yet settle within p2, which is the
main open item (signoff/pending).

Common mode
-----------

The switched-capacitor CMFB (xschem/cmfb.sch) holds cm at the output common mode plus
bias - vcm, so with bias at the replica's level the output common mode lands at vcm. Because the
tails are near-switches, 1 V on cm moves the trip point by only tens of millivolts, and the tail
loop alone would take hundreds of clocks to remove a common-mode error stored on CI. Each
integrator therefore has a common-mode charge path: in p1 each summing node is tied through two
equal capacitors to the two outputs, and in p2 the capacitors are reset to vcm. The differential
charge of the two capacitors cancels, and the common-mode error on CI shrinks by CI/(CI + Cx) every
clock, with Cx = 2 pF in the first integrator and 1 pF in the second. The tail loop stays as a
trim of the trip point.

Switches and clock
------------------

Every switch is the transmission gate xschem/tgate.sch (4 um / 8 um, two fingers each). Cs1's
sampling paths use two in parallel, about 3.4 k at mid-rail at the slow corner, which settles a
0.3 V step on Cs1 to -97 dB within p1 without a clock booster (switch bench, slow, schematic). The clock
generator is a cross-coupled NOR pair whose feedback comes from the loaded delayed phases, so a
phase cannot rise until the other delayed phase has fallen. Top-plate switches open on p1 and p2,
bottom-plate switches on p1d and p2d, about 2 ns later, and the gap to the other phase is about
5 ns at every corner (clkgen bench, schematic).

Quantizer
---------

The quantizer is a plain NMOS-input preamplifier with diode and cross-coupled PMOS loads (gain
about 4, 1 uA), a StrongARM latch that is reset while p1 is low, and a NAND SR latch. It decides
within 3 ns at every corner (quant bench, schematic).
