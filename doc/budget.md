# CI budget

## Measured runs

CI must end within 60 minutes on a machine of 2 cores, which is at most 120 CPU minutes, and the project holds itself to 100.
The budget below is counted by runs as signoff makes them, where each corner, each mismatch sample and each combination of a row's `at` is one run and each fault reruns its row.
Every figure is CPU time on the project's extraction, in which the ring's nets carry their wire resistance and the generator's fingers are merged.

| run | measured on | CPU seconds |
| --- | --- | --- |
| one conv run at tt, two transients with the DC passes | the run folder of the sign-off run at tt, rerun alone with ngspice | 8.7 |
| its DC passes alone (6 load passes, 2 conductance sweeps and the operating point) | the same deck with its transients taken out | 0.75 |
| one transient of the extracted cell at the bench's step | the difference of the two | 4.0 |
| a bare ring of four npn13G2, 2 ns at a 0.98 ps largest step | a deck of the ring alone at tt | 0.10 |

The first block took 24.9 s a transient, because Magic's extraction gave one MOS device per finger.
Merging the fingers and the folded generator brought one conv run from 55.5 s to 8.7 s.

## Budget at the measured figures

The benches that are not built yet are counted at 4.0 s a transient and 0.75 s of DC passes for each transient pair that needs the bias solution.
The search was timed whole: `taskset -c 7 tclsh bin/sizer search spec/ring_mixer.spec -workers 1` made 394 ngspice runs in 104 s of CPU. CI does not run it, and replays its record instead.
The grid is counted at 0.1 s for a 1 ns window of the bare ring, with two channels and nine HBT and temperature points a grid point.

| step | runs | transients a run | CPU minutes |
| --- | --- | --- | --- |
| conv, 7 corners | 7 | 2 | 1.0 |
| conv, 40 mismatch samples | 40 | 2 | 5.8 |
| lift, 7 corners, each channel with the LO tap on VBIAS and on 0 V | 7 | 4 | 2.0 |
| comp, 7 corners, small signal and 4 IF levels a channel | 7 | 10 | 4.8 |
| pvt, 5 corners x 3 temperatures x 2 supplies, each with its reference half | 30 | 4 | 8.8 |
| ip3, 7 corners | 7 | 2 | 1.0 |
| fault emitter_cut, conv with 40 samples and its rebuild | 40 | 2 | 6.0 |
| fault rppd_short, lift at 7 corners and its rebuild | 7 | 4 | 2.2 |
| fault best_corner, the sizer's own corner test | 1 | none | 0.1 |
| search, 37 evaluations and its validation, measured (not run in CI) | 394 | 2 | 1.7 |
| grid, 10 Nx x 16 bias levels | 160 | 18 | 4.8 |
| sizer tests, layout, extraction, DRC, LVS and LEF | none | none | 2.0 |
| total | | | 40.2 |

The total is within the project's 100 CPU minutes without cutting corners, samples or limits.
The counts of comp levels, search evaluations and grid points are those planned, and each bench is to be timed again when it is built.

## Measured CI

| run | cores | wall time | CPU minutes |
| --- | --- | --- | --- |
| `make signoff` with conv at 7 corners and 40 samples and the best_corner fault, on this machine | 8 | 44.6 s | 5.0 |
| `tclsh tests/all.tcl`, 466 tests, on this machine | 1 | 85 s | 1.5 |
| `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, on this machine, before the search | 2 | 4 min 25 s | 7.5 |
| the same, with the search's record, the law fit and the three attempts of the gain study in the tests, shared with other work | 2 | 4 min 39 s | 7.5 |
| the same at the final commit of this table, with the machine otherwise idle | 2 | 3 min 28 s | 5.8 |

The first two two-core runs shared the machine with other work on the remaining cores, so their wall times read high.
