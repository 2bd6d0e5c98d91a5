# Runs behind the second review

lo_tap_tied.sp runs ring_mixer from cells/ring_mixer.spice at tt and 27 C with the LO balun's centre tap tied to VBIAS, as the plan's bench had it, and the transient started from the operating point without LO.
It prints VBIAS at that operating point, and its mean over the 1 to 9 ns window and over the first and last ns of it, at largest steps of 0.98 ps and 0.49 ps.
It is run from a folder holding a copy of the kit's .spiceinit and of cells/ring_mixer.spice, with PDK=ihp-sg13g2, as `ngspice -b lo_tap_tied.sp`.

| largest step | window mean | first ns | last ns |
| --- | --- | --- | --- |
| 0.98 ps | 0.609 V | 0.637 V | 0.595 V |
| 0.49 ps | 0.592 V | 0.621 V | 0.581 V |

VBIAS starts at 0.688 V, the operating point without LO.
The bias bench gives 0.682 V at tt with the ring's quasi-static mean base current as load.
In the tied bench VBIAS is still falling through the window, because the LO-driven base current discharges the 1.35 pF on VBIAS faster than the loop, whose unity gain lies at 6.1 MHz at tt (tests/cases/bias/loop_break.sp), responds, and it falls about 16 mV further when the step is halved.

phase_sweep_tied.sp is the plan's supply-current bench, a DC sweep of LO phase over 64 points with the centre tap tied to VBIAS, so that the generator supplies each instantaneous base current.
It reads the corner's model sections, temperature and supply from corner.inc in its run folder, in the form that tests/cases/bias/README.md shows, and cells/ring_mixer.spice beside it.

| corner | swept mean supply current | least VBIAS in the sweep | conv's idd_ua |
| --- | --- | --- | --- |
| tt | 71.3 uA | 0.676 V | 75.5 uA |
| slow_hot | 96.6 uA | 0.579 V | 104.3 uA |

conv's figures come from the sign-off run of the extracted cell, and the swept ones from the schematic.
The schematic's bias bench gives 75.5 uA at tt and 104.4 uA at slow_hot with the mean ring load, so the tied sweep reads about 4 and 8 uA low.
