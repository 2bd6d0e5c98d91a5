Design review table
===================

The plan of the ring mixer was read twice before the first block was built, and the first block was read again once it had landed.
Each finding is listed here with its failing case, its severity, the fix now in the design and the test or run that covers it.
Where the covering test belongs to a later step, the row of signoff/pending that stands for it is named.
Rows 1 to 9 come from the first review of the plan and rows 10 to 13 from the second.
Rows 14 to 20 are findings 10 to 16 of the review of the first block as built.
Rows 21 to 25 are findings 17 to 21 of the review of the block after the generator repair, the project's own extraction and the search.
The figures of a row are those of the runs it names, made when its fix went in. Rows 21 and 22 give the loop table and the LO-start figures of the present generator, whose current limit takes its gate from its own branch.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 30 30

   * - no.
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - An NMOS or npn follower at VBIAS has no headroom on 1.08 V at -40 C.
     - high
     - VBIAS is driven by a PMOS pass device inside a loop against the replica.
     - The bias bench (benches/bias.sp) at the seven corners, where the pass device XMP8 holds VBIAS with the ring load, and the test cells-bench-tt.
   * - 2
     - A shorted constant-gm rppd raises VBIAS, so that short cannot break row 2.
     - high
     - The resistor named for the fault is R2, the lower rppd of the divider that sets VREF. Its short takes VREF to VSS, the loop turns the pass device off, and the bleed pulls VBIAS down.
     - The bias bench on the schematic with XR2 shorted gave 0.2 to 4.3 mV at the seven corners, and the test cells-short-divider holds it below 0.43 V at tt. The test cells-short-reference shows that a short of RS raises VBIAS. The fault entry's build is refused at the extraction's match, and row 24 gives its open row and the run that stands in for it.
   * - 3
     - A fixed-density replica cannot meet the flatness row and the current row together.
     - high
     - The bias follows VBE at the LO-peak density minus the LO amplitude, about -0.85 mV/K.
     - The bias bench prints VBIAS and the law at each corner. The flatness row is measured by the pvt bench, whose 30 runs (signoff sim signoff/ring_mixer.toml pvt, a corner at a time) gave 0.20 dB at the worst, with slow_hot's models at -40 C and 1.08 V. The current row is measured by conv at every corner.
   * - 4
     - The search never sees the corners that decide the flatness and current rows.
     - high
     - The worst corner of each figure is picked separately from the seven locked corners.
     - The bounded search (bin/sizer search spec/ring_mixer.spec, record in spec/ring_search.table) runs the ring alone at the three HBT corners and three temperatures, picks the worst corner of the gain, of the gain's flatness and of the ring and generator current each on its own, and holds rows 5 and 6 and the area with stated margins. The tests in tests/search.test pick each worst in both orders and hold each bound just past and just inside it, and the fault best_corner (tests/faults/best_corner.patch) plants a pick of the best corner, which search-worst-least-first catches in signoff's faults check.
   * - 5
     - The compression row depends on a current limit that was never planned.
     - high
     - The pass device's current limit is a designed value, and the comp bench is to print the mean VBIAS.
     - The bias bench prints limit_ua at each corner, and the test cells-bench-tt holds the limit above the ring load at tt. The sag under 0.6 V LO was run with the bias bench. The compression row needs the comp bench, held by the pending row ring_mixer:spec:op1db_ch1 and its twin.
   * - 6
     - The npn13G2 model adds a false base current that grows as the time step shrinks.
     - high
     - idd_ua is found quasi-statically, and the bench's step is chosen by a test against a finer step.
     - The tests conv-supply-kit (the swept mean against a plain .dc sweep of the kit model) and conv-step (the gain at the chosen step and at half of it).
   * - 7
     - The CI budget did not close.
     - high
     - The largest step is a tested value, the search runs the ring alone on a 1 GHz grid, and the first block times one extracted transient.
     - doc/budget.md, with the measured time of one conv transient of the extracted cell.
   * - 8
     - The pvt reference can run at the wrong temperature without a sign.
     - medium
     - The option follows reset, and the bench prints a temperature probe and the supply for each half.
     - The test pvt-reference-nominal runs the bench on a stand-in at 125 C and 1.32 V, and its reference half reads exactly 27 C and 1.2 V. In pvt-option-before-reset a copy of the deck with the option before the reset reads 125 C in its reference half, and both the deck and that test fail. Each of the 30 extracted runs of row 5 read its reference half at 27 C and 1.2 V.
   * - 9
     - emitter_cut is caught only while Nx stays at 5 or more.
     - medium
     - None to the design, which is never resized to catch a fault. The sizing log states the catch margin.
     - Not built yet. The fault is held by the pending row sizer:fault:emitter_cut. The first block has Nx 10, where the first review caught the cut at 15.2 dB.
   * - 10
     - A replica VBE plus a PTAT shift cannot give the bias law at its level, because such a sum is only the VBE of a higher density and falls about 1.5 mV/K.
     - high
     - VREF is a fraction of a low-density replica VBE plus a PTAT term, from the divider R1 and R2 across the replica and a PTAT current into their junction. Both coefficients follow from the law through `bin/sizer law`, which puts VREF on the law's level at its temperature and on its slope from -40 to 125 C at tt, with the replica's VBE from the Gummel cache at the current the divider leaves it.
     - The case held in part. The low-density replica falls about 1.07 mV/K in this kit, not the 1.5 to 2.2 mV/K the case assumed. The first block's hand fit came out at alpha = 0.951 with a PTAT term of 12.2 mV at 27 C for the law of 0.68 V with -0.85 mV/K. The sizes now follow from the law fit's equations (bin/sizer law spec/ring_mixer.sizes), which give alpha = 0.908 with 31.2 mV (R1 19.995 um, XMP4 2.425 um) for the search's law of 0.6747 V with -0.789 mV/K, with VREF 4.2 mV under the law at -40 and 125 C at tt. The bias bench on the extracted layout (signoff sim signoff/ring_mixer.toml bias) gave VBIAS within 7.1 mV of the law at six of the seven corners and 15.6 mV low at slow_cold, where the wcs replica follows the lower VBE of that HBT corner. The test law-vref-simulated holds the fit's VREF within 0.5 mV of the bias bench at tt at the three temperatures, law-vref-hand holds the divider's operating point against a hand calculation, law-committed holds the committed sizes to the fit, and cells-law-divider holds VREF from the divider formula against the simulation at tt.
   * - 11
     - The model's false base current loads the current-limited generator in every RF bench.
     - high
     - In conv the LO balun centre tap is a bench VCVS that copies VBIAS, and the VBIAS pin carries the ring's quasi-static mean base current together with its small-signal conductance at the solved operating point, so the generator sees its real output pole.
     - The case held on the first block. With the centre tap tied to VBIAS (tests/cases/review/lo_tap_tied.sp, tt) VBIAS averaged 0.609 V over the window at a 0.98 ps step and 0.592 V at 0.49 ps, against 0.682 V settled. The tests conv-bias-limited and conv-bias-unconverged cover the load solution, conv-conductance-multiplier holds the conductance reading at a hand-calculated 20 uS, and conv at every corner and mismatch sample fails a run whose load does not converge. The band check in each conv window catches VBIAS leaving its operating point when something in the cell disturbs the generator while the RF runs and the loop is too slow to hold it. The stand-in pair in tests/cases/conv shows it (band_slow.spice moved 4.03 mV and failed, band_fast.spice 0.62 mV and passed). It cannot catch the ring's own base current, which the bench's tap carries, nor the settling after an LO start, since each transient starts at the solved point. In the sign-off run of this table's last change no conv window moved VBIAS by more than 0.008 mV.
   * - 12
     - The settling test accepts a bias loop that is still far from settled.
     - high
     - Each transient starts from the operating point solved with the ring's mean base current and conductance as load, and a run fails if VBIAS leaves a 1 mV band in the window. Because the window starts at the settled point, the band check says nothing of how long the generator takes to get there after the LO starts, which the LO-start bench measures.
     - The case held on the first block. In the same tied run VBIAS started at 0.688 V and was still falling through the window, from 0.637 V in its first ns to 0.595 V in its last, against 0.682 V settled. The test conv-settle (two successive windows within 0.05 dB) covers the settled start, and the band check covers what row 11 says it can catch. The LO-start bench (benches/lo_start.sp) gave 189 to 463 ns to come within 1 mV at the seven corners on the extracted layout (signoff sim signoff/ring_mixer.toml lo_start), against the 1 ns that conv settles before its window.
   * - 13
     - The phase sweep for the supply current lets the current limit clip the LO peaks.
     - high
     - The LO centre tap is held at one VBIAS through the phase sweep, the mean base current loads the generator, and the sweep is repeated until VBIAS agrees. idd_ua is read at that point.
     - The case held on the first block, though with less error than the review's example, since the designed limit sits above the ring's peaks. The plan's tied sweep (tests/cases/review/phase_sweep_tied.sp) read 71.3 uA at tt and 96.6 uA at slow_hot against 75.5 and 104.4 uA with the mean ring load. The tests conv-supply-kit and conv-bias-limited cover the fix, the latter a current-limited stand-in where plain substitution diverges.
   * - 14
     - The VBIAS loop loses its phase margin when the LO is weak or off, because the ring's base conductance sets its output pole.
     - high
     - The capacitor XCC runs from drive to VBIAS in series with the nulling rppd XRZ, so the pass device and the capacitance at VBIAS set the second pole, and the bleed XMN6 sinks two Iref so the pass device keeps its transconductance with the LO off. The project's least acceptable margins are 60 degrees of phase and 10 dB of gain.
     - The case held on the first block. The kick case tests/cases/bias/lo_off_kick.sp on its generator (tests/cases/bias/core_bias_first.spice, test loop-kick-first-block) swung 46.3 mV between 1 and 2 us and 117.5 mV between 5 and 6 us at slow_cold. On the repaired generator the bias loop table in the sizing log (bin/sizer loop, 28 points) gives a least phase margin of 70.0 degrees at slow_cold with the LO off and a least gain margin of 31.4 dB, and at 0.6 V LO the loop gain stays below 0 dB in the current limit. The tests loop-margins and loop-table-committed rerun the 28 points, loop-kick-slow_cold and loop-kick-tt hold the late swing under 1 mV (both read under 0.001 mV), and loop-hand-three-pole holds the margin reading against a hand-calculated three-pole loop.
   * - 15
     - No bench sees the generator once the LO runs, so the conv band check cannot fail and the settling test runs on an ideal bias.
     - medium
     - The LO-start bench (benches/lo_start.sp) ramps the LO amplitude of a quasi-static ring load, with its conductance, from 0 to 0.2 V and to 0.6 V and prints the settling time of VBIAS to 1 mV. conv loads VBIAS with the ring's conductance as well as its mean current (row 11).
     - The LO-start bench gave 189 to 463 ns at 0.2 V and 315 to 426 ns at 0.6 V over the seven corners on the extracted layout, and 176 to 452 ns and 311 to 421 ns on the schematic (signoff sim signoff/ring_mixer.toml lo_start, with and without --schematic). The tests in tests/lo_start.test hold the settling reading against a first-order stand-in of 100 ns whose hand figure is 368.9 ns, and the band check's reach is as row 11 states.
   * - 16
     - The ring's wiring has no resistance in any figure, because signoff's extraction gives npn13G2 nets none.
     - medium
     - The project's own RC extraction (pex/, built by make from the layout and given to signoff through the configuration's extracted key) carries the wire and via resistance of every ring net from its pin to each device terminal. Each LO net runs on a metal3 lane and reaches its two base straps through 36-cut via2 arrays on the quad's centre line, so all four bases see nearly the same resistance.
     - The case held on the first block. The project's extraction of its feed gave 2.70 ohm from LOP and LOM to the bases of Q1 and Q4, 5.97 ohm to Q2 and 6.26 ohm to Q3. On the present layout it gives 1.550 ohm to Q1 and Q2 and 1.477 ohm to Q3 and Q4, 0.395 ohm to each collector and 0.473 ohm to each emitter. The tests pex-hand-lop-q1 and pex-hand-lop-q3 hold LOP's two figures within 20 % of a hand figure of 1.550 ohm, pex-lo-balance holds the four bases within 6 % of each other, and the writer refuses a feed whose own segment figures differ by more than 1 % (layout-lo-1 to layout-lo-10). With the wire resistance the gain at tt is -10.77 and -11.32 dB against -10.47 and -11.00 dB on signoff's own netlist (signoff sim signoff/ring_mixer.toml conv --corner tt --samples 0, with and without -D netlist=). The pending row ring_mixer:pex says what signoff's own extraction gives.
   * - 17
     - The CI budget cannot close by the route the budget gave.
     - high
     - The project's own extraction merges parallel fingers, and the budget is counted by runs with the DC passes included and timed on two cores.
     - pex/fingers.py merges the generator's 46 MOS fingers into 17 lines with m, and the test pex-fingers-totals holds each connection's width and drain and source areas. One conv run at tt takes 8.7 s of CPU on the project's extraction, and doc/budget.md counts every planned bench and fault by runs at that figure, with the wall time of .ci/run on two cores.
   * - 18
     - A 100-sample mismatch draw found a run that does not converge, and conv went on with the previous pass's values.
     - medium
     - conv stops with an error line and prints no figure when a sweep holds fewer phases than asked or a non-finite value, an operating point fails or a transient stops short, and ngspice's fallback operating point is turned off so that it cannot hide such a failure. The generator's two dummy npn13G2 have their collectors open, since a device with all four terminals on VSS left every cold DC solution of the cell to gmin stepping, which failed in a few mismatch draws.
     - The case held on the first block. Rebuilt at its commit, sample 64 showed the singular matrix at the base of Q4 in passes 2 and 3 and printed figures from pass 1's values. On the present cell the 100-sample draw at tt (signoff sim signoff/ring_mixer.toml conv --corner tt --samples 100) converged in every sample, with the lowest isolation 24.75 dB (sample 29, ch2). The tests conv-sweep-fails, conv-op-fails and conv-transient-fails hold the stops on stand-ins.
   * - 19
     - The conversion gain depends on the time step, and the isolation has a floor of the bench.
     - low
     - The bench's step is 8 ns / 8192, so the aliases of the LO harmonics against the step's rate fall on FFT bins, and the writer refuses a step that does not divide the window. The sizing log records the gain at the bench's step and at a fixed 0.244 ps step.
     - The case held on the first block. At 0.98 ps the 15th harmonic of the 65 GHz LO aliased to 45.41 GHz and mixed with the IF a quarter bin from the LO bin, which set the 68.8 dB floor at ch2. On signoff's own extraction of the layout before the LO feed was redrawn, the floor rose to 137.0 and 156.7 dB at the new step, and on the project's extraction of the present layout the isolation at tt is 68.3 and 66.3 dB, set by the cell. The gain at a fixed 0.244 ps step is 0.136 and 0.084 dB lower than at the bench's step (reason of bench_step_ps in the sizing log), and the test conv-step holds the gain at half the bench's step within 0.05 dB.
   * - 20
     - No resistor or capacitor network in the cell lifts the worst corner of the conversion gain to -9 dB.
     - high
     - Three recorded attempts on row 1, the third an in-cell inductive network from the kit's inductor PCell with a model from closed-form expressions.
     - The three attempts are recorded in doc/row1_study.md. Attempt 1, the bounded search, left the row at -11.63 and -12.25 dB at slow_cold after extraction and is the block's design. The best network of kit capacitors lifted the worst corner by 0.10 dB on the search's short bench and by 0.12 dB in the whole schematic cell, but after extraction it read -12.29 dB at ch2, slow_hot, and left the isolation yield at 0.95, so it was not kept. A closed-form model of the kit's inductor2 (models/inductor2.lib, tests/inductor.test) across RF or IF lost 0.22 dB or more on the short bench. The pending rows ring_mixer:spec:conversion_gain_ch1 and ring_mixer:spec:conversion_gain_ch2 hold the row.
   * - 21
     - The loop table passed an unwrapped phase, and its LO amplitudes stepped over the onset of the current limit.
     - medium
     - The loop deck writes its response and the sizer reads every figure from it, with the phase wrapped into -180 to 180 degrees. A point falls short when the phase passes 180 degrees with the loop gain above 0 dB, or when the gain crosses 0 dB more than once with the phase past 180 degrees between, and a point whose gain stays below 0 dB is given as open loop in the limit with its VBIAS. At each corner the onset of the current limit, the LO amplitude at which the loop gain at 1 kHz falls through 0 dB, is found by 10 bisection steps between 0 and 0.6 V, and the table holds it and the points 20 mV either side.
     - The case held. On the generator as it stood before row 22's change, the new metric found the onset less 20 mV short at slow_cold (0.2369 V) and fast_cold (0.248 V), where the broken loop's phase rose through 180 degrees at 0.67 and 0.92 MHz with the loop gain near 20 dB, though the kick case tests/cases/bias/onset_kick.sp decayed at both points. On the present generator the table (bin/sizer loop spec/ring_mixer.sizes, 49 points) has no point short, a least phase margin of 70.8 degrees at slow_cold with the LO off, a least gain margin of 31.3 dB at fast_hot and 0.1 V, and 21 points open loop in the limit, with the onsets between 0.2435 V at slow_hot and 0.2874 V at fast_hot. loop-margins, loop-points and loop-table-committed rerun the bisection and the 49 points in CI. loop-hand-four-pole fails a four-pole stand-in whose phase passes 180 degrees above 0 dB, the loop-unwrap tests give one margin for readings offset by 360 degrees either way, and the loop-margin and loop-gain-margin tests hold each least margin just inside and just past. loop-onset-kick-slow_cold and loop-onset-kick-tt hold the kick at the onset under 1 mV between 3.2 and 4.2 us. The second reading of the onset at tt, where VBIAS in the LO-start bench's DC solution falls 5 mV below the bias law, is 0.2433 V against 0.2658 V, 22.5 mV apart against the 20 mV asked, so loop-onset-law-tt is a listed miss. VBIAS sits 5.8 mV above the law with the LO off and sags below it as the loop gain falls, before the limit takes over.
   * - 22
     - Lowering or stopping the LO overshoots VBIAS, and no bench covered it.
     - medium
     - benches/lo_start.sp runs every LO change between off, 0.2 and 0.6 V, up and down, and prints for each the time to settle within 1 mV and the overshoot past the final value. The slow tail after the LO fell came from the reference, not the drive node. The limit node rose some 0.4 V, and the charge this moved on XMP5's gate shifted gate_p by 45 mV and vref by 52 mV on the schematic at tt, which took about 600 ns to recover. XMP5 now takes its gate from its own diode XMP9, fed by XMN7 and XRL, copies of the reference's XMN2 and XRS, so the limit and VBIAS at 0.6 V are unchanged (within 0.01 mV at the seven corners, signoff sim signoff/ring_mixer.toml bias) and the limit node no longer moves the reference. The cell grew from 12922 to 14615 um2 and the supply current by about 3 uA.
     - The case held. On the extracted layout (signoff sim signoff/ring_mixer.toml lo_start, seven corners) the falls from 0.6 V settled in 604 to 819 ns before the change and 136 to 311 ns after it, and every change now settles in 66 to 311 ns, inside the project's aim of 500 ns. The aim of at most 50 mV of overshoot is not met. Stopping the LO from 0.6 V overshoots 118 to 192 mV, stopping it from 0.2 V 53 to 67 mV at five corners, and lowering it from 0.6 to 0.2 V 50.5 and 58.5 mV at fast_cold and fast_hot (quasi-static ring load, see signoff/pending), because the pass device carries the limit with its gate at the amplifier's rail. A clamp from the limit's gate to drive cut the overshoot at tt from 153 to 45 mV under the same load but lowered the limit by up to 33 % and VBIAS at 0.6 V by up to 16 mV, so none is drawn, and the project row sizer:benches:lo_changes of signoff/pending holds the aim. The tests in tests/lo_start.test hold the settling and overshoot readings against first-order stand-ins with hand figures, and cells-limit-gate holds XMP5's gate within 1 mV of gate_p in DC at tt.
   * - 23
     - conv's load solution cannot reach the 0.6 V operating point.
     - high
     - The RF benches solve the ring load by bisection on VBIAS, 20 steps between VSS and 1.1 V less the LO amplitude, with the pin forced through 1 ohm. Each step runs the 64-phase sweep once, and the sign of the generator's output current less the ring's mean current halves the bracket, so the solution converges with the generator in its limit, where VBIAS falls steeply with the load. A bracket whose ends do not hold a crossing stops the run. The LO amplitude is a source that the solution sets, so the lift and comp benches can call it at their own amplitude. The load is solved with both tones at 0 Hz, because a DC sweep in ngspice leaves time at the previous swept value, and the tones' phase term then moved each Newton step by whole radians, which also caused the case's non-finite phases.
     - The case held. At 0.2 V the bisection gave conv's former figures within 0.0005 dB and 0.062 uA at the seven corners (signoff sim signoff/ring_mixer.toml conv at each corner before and after), and conv-former-tt holds tt. At 0.6 V full conv runs converged at the seven corners (signoff sim with --at lo_amp=0.6), and conv-lo06-lo-start holds the solved VBIAS on the project's extraction within 1 mV of the LO-start bench's DC solution at six corners. At fast_hot it is 1.23 mV apart, a listed miss, since the bench's twelve phase devices carry no wire resistance; on the schematic the two agree within 9.4 uV at every corner (conv-lo06-schematic). conv-no-crossing stops a stand-in whose generator gives less than the ring at every VBIAS. The 40 mismatch samples at 0.6 V and tt are given in the sizing log's reason of bench_bias_steps.
   * - 24
     - A short of one rppd of the replica divider is not caught by row 2.
     - high
     - The rppd_short fault draws metal4 in the layout script across R2, the divider's lower rppd, from its end at vref to its end at VSS across its four segments. A short of one segment is run as a project test and listed as a miss where row 2 does not catch it. R2 stays in four segments for the cell's outline, 176.54 by 82.77 um against 270.72 by 71.37 um with one straight rppd (sizing log, bias_div_bottom_segments).
     - Partly. The fault's build stops at the project's extraction, since signoff extract refuses the shorted layout as unmatched, so signoff counts no catch, and the pending row ring_mixer:faults:rppd_short holds it with a reason that starts with 'tool:'. The test rppd-whole-extracted stands in: with vref joined to VSS in the project's extraction the lift bench at tt reads VBIAS 0.27 mV and a lift of 0.005 dB at both channels. One segment shorted is not caught, and stays as the listed misses rppd-segment-schematic (VBIAS 0.6478 against 0.6758 V, lift 54.67 and 51.87 dB), rppd-segment-extracted (52.36 and 49.68 dB) and rppd-segment-layout, whose extraction is refused in the same way.
   * - 25
     - Row 1 is out of reach inside the cell under the bias-current row.
     - high
     - None in the cell. The locked rows conversion_gain_ch1 and conversion_gain_ch2 carry out_of_reach records that name the three attempts, the limit is unchanged, and the rows stay printed as unmet with their best figures.
     - The locked limits were copied again (rsync -rl --exclude pending from the lock), and signoff/ring_mixer.limits.toml names spec/ring_search.table, spec/ring_networks.table and spec/inductor_study.table under out_of_reach. The attempts are those of row 20, recorded in doc/row1_study.md, and the pending rows of the two conversion-gain rows hold their figures.
