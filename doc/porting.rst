Porting from the 1 V original
=============================

Pulmira carries a published design to SG13G2. The original is the journal paper "Design of an
ultra-low-power second-order discrete-time sigma-delta modulator with a self-biased fully
differential inverter-based amplifier for hearing-aid applications" (in Persian), a 180 nm CMOS
design at 1 V. We kept its loop as it is: CIFB, single loop, single bit, a1 = a2 = 1, c1 = 0.2 and
c2 = 0.4 (its Section 2 and Table 1), Cs1 = 2 pF, CI1 = 10 pF, Cs2 = 1 pF and CI2 = 2.5 pF (its
Table 4), 2.56 MHz and OSR 128 for a 10 kHz band. We also kept its technique, a self-biased fully
differential inverter pair with switched-capacitor CMFB in both integrators (its Section 3). What
changed is the circuit around the loop, because sg13_lv devices at 1.2 V leave far more room
between the thresholds and the supply than the original had at 1 V.

Every figure below names its run and says whether it comes from the schematic or from the
extracted first integrator. Every modulator bench simulates the first integrator's core
extracted from its layout (capacitance only) with the rest as schematics, so its figures are
tagged extracted. Figures taken from the clean-clone CI run of c817837 say so. The runs made for
this note are listed at the end.

Changes
-------

.. list-table::
   :header-rows: 1
   :widths: 18 22 32 28

   * - Original
     - Pulmira
     - Reason
     - Bench or run that shows it
   * - 1 V supply, corners at -40, 27 and 80 C (Table 3)
     - 1.2 V (1.14 V to 1.26 V), -20 C to 85 C, signed off at tt, slow and fast
     - sg13_lv is the kit's 1.2 V core device, and the specification sets the range
     - every bench, at the corners of signoff/pulmira.limits.toml
   * - Clock booster lifts the switch drive to 1.2 V (Section 4)
     - No booster, every phase swings from vss to vdd
     - sg13_lv thresholds leave the transmission gate on at mid-rail from 1.14 V
     - switch at slow: settle_db, ron_kohm
   * - Preamplifier with dynamic-threshold PMOS, body on gate (Section 4, Figure 13)
     - Plain NMOS-input preamplifier with diode and cross-coupled PMOS loads
     - it already decides within 3 ns at every corner, so a lower threshold buys nothing
     - quant at tt, slow and fast: delay_ns, errors, power_uw
   * - Inverter devices at about 20 mV above threshold, tails with 6.7 mV and 16.8 mV across
       them, tail gates at vdd/2 (Table 2)
     - Long input devices (NMOS 1.08/10.8 um, PMOS 14.4/3 um) in moderate inversion, the NMOS on
       vss, one PMOS tail 3.6/1 um with 30 mV (slow) to 0.24 V (fast) across it, its gate set by
       the CMFB
     - vdd - Vtn - abs(Vtp) is about 0.6 V at tt against 0.06 V in the original, so the
       original's bias would put the inverters in strong inversion
     - loop at tt, slow and fast: the op2 figures
   * - References at 0.2 V and 0.8 V around a 0.5 V common mode (Section 4)
     - vrefp 0.9 V, vrefn 0.3 V, vcm 0.6 V, from the bench
     - the same 0.6 V full scale, centred at the new mid-rail
     - convert at every corner: err_fs, cm_mv
   * - CMFB reference at vdd/2 (Section 3)
     - CMFB bias from cmbias, a replica of one amplifier half
     - vdd/2 leaves the output common mode 30 mV off at each supply end before process
     - convert: cm_mv at every corner and in mismatch
   * - No common-mode path besides the CMFB
     - Common-mode charge paths through the sampling capacitors' top plates and through switched
       capacitors Cx that sample both outputs in p1 and meet the summing nodes in p2
     - the tails alone cannot settle a common-mode step in 20 clocks and stay class AB
     - cmfb: err_mv and decay, convert: err_fs
   * - One amplifier per integrator
     - Three amplifier units in the first integrator, one in the second
     - the integrators must settle within p2 at slow
     - step at slow (open), convert at slow, amp
   * - Capacitor values only (Table 4)
     - 1 pF cap_cmim units, the first integrator's Cs1, CI1 and Cc in one common-centroid array
       with a ring of dummies
     - c1 = Cs1/CI1 is a loop coefficient and must track across the die
     - DRC and LVS of signoff/integ1.toml, every modulator bench on the extraction
   * - Transmission gates, sized in Figure 15
     - Gates sized by path: 8/16 um for Cs1's paths and the first DAC, 4/8 um elsewhere, 0.5/1 um
       for Cx, 0.3/0.6 um in the CMFB
     - every femtofarad of gate is charged at 2.56 MHz from the supply
     - switch at slow, convert: power_uw
   * - Two non-overlapping phases
     - Two phases and their delayed copies for bottom-plate sampling
     - the bottom-plate switches open last, so their charge does not depend on the signal
     - clkgen rows at every corner
   * - Dynamic comparator and RS flip-flop (Figures 12 and 14)
     - StrongARM latch reset while p1 is low, and a NAND SR latch
     - the StrongARM's outputs rest high, which is the NAND latch's hold state
     - quant: errors
   * - No reference decoupling
     - 2 pF cap_cmim on vrefp, vrefn and vcm
     - takes the DAC's charge steps off the reference pins, which come through 10 ohm
     - convert at every corner
   * - 5.1 uW in all, 2.3 uW of it in the amplifiers (Table 5)
     - 36.3 uW at tt
     - the amplifiers are sized to settle at slow and priced at tt
     - convert at tt: power_uw

Supply, references and corners
------------------------------

The original ran from 1 V with its references at 0.8 V and 0.2 V (Section 4), so its full scale
was 0.6 V peak differential around a 0.5 V common mode. Pulmira keeps the 0.6 V full scale and
moves everything up by 0.1 V, so vrefp = 0.9 V, vrefn = 0.3 V and vcm = 0.6 V. All three come from
the bench through 10 ohm each, and 2 pF on each pin inside the modulator takes up the DAC's
charge steps. The integrator outputs swing up to 0.22 V a side around vcm, and that range must
leave an NMOS tail and an input device's saturation voltage below it. At fast this gets tight
(see the amplifier below).

The original's corners were process corners at -40, 27 and 80 C (Table 3). Ours add the supply,
so slow is ss at 1.14 V and -20 C and fast is ff at 1.26 V and 85 C. The crossings of these ranges
are in doc/crossings.rst.

Switches without a clock booster
--------------------------------

The original clocked its transmission gates at 1.2 V through a clock booster, because at 1 V its
180 nm switches would otherwise have to be large to conduct at mid-rail (Section 4). With sg13_lv
at 1.14 V both devices of a gate still conduct at mid-rail, so Pulmira drives every switch from
the clock generator at vdd and has no booster. Mid-rail is the worst point. One 8/16 um gate at slow reads
3.03 kohm at 0.6 V, 1.9 kohm 50 mV either side and 0.2 to 0.3 kohm at the reference levels (hand
DC sweep of tgate_wide with 1 uA through it, slow, schematic).

The switch bench shows it on Cs1's sampling path at slow, the corner with the least gate drive.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - settle_db, residual of a 0.3 V to 0.6 V step at the end of p1, relative to the step
     - -95.3 dB
     - -80 dB
     - ``signoff sim signoff/pulmira.toml switch --corner slow --samples 0``, extracted
   * - ron_kohm, the sampling path's two switches in series at vcm
     - 6.03 kohm
     - none
     - the same run, from a schematic copy of the path

The on-resistance comes from a copy of the path's two switches (input to bottom plate, top plate
to r) held on from the supply, with 1 uA forced through them from their own vcm source. The
extraction adds capacitance only, so the copy has the drawn path's DC resistance. With the 1 kohm
source resistance of the bench, Cs1 sees about 7 kohm, a 14 ns time constant against at least
180 ns of p1, so the RC alone would settle far below -95 dB. What the bench reads is set by the
common-mode current that still flows through r at the end of p1 (doc/failures.rst).

The amplifier's operating point
-------------------------------

In the original's amplifier (Section 3, Table 2) each inverter carries 579 nA. The input devices
sit about 20 mV above their thresholds (Vgs of 483 mV and 493 mV against Vth of 463 mV and 476 mV),
and the tails, whose gates are at vdd/2, have 16.8 mV (PMOS) and 6.7 mV (NMOS) across them. The
tails work as near-switches, so a large step draws class-AB current. That works at 1 V because
vdd - Vtn - abs(Vtp) is only about 0.06 V there.

On sg13_lv at 1.2 V the same sum is about 0.62 V at tt, 0.43 V at slow and 0.82 V at fast (Vth of
the input devices below, body effect included). Our first cut kept near-switch tails (65 mV
and 35 mV) with a 0.6/3.6 um input NMOS. Its inverters then sat in strong inversion (gm/Id about 6
at tt and 10 at slow), the unit current fell from 5.3 uA at tt to 1.95 uA at slow, and the first
integrator's p2 time constant reached about 52 ns at slow (first cut, schematic,
doc/design_review.rst). We re-chose the devices for the new thresholds.

Our second cut kept long, wide input devices with 1 um triode tails on both sides and both tail
gates on cm. At slow its NMOS tail worked as a current source and the stack was class A, so the
first integrator slewed and the loop's third harmonic reached -56 dBc, and at fast the NMOS tail
took the drain room that the outputs need at the edge of their swing (doc/failures.rst). The
present unit re-chooses the devices once more.

* The input NMOS is 1.08/10.8 um and sits on vss. Its gate is the summing node, at vcm, so its
  width alone sets the unit's current, 4.9 to 5.7 uA over the corners.
* The input PMOS is 14.4/3 um, wide enough that at slow, where the supply is lowest, the PMOS side
  matches the NMOS with its tail fully on.
* One PMOS tail (3.6/1 um) takes up what the PMOS side gains as the supply rises. It is a switch
  at slow, so a step draws class-AB current there, and drops up to 0.24 V at fast.
* The tail gate is not at vdd/2. The CMFB sets cm, with its bias from the cmbias replica.

The loop deck holds both amplifiers' inputs and cm at the levels that a transient of the running
modulator reaches at the end of a long p2 (about 965 ns, after the clock stops), and prints the
operating point of one unit of the second amplifier there. The second amplifier is read because
it stays schematic in every run, while the extraction renumbers the devices inside the drawn first
integrator. The inverter read is the one from g2n to so2n. PMOS voltages are magnitudes, Vov is
Vgs - Vth and Vdsat is the model's saturation voltage.

.. list-table:: One unit of the second amplifier (loop bench in the clean-clone CI run of f60dc6f, extracted first integrator, the unit itself schematic)
   :header-rows: 1

   * - Device
     - Corner
     - Vgs (mV)
     - Vth (mV)
     - Vov (mV)
     - Vdsat (mV)
     - Vds (mV)
     - gm/Id (1/V)
   * - input NMOS
     - tt
     - 594
     - 196
     - 398
     - 332
     - 664
     - 5.0
   * -
     - slow
     - 592
     - 262
     - 330
     - 277
     - 675
     - 6.1
   * -
     - fast
     - 595
     - 119
     - 476
     - 395
     - 678
     - 4.2
   * - input PMOS
     - tt
     - 470
     - 368
     - 102
     - 148
     - 401
     - 14.0
   * -
     - slow
     - 509
     - 420
     - 88
     - 126
     - 426
     - 16.4
   * -
     - fast
     - 417
     - 307
     - 110
     - 170
     - 334
     - 12.3
   * - PMOS tail
     - tt
     - 548
     - 353
     - 194
     - 199
     - 136
     - 7.9
   * -
     - slow
     - 739
     - 422
     - 317
     - 268
     - 40
     - 3.5
   * -
     - fast
     - 469
     - 272
     - 196
     - 217
     - 248
     - 8.4

The unit draws 5.30 uA at tt, 4.66 uA at slow and 5.56 uA at fast (op2_unit_ua, same runs), so its
current hardly moves over the corners, since the input NMOS sits on vss with its gate at the summing
node's level near vcm. That NMOS works in strong inversion at every corner (gm/Id of about 5 at tt),
so most of the unit's transconductance comes from the PMOS, which is in moderate inversion. The
PMOS tail carries 40 mV at slow, far below its saturation voltage, so it is a switch and the stack is
class AB there, 136 mV at tt and
248 mV at fast, where it throttles the PMOS side. The earlier unit's table, with both tails,
is in this note's history (commit a96ccb0).

The original's amplifier reads 41.2 dB at tt and 27 C and 31.7 dB at ss and -40 C (Table 3). Ours
reads 42.9, 43.6 and 42.0 dB in the first integrator at tt, slow and fast, and 42.9, 43.5 and
41.9 dB in the second (amp bench, clean-clone CI run of f60dc6f, extracted).

Common mode
-----------

The original's CMFB compares the output common mode with vdd/2, which in a self-biased amplifier
is also the common-mode reference (Section 3). Pulmira keeps the switched-capacitor CMFB but
gives it a bias from cmbias, a replica of one amplifier half whose output drives its own tail
gates. That bias follows the tail level at which the outputs sit at vcm over supply, process and
temperature. The output common mode through a conversion stays within 11.5 mV of 0.6 V at tt,
24.5 mV at slow and 7.6 mV at fast (convert.cm_mv, clean-clone CI run, extracted, limit 60 mV).

Pulmira also adds a common-mode charge path that the original does not have. In p1 the top plates
of both sides' sampling capacitors meet at a node r instead of vcm, and capacitors Cc from each
output pull r by Cc/(Cs1 + Cc) of the output common-mode error. Cs1 carries that common-mode
charge into CI1 in p2. The path carries common-mode charge only, so it adds no leak to the
differential integration (doc/design.rst, Common mode). Cc is 2 pF a side in the first integrator
and 1 pF in the second. The cmfb bench still reads 10.0, 13.4 and 9.1 mV at tt, slow and fast
20 clocks after a 100 mV step, against 5 mV (clean-clone CI run, extracted), so the row is open.

Capacitors and the drawn array
------------------------------

The original gives the capacitor values (Table 4) and no construction. Pulmira builds Cs1, CI1
and Cc of the first integrator from one 1 pF cap_cmim unit (25.8 um square), two units a side for
Cs1, ten for CI1 and two for Cc, in one common-centroid array inside a ring of dummy units. The
two sides' units interleave with Cs1 at the centre, so a gradient moves both sides' Cs1:CI1
ratios alike. The second integrator stays schematic, with one unit for Cs2 and a 2.5 pF
capacitor for CI2. The drawn core is DRC clean and matches its schematic in LVS (sign-off of
signoff/integ1.toml, clean-clone CI run).

Switch sizing
-------------

Each switch is sized for its own path. Cs1's sampling and integrating paths use tgate_wide
(NMOS 8 um, PMOS 16 um, 0.13 um long), which the switch bench shows above, and so do the first
integrator's DAC gates, which Cs1's integrating charge runs through. The top-plate common-mode path
and every switch of the second integrator use tgate (4 um and 8 um), the summing-node path's Cx
switches tgate_small (0.5 um and 1 um), and the CMFB's switches are 0.3 um and 0.6 um. The clock generator also gives delayed phases p1d and p2d,
on which the bottom-plate switches open after the top-plate switches, so that their charge
injection does not depend on the signal. Its gap, delay and high-time rows are met at every
corner (clean-clone CI run).

Quantizer
---------

The original's preamplifier used dynamic-threshold PMOS devices, with each body tied to its gate,
to save power (Section 4, Figure 13). Its gain was 14.87 dB and it took 2.74 uW, the largest share
of the original's 5.1 uW (Table 5). Pulmira uses a plain NMOS-input preamplifier of about 1 uA
with diode and cross-coupled PMOS loads. Dynamic-threshold devices would need an n-well for each
PMOS and would forward-bias its source junction by its Vgs (about 0.37 V for the loads at tt, hand
operating point of the preamplifier, schematic), and the plain preamplifier already decides
quickly. We did not simulate a dynamic-threshold version.

The comparator is a StrongARM latch, reset while p1 is low and strobed on its rising edge, as the
original's dynamic comparator is on the clock's rising edge (Figure 12). During reset both of its
outputs are pulled to vdd, which is the hold state of a NAND SR latch, so the SR latch that holds
d and db until the next strobe is a NAND pair. The quant bench drives the quantizer through 1 kohm and 0.5 pF a
side with inputs of 1 mV and 0.35 V of both signs, and loads d and db with the DAC switches.

.. list-table:: Quantizer (``signoff sim signoff/pulmira.toml quant --corner tt,slow,fast --samples 0``, schematic)
   :header-rows: 1

   * - Corner
     - delay_ns (limit 20)
     - errors (limit 0)
     - power_uw
   * - tt
     - 2.16
     - 0
     - 2.15
   * - slow
     - 2.99
     - 0
     - 1.81
   * - fast
     - 1.72
     - 0
     - 2.56

Power
-----

The original spends 5.1 uW in all, 2.29 uW of it in the amplifiers (Table 5), and reaches 64.0 dB
SNDR on its transistors (Section 5). Pulmira's convert bench reads 36.3 uW at tt (clean-clone CI
run, extracted), under the 40 uW limit. The difference is the amplifiers. Ours are sized so that
the first integrator settles within p2 at slow, where the unit current is less than half of its
value at tt, and the power is then paid at tt. The block breakdown is in doc/design.rst.

Runs behind this note
---------------------

.. list-table::
   :header-rows: 1

   * - Run
     - Tag
     - Figures
   * - ``signoff sim signoff/pulmira.toml switch --corner slow --samples 0``
     - extracted (ron_kohm from a schematic copy)
     - settle_db, ron_kohm
   * - ``signoff sim signoff/pulmira.toml quant --corner tt,slow,fast --samples 0``
     - schematic
     - delay_ns, errors, power_uw
   * - ``signoff sim signoff/pulmira.toml loop --corner tt,slow,fast --samples 0``
     - extracted (the unit read is schematic)
     - op2 operating points, pm1_deg and pm2_deg unchanged
   * - ``signoff sim signoff/pulmira.toml loop --corner tt,slow,fast --samples 0 --schematic``, then
       each run folder's run.sp rerun by hand in ngspice with the print lines copied to the first
       integrator's first unit (xs1.xamp1)
     - schematic
     - the first amplifier's operating points, compared above
   * - DC sweep of one tgate_wide at slow with 1 uA through it, reltol 1e-5, by hand
     - schematic
     - the gate's on-resistance against its level
   * - operating point of the preamplifier at tt with both inputs at 0.6 V, by hand
     - schematic
     - the loads' Vgs
   * - clean-clone CI run of c817837 (``signoff run`` on each configuration)
     - extracted
     - gains, cm_mv, cmfb, step_peak, power and the clock generator's and drawn core's rows
