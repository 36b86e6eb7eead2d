Design review
=============

The plan was checked before the circuits were drawn, by working concrete cases through it at the
worst corner. Each finding below names the case that fails, how the plan changed, and the bench or
run that now covers it. A later reading of the plan added the two cases at the end of the table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A class-A amplifier 1 limited by a 6 uA tail slews for most of the 180 ns phase at the peak
       Cs1 step, so the decoded DC error passes 0.02 FS at slow while a gain-only model still
       reads 75 dB.
     - Blocks
     - Tails work in triode as near-switches, so the inverters stay class AB. Amplifier 1 is three
       units in parallel. Its settling at slow is not met yet (signoff/pending).
     - convert at slow (err_fs). The model carries each amplifier's settling residual against the
       step of either sign, linear and in step times its magnitude, fitted from the model bench's
       transient at every corner.
   * - The SNDR budget did not close: 30 dB gains, 17.4 uV of noise and -72 dBc of distortion
       add to 69.8 dB.
     - Likely miss
     - Gain target of 36 dB at slow and a distortion budget of -80 dBc. The model adds kT/C noise
       at its input.
     - model.sndr_db at every corner: 77.1 dB at tt, 57.4 dB at slow and 74.2 dB at fast (model,
       parameters from the extracted first integrator at each corner, clean-clone CI run of
       f5050c7), so the budget is missed at slow, where the first integrator slews. The 8192-clock
       transistor tone at typical (make tone) reads 76.7 dB against the earlier linear model's
       77.7 dB.
   * - With the CMFB bias tied to vcm the output common mode lands near vdd/2, 30 mV off at each
       supply end before process.
     - Likely miss
     - A replica (cmbias) makes the CMFB bias, so it follows the tail level that puts the trip
       point at vcm.
     - convert.cm_mv at every corner and in mismatch.
   * - Switched-capacitor nodes have no DC path, so .op biases the amp, loop and noise decks at
       gmin levels, and a 1 G bias resistor adds 158 uV of noise.
     - Blocks
     - Gain is taken in transient as -d(vod)/d(vx) at the end of p2. For .ac and .noise the nodes
       are held at the transient's levels through 1 GH inductors, with an operating-point check.
     - amp, loop, noise.
   * - A start-up figure based on common mode alone passes a latched integrator, a metastable
       latch and a node that crosses 0.6 V on its way to a rail.
     - Blocks
     - din = +0.3, and the figure counts clocks until common modes, abs(v1), abs(v2) and
       full-swing d and db all hold to the end of 192 clocks.
     - startup at rail 0 and 1 at every corner.
   * - CI2 drawn at 0.25 pF leaves every transistor row met while the loop's SQNR falls to 32 dB.
     - Blocks
     - The model reads Cs1, CI1, Cs2 and CI2 from the simulated netlist, and limits each output at
       the swing of its amplifier's DC sweep, without which a one-bit loop does not see c2.
     - The [[fault]] tests/faults/ci2_tenth.patch must fail spec:sndr (c2 reads 3.98 and the model
       gives -22, 45 and -22 dB at tt, slow and fast, signoff sim in a patched copy), and a model test.
   * - The offset share of the DC error held only at 1 sigma, and no corner row carries mismatch.
     - Likely miss
     - Amplifier 1 input devices of 6.5 um2 (three units) and the offset budgeted at 3 sigma.
     - convert in five mismatch samples at typical: cm_mv is a row, and err_fs is recorded (0.0085
       to 0.0144 FS, schematic).
   * - The delayed phase could stay high into the other phase, so the input switch opens with Cs1
       already on the summing node.
     - Risk
     - Gaps are measured from the delayed phase falling to the other phase rising.
     - clkgen bench, own rows on gaps and delays at every corner.
   * - Amplifier current moves by three or more between slow and typical.
     - Likely miss
     - Priced at typical. The current at each corner is listed in the design notes. Sizing for
       settling at slow is still open (signoff/pending).
     - convert.power_uw at typical.
   * - About 25 convert-length runs would take 40 to 60 minutes on a 2-core machine.
     - Likely miss
     - The model comparison is folded into convert, and one slow convert run must stay under 3
       CPU minutes.
     - CPU times recorded in the README.
   * - A loop gain read by breaking at the amplifier output reads another loop, and no bench
       showed the common-mode loops.
     - Risk
     - Double injection at the amplifier inputs in p2. The cmfb bench shows the first
       common-mode loop.
     - loop (pm1_deg, pm2_deg), cmfb.
   * - The 0.01 FS agreement limit passes a model without finite gain.
     - Risk
     - The model's own tests check its DC error against din/A.
     - tests/test_model.py: at A = 31.6 the DC error is din/A within 10 % for din = 0.3, -0.3
       and 0.5, and with every term off the error is under 0.001.
   * - Triode tails give the CMFB little control. About 1 V on cm moves the trip point by
       0.06 V, so a 100 mV common-mode error on CI1 decays by about 1 % a clock, and an input
       common-mode error of Cs2 rails the second integrator's output common mode.
     - Blocks
     - A switched-capacitor common-mode charge path was added to each integrator. In p1 each
       summing node is tied through equal capacitors to both outputs, and in p2 the capacitors
       are reset to vcm. Differential charge cancels, and the common-mode error on CI shrinks by
       CI/(CI + Cx) every clock (Cx = 2 pF for CI1 = 10 pF, 1 pF for CI2 = 2.5 pF). The tail
       control stays as a trim.
     - cmfb (err_mv), convert.cm_mv.
   * - A noise deck that refers the output to a source in series with Cs1 reports about six times
       the amplifier's in-band noise, because that source reaches the output with a gain of 0.2
       while the amplifier's own noise reaches it with 1.2.
     - Likely miss
     - The noise bench integrates the .noise voltage between the amplifier inputs in p2, which is
       what Cs1 carries into CI1, and adds the white part above the band folded by sampling.
     - noise (vn_uv).

Second review: the first cut on transistors
-------------------------------------------

The first cut was read as a designer would (netlists, benches, waveforms and one clean-clone CI
run) before the slow corner was closed and the first integrator drawn. These are the cases it
found.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At slow the unit drew 1.95 uA against 5.3 uA at typical with its input NMOS in strong
       inversion, the first integrator's p2 time constant reached about 52 ns and the loop
       decoded 0.027 FS off.
     - Blocks
     - The unit was re-sized (larger devices, tails that drop more, gm/Id 17 at slow) and the
       leaking common-mode path replaced. The decoded error at slow is 0.011 FS (clean-clone CI
       run, extracted first integrator). The 34 ns time constant and the class-AB peak ratio are
       still missed (signoff/pending). The extracted wiring capacitance cost much of the settling
       at slow, and the re-routed core took the step residual from 19.9 % to 11.1 %.
     - convert at slow, step (residual_pct, peak_ratio) at slow.
   * - The common-mode charge path left Cx times the voltage between the amplifier inputs on the
       summing nodes every clock, a 4 % gain error of the DC transfer.
     - Likely miss
     - The path now runs through the sampling capacitors' top plates, which meet at a node
       pulled by the outputs' common mode, so no capacitor of it touches a summing node. At slow
       and din = +0.3 the error went from 0.027 to 0.005 FS with the old amplifier.
     - convert at every corner, with the figures before and after in doc/failures.rst.
   * - The noise row read 22.0 to 22.6 uV, 15.6 uV of it flicker noise of small input devices.
     - Likely miss
     - Input NMOS 17 um2 and PMOS 24 um2 a unit, 8.3 uV in band.
     - noise at every corner.
   * - Every switch was the same two-finger gate, so small paths loaded the clock lines.
     - Risk
     - A wide gate for Cs1's paths only, the plain gate elsewhere, and one CMFB refresh set.
       Power by block is in doc/design.rst.
     - power at typical, benches/power.py.
   * - The amp bench gave no gain at slow because the summing node was still settling.
     - Blocks
     - The amp bench now reads each gain from a DC sweep of the frozen p2 copy, so settling no
       longer enters it. gain1 reads 39.2 dB and gain2 39.3 dB at slow (signoff sim of the amp
       bench, extracted first integrator). The fit in the running loop had read 32.9 dB known
       only to 1.4 dB.
     - amp at slow.
   * - CI took about 48 minutes on 8 cores, over 3 hours on 2.
     - Blocks
     - A 38-transistor clock generator, leaner CMFB and switches drawn as single fingers,
       startup runs of 128 clocks, a timestep guard only across the latch's regeneration, and
       steps of up to 20 ns in the convert deck. One convert run at slow takes about 120 s of CPU
       (hand runs of the sign-off decks), one model bench run about 90 s, and the clean-clone CI
       5,844 to 6,470 s with the model and its fault (README, 6,212 s on fa391eb).
     - CPU of one slow convert run and of the whole CI, in the README.
   * - The drawn cell would have had no port for cm, so the frozen loop copy could not hold it.
     - Blocks
     - cm and the amplifier-side summing nodes gp and gn are labelled ports of integ1_core, and
       spice/integ1.spice joins gp to xp and gn to xn.
     - loop and noise on the extracted core, signoff/integ1.toml (pm1 at every corner).
   * - The amp leaf held cparasitic wire loads, which LVS refuses.
     - Blocks
     - The leaf holds devices only. The second integrator carries the amplifier's wire loads at
       its own SPICE level.
     - lvs in signoff/integ1.toml.
   * - Tails that drop 100 to 250 mV approach saturation and turn the stack class A.
     - Likely miss
     - The tails drop 0.1 and 0.18 V at typical. The peak-to-quiescent ratio at slow is under 3,
       so this stays open.
     - step (peak_ratio) at slow.
   * - The common-mode path could not simply be dropped, and the cmfb bench's fixed kick would
       land under its own floor once the tails gained authority.
     - Likely miss
     - The top-plate path carries common-mode charge only. The cmfb bench sizes its kick from
       two trial runs so that the step lands at 100 mV. The row reads 10.0 mV at tt, 13.4 mV at
       slow and 9.1 mV at fast (clean-clone CI run, extracted first integrator) and is open.
     - cmfb at every corner.
   * - The CPU budget of the whole CI could not hold with the model and the extracted core added.
     - Likely miss
     - As above. The whole CI's CPU time is measured on a clean clone and recorded in the README.
     - CPU of the whole CI, in the README.

Third review: the drawn first integrator and the model
------------------------------------------------------

The design with its drawn first integrator and its model was read again, with its CI run, the
model bench's static curves and 8192-clock transistor tones at slow and fast. The tones read
56.2 dB at slow and 64.1 dB at fast, with the third harmonic at -56.3 and -64.2 dBc, while the
model read 74.7 and 71.9 dB. Figures in the right-hand columns come from the signoff run of the
present design (clean-clone CI run of f60dc6f), extracted first integrator, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - convert refitted every model parameter, a constant charge term among them, to the window
       that it then compared, so agree read 0 to 0.0005 FS at every corner by construction, and
       the parameters behind sndr were compared with the transistors nowhere.
     - Blocks
     - convert makes the model bench's parameter runs at its own corner and compares the model on
       them. It fits nothing to the record that it judges. agree reads at most 0.0044 FS.
     - convert.diff_fs at every corner. A test in which a first-amplifier gain of 31.6 or 63.2 in
       the parameter file moves diff_fs by din/A.
   * - The common mode decayed by about 0.90 a clock at every corner and left 9.1 to 13.4 mV of a
       100 mV step after 20 clocks, and the kick began while the start-up was still settling.
     - Blocks
     - A switched summing-node path (Cx = 0.4 pF, in p1) beside the top-plate path adds 0.08 of
       decay a clock. cmfb reads 2.5 to 3.5 mV with a decay of 0.83 to 0.85. The bench kicks after
       64 clocks, refuses a start that still moves, sets its kick from a trial and prints the decay.
       Larger Cc alone loaded p1 too much (doc/failures.rst).
     - cmfb (err_mv, decay) at every corner.
   * - The amp bench fitted the gain in the running loop and printed no gain1 at slow, and no row
       saw the gain at the edge of the working swing, about 28 dB at fast.
     - Blocks
     - Both gains come from a DC sweep of the frozen p2 copy, at the quiescent point and as the
       lowest over +-0.44 V (first) and +-0.35 V (second), with each tail gate following its output
       common mode as the CMFB keeps it. gain1 reads 42.0 to 43.6 dB and gain1_swing 31.5 to
       41.9 dB.
     - amp (gain1_db, gain2_db, gain1_swing_db, gain2_swing_db) at every corner.
   * - The model's settling residual was linear in the step while the first integrator slewed at
       slow. An error in step times its magnitude of 0.2 % of the largest step costs the ideal
       loop about 3 dB, which no linear term shows.
     - Likely miss
     - The residual has a term in step times its magnitude for each sign, fitted from the model
       bench's sine record. On the earlier design the model then read 57.4 dB at slow against
       56.2 dB on transistors. On the present design it reads 73.6 to 77.2 dB (clean-clone CI run of
       39582cb).
     - Model tests (0.2 % and 0.5 % give 74.7 and 70.6 dB), model.sndr_db at every corner.
   * - vrefn absorbs 0.68 uW at typical and was netted off the power.
     - Risk
     - Each source's average power counts by its magnitude, in convert and in benches/power.py.
     - convert.power_uw, with tests of a sinking source in both orders.
   * - The model's SNDR at fast had 1.9 dB of margin and rested on a gain that fell to about 28 dB
       at the edge of the working swing.
     - Likely miss at a crossing
     - The first amplifier's tail no longer eats the NMOS's drain room, and the swing gain is read
       with the output common mode held. gain1_swing reads 31.5 dB at fast and sndr 73.8 dB there.
       The crossings have not been run again on this design.
     - amp gain swing figures, model.sndr_db, make crossings (open).
   * - The top-plate path carries the input common mode onto the output common mode, and the
       datasheet stated no input common-mode range.
     - Risk in use
     - The datasheet states the range over which convert and cm stay met, from `make inputcm` at
       0.55 V and 0.65 V at tt and slow.
     - make inputcm, doc/records/inputcm.csv.
   * - The transistor tones' third harmonic came from the first amplifier: slewing at slow, where
       its triode tails let it draw only 1.36 times its quiescent current, and gain falling over
       the swing at fast (2048-clock diagnostic tones with an ideal first amplifier and with the
       clock halved, doc/failures.rst).
     - Blocks
     - The unit keeps a PMOS tail alone, a switch at slow, with its NMOS on vss, and the first
       integrator takes three units at nine tenths of the width. The residual's share that grows
       with the step falls from 6.7 % to 0.24 % at slow and is 0.30 % at fast. 2048-clock tones by
       hand read 66.1 dB at slow and 68.7 dB at fast against 55.8 and 64.8 dB before, so slow still
       misses 70 dB. The Cx path samples what p1 leaves on the summing nodes, which is not in the
       step figure.
     - step_nonlinear at slow and fast; 2048-clock tones recorded in doc/failures.rst; the
       8192-clock tones of make tone (open).

Fourth review: the redesigned first integrator and its tones
------------------------------------------------------------

The redesign with a PMOS tail alone and three units at nine tenths of the width was read again
with its CI run, the model bench's per-clock samples, the step and loop logs and transistor tones
of about 4,000 clocks at each corner. Those tones read 78.4, 67.7 and 70.1 dB at typical, slow and
fast, and the model with one added charge term for the Cx path in p1 landed within 3 dB of each.
Figures in the right-hand columns come from signoff sim runs of the named bench by hand on the
present design (commit 3d7617f, extracted first integrator) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The Cx path joined each summing node to both outputs in p1 and was reset in p2, so each
       clock it took 2 Cx/CI1 of the differential summing-node voltage at the end of p1 off CI1,
       unshaped, while that voltage was far from settled (5.6 mV rms off the settled curve at
       slow). With that one charge term the model read 68.9 dB at slow and fast, as the
       transistor tones did.
     - Blocks
     - The Cx path's top plates sample the outputs in p1 and meet the summing nodes in p2, with
       the bottom plates on vcm, 0.3 pF each, so no plate meets a summing node in p1 and the path
       carries common mode only. cmfb reads 3.1, 2.9 and 4.1 mV (decay 0.841, 0.838 and 0.849),
       and convert decodes within 0.0041 FS at every corner.
     - 8192-clock transistor tones at tt, slow and fast against the model (make tone,
       doc/records/tone.csv): 64.2, 62.5 and 68.2 dB against 77.6, 73.3 and 71.1 dB. The third
       harmonic fell to -77.2 dBc at slow, but a second harmonic came with the path (-64.4, -62.8
       and -71.0 dBc), which is open; cmfb and convert at every corner.
   * - The model could not hold that loss. p1 and p2 shared one summing-node parasitic, the p1
       fit left 60 to 90 times the error behind a -67.5 dBc harmonic, carries read outside 0 to
       1, and the fit record was one cycle of 40 kHz in 64 clocks.
     - Blocks
     - Every capacitance that a phase switches onto a summing node is read from the netlist in
       that phase and carries its own charge term. The two phases have their own parasitics, a
       carry outside 0 to 1 fails the fit, the record is 80 clocks of a 16 kHz half cycle after
       40 settling clocks, and each fit's residual is printed beside the 19 uV that makes
       -70 dBc. The first integrator's p2 balance still leaves 27 to 31 uV.
     - model_fit (pending), model.sndr_db at every corner, the model's tests of the new terms, the
       tones against the model.
   * - No bench saw p1, the step bench's steps stayed under the tone's largest, and its two sizes
       were of opposite sign. The bench also applied half its stated input.
     - Likely miss
     - The step bench runs from 0.5 FS with the tone's largest and smallest steps of one sign,
       both ending at the tone's largest output, and holds a p1 after the tone's largest Cs2 kick.
       The p1 figures order the recorded designs as their tones do, the p2 figures do not, so
       step_residual and step_nonlinear stand in signoff/pending with that ordering beside them.
       The share of the p1 residue that grows with the kick sits 40 to 60 times under what the
       loop allows, so it is not what sets the tones (doc/failures.rst).
     - step at slow and fast (residual_pct, nonlinear_pct, peak_ratio, p1_output_uv,
       p1_residual_uv); the recorded designs beside their tones in doc/failures.rst.
   * - Short tones at round frequencies carry the ideal loop's own pattern, and variants were
       ranked by SNDR differences of 2 to 4 dB on them.
     - Likely miss
     - The diagnostic driver reads every record beside the ideal loop on the same record, refuses
       a screening record whose ideal loop reads under 80 dB or over -85 dBc at the third
       harmonic, and prints the ideal loop's spread over one clock of sampling instants. Its
       default record is 4320 clocks at 1777.78 Hz (83.2 dB, -90.2 dBc). The model's tone in the
       tone record samples the sine where the fixture does.
     - tests/test_diagnose.py; the driver's lines beside each record.
   * - In p1 the first amplifier drives Cc, Cx and Cs2, each precharged elsewhere, so p1 is the
       slow phase (4 % of the kick left at slow).
     - Likely miss
     - With the path in p2 nothing samples a summing node in p1, and what p1 leaves on the output
       reaches the second integrator shaped by the first. The present design leaves 10.1 and
       7.6 mV at the output after the tone's largest kick at slow and fast, and the part of it
       that grows with the kick is about 1.3 mV against the 70 mV that makes -70 dBc. p1 was not
       lightened further.
     - step p1 figures at slow and fast; the tones.
   * - At fast the PMOS tail is a saturated current source and the stack is class A, while the
       step rows were judged at slow only.
     - Likely miss
     - The step rows hold at slow and fast, step_peak at fast as a row of its own. It reads 1.05
       at fast against 3 and stands in signoff/pending. A tail kept out of saturation at fast has
       not been tried.
     - step at slow and fast and at the crossings; the fast tone.
   * - Power sits where it buys the least: the clock generator and the second integrator take a
       third of the budget.
     - Risk
     - Not taken up yet. The Cx path now uses eight small switches in place of twelve, and the
       clock bench carries them. Power reads 37.8 uW at typical.
     - power at typical; the power record by block (not made again on this design).
