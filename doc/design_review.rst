Design review table
===================

The plan of the ring mixer was read twice before the first block was built, and each finding is listed here with its failing case, its severity, the fix now in the design and the test or run that covers it.
Where the covering test belongs to a later step, the row of signoff/pending that stands for it is named.
Findings 1 to 9 come from the first review of the plan and findings 10 to 13 from the second.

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
     - The bias bench with XR2 shorted gave 0.4 to 6 mV at the seven corners, and the test cells-short-divider holds it below 0.43 V at tt. The test cells-short-reference shows that a short of RS raises VBIAS. The fault entry itself is held by the pending row sizer:fault:rppd_short.
   * - 3
     - A fixed-density replica cannot meet the flatness row and the current row together.
     - high
     - The bias follows VBE at the LO-peak density minus the LO amplitude, about -0.85 mV/K.
     - The bias bench prints VBIAS and the law at each corner. The flatness row needs the pvt bench, held by the pending row ring_mixer:spec:gain_flatness. The current row is measured by conv at every corner.
   * - 4
     - The search never sees the corners that decide the flatness and current rows.
     - high
     - The worst corner of each figure is picked separately from the seven locked corners.
     - Not built yet. The search belongs to a later step, held by the pending row sizer:search, and the planted case by sizer:fault:best_corner.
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
     - Not built yet. The pvt bench is held by the pending row ring_mixer:spec:gain_flatness.
   * - 9
     - emitter_cut is caught only while Nx stays at 5 or more.
     - medium
     - None to the design, which is never resized to catch a fault. The sizing log states the catch margin.
     - Not built yet. The fault is held by the pending row sizer:fault:emitter_cut. The first block has Nx 10, where the first review caught the cut at 15.2 dB.
   * - 10
     - A replica VBE plus a PTAT shift cannot give the bias law at its level, because such a sum is only the VBE of a higher density and falls about 1.5 mV/K.
     - high
     - VREF is a fraction of a low-density replica VBE plus a PTAT term, from the divider R1 and R2 across the replica and a PTAT current into their junction. Both coefficients are sized.
     - The case held in part. The low-density replica falls about 1.07 mV/K in this kit, not the 1.5 to 2.2 mV/K the case assumed, so the fit came out at alpha = 0.951 with a PTAT term of 12.2 mV at 27 C. The test cells-law-divider holds VREF from the divider formula against the simulation at tt, and the bias bench gave VBIAS within 8 mV of the law at six corners and 24 mV low at slow_cold, where the wcs replica follows the lower VBE of that HBT corner.
   * - 11
     - The model's false base current loads the current-limited generator in every RF bench.
     - high
     - In conv the LO balun centre tap is a bench VCVS that copies VBIAS, and the VBIAS pin carries a DC load equal to the ring's quasi-static mean base current.
     - The case held on the first block. With the centre tap tied to VBIAS (tests/cases/review/lo_tap_tied.sp, tt) VBIAS averaged 0.609 V over the window at a 0.98 ps step and 0.592 V at 0.49 ps, against 0.682 V settled. The tests conv-bias-limited and conv-bias-unconverged cover the fix, and conv at every corner and mismatch sample fails a run whose load does not converge.
   * - 12
     - The settling test accepts a bias loop that is still far from settled.
     - high
     - Each transient starts from the operating point solved with the ring's mean base current as load, and a run fails if VBIAS leaves a 1 mV band in the window.
     - The case held on the first block. In the same tied run VBIAS started at 0.688 V and was still falling through the window, from 0.637 V in its first ns to 0.595 V in its last, against 0.682 V settled. The test conv-settle (two successive windows within 0.05 dB) and the band check in every conv run cover the fix.
   * - 13
     - The phase sweep for the supply current lets the current limit clip the LO peaks.
     - high
     - The LO centre tap is held at one VBIAS through the phase sweep, the mean base current loads the generator, and the sweep is repeated until VBIAS agrees. idd_ua is read at that point.
     - The case held on the first block, though with less error than the review's example, since the designed limit sits above the ring's peaks. The plan's tied sweep (tests/cases/review/phase_sweep_tied.sp) read 71.3 uA at tt and 96.6 uA at slow_hot against 75.5 and 104.4 uA with the mean ring load. The tests conv-supply-kit and conv-bias-limited cover the fix, the latter a current-limited stand-in where plain substitution diverges.
