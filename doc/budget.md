# CI budget

## Measured runs

CI must end within 60 minutes on a machine of 2 cores, which is at most 120 CPU minutes, and the project holds itself to 100.
The budget is counted by runs as signoff makes them, where each corner, each mismatch sample and each combination of a row's `at` is one run and each fault reruns its row.
Every figure is CPU time (user and system) on the project's extraction, in which the ring's nets carry their wire resistance and the generator's fingers are merged.
The runs were made on an 8-core Xeon at 2.0 GHz, each in a copy of its sign-off run folder with the kit's .spiceinit beside the deck.

| run | measured on | CPU seconds |
| --- | --- | --- |
| one conv run at tt, two transients with the DC passes, with nothing else running | the run folder of `signoff sim signoff/ring_mixer.toml conv --corner tt`, rerun twice with ngspice | 24.1 and 24.7 |
| the same run with three copies of it running beside it | four copies of the folder started at once | 24.4, 24.4, 27.6 and 28.3 |
| the same run in a later session, alone on its core | the run folder of the 2-core CI run below, rerun with ngspice | 21.0 |
| its DC passes alone (the bisection's 20 steps and 2 bracket ends, 2 conductance sweeps and the operating point) | the deck written without its transients, after the same header | 2.7 |
| one transient of the extracted cell at the bench's step | (24.1 - 2.7) / 2 | 10.7 |
| one lift run at tt, four transients and one load solution, beside two or three other runs | the run folder of `signoff sim signoff/ring_mixer.toml lift --corner tt`, rerun with ngspice | 48.0 |
| one pvt run at tt, 125 C and 1.32 V, four transients with two load solutions, with nothing else running | the run folder of `signoff sim signoff/ring_mixer.toml pvt --corner tt`, rerun twice with ngspice, the first time beside other runs at a load average of 4.4 | 52.0, and 68.4 under that load |
| one conv run at tt, 125 C and 1.32 V, with nothing else running | the run folder of `signoff sim signoff/ring_mixer.toml conv --corner tt --at temp=125 --at vdd=1.32 --samples 0`, rerun with ngspice | 28.5 |
| one lo_start run at tt, six LO changes of 3 us each | the run folder of `signoff sim signoff/ring_mixer.toml lo_start --corner tt`, rerun with ngspice | 19.4 |
| one run of the search's short bench, the ring alone with two 1 ns transients | build/search/e033/typ_27, rerun with ngspice | 0.69 |
| `bin/sizer loop spec/ring_mixer.sizes`, 49 table points and 70 bisection runs on 2 workers | the command, timed whole | 52 |


## Counted runs

The CI run counts every run that signoff makes and every test, and the total is read from the measured CI below.

| step | runs | transients a run |
| --- | --- | --- |
| conv, 7 corners and 40 mismatch samples | 47 | 2 |
| lift, 7 corners | 7 | 4 |
| pvt, 5 corners x 3 temperatures x 2 supplies, each with its reference half | 30 | 4 |
| fault rppd_short, the layout rebuilt and stopped at the extraction's match | 1 | none |
| fault best_corner, the sizer's own corner test | 1 | none |
| sizer tests, with the layout and extraction of `make` and signoff's DRC, LVS and LEF | | |

The search is not run in CI, which replays its record, and the grid is to run under `make grid`, not in CI.
The rppd_short fault stops at signoff extract, which refuses the shorted layout (signoff/pending), so its rerun of the lift row is not counted.
Where a test reads a bench on the extraction as a cross-check, it runs the bench at ch1 alone.
The comp and ip3 benches are not in this count. With both, a 2-core run of .ci/run on a branch of this work took 63 min 24 s and 112.0 CPU minutes, over the project's 100 and over the hour (Measured CI).

## Measured CI

| run | cores | wall time | CPU minutes |
| --- | --- | --- | --- |
| `bash .ci/run` on a clean clone of the final commit of issues 7 to 10 with an empty HOME, earlier machine | 8 | 1 min 45 s | 5.8 |
| `taskset -c 0,1 bash .ci/run`, the same commit, earlier machine, otherwise idle | 2 | 3 min 28 s | 5.8 |
| `bash .ci/run` on a clean clone of issue 13's work before its last pending row was renamed, otherwise idle | 8 | 12 min 21 s | 34.3 |
| `tclsh tests/all.tcl` after that row was renamed, otherwise idle | 1 to 2 | 8 min 8 s | 8.7 |
| `taskset -c 0,1 bash .ci/run` on a clean clone of issue 13's work as submitted, otherwise idle | 2 | 20 min 47 s | 33.4 |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit b6596c4, with lift, pvt and the rppd_short fault | 2 | 42 min 35 s | 71.4 |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit ceaaf97 of branch issue15, which adds the comp and ip3 benches, their tests and their rows | 2 | 63 min 24 s | 112.0 |

The last five rows are this machine's.
In the run of b6596c4 the sizer's tests took 12.4 CPU minutes, each file timed alone, of which conv.test took 2.9, rppd_short.test 2.3, lift.test 1.9, lo_start.test 1.9 and loop.test 1.3.
