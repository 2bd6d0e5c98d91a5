# CI budget

## Measured runs

CI must end within 60 minutes on a machine of 2 cores, which is at most 120 CPU minutes, and the project holds itself to 100.
The budget below is counted by runs as signoff makes them, where each corner, each mismatch sample and each combination of a row's `at` is one run and each fault reruns its row.
Every figure is CPU time (user and system) on the project's extraction, in which the ring's nets carry their wire resistance and the generator's fingers are merged.
The runs were made on this session's machine, an 8-core Xeon at 2.0 GHz, each in a copy of its sign-off run folder with the kit's .spiceinit beside the deck.

| run | measured on | CPU seconds |
| --- | --- | --- |
| one conv run at tt, two transients with the DC passes, with nothing else running | the run folder of `signoff sim signoff/ring_mixer.toml conv --corner tt`, rerun twice with ngspice | 24.1 and 24.7 |
| the same run with three copies of it running beside it | four copies of the folder started at once | 24.4, 24.4, 27.6 and 28.3 |
| its DC passes alone (the bisection's 20 steps and 2 bracket ends, 2 conductance sweeps and the operating point) | the deck written without its transients, after the same header | 2.7 |
| one transient of the extracted cell at the bench's step | (24.1 - 2.7) / 2 | 10.7 |
| one lo_start run at tt, six LO changes of 3 us each | the run folder of `signoff sim signoff/ring_mixer.toml lo_start --corner tt`, rerun with ngspice | 19.4 |
| one pvt run at tt, 125 C and 1.32 V, four transients with two load solutions, with nothing else running | the run folder of `signoff sim signoff/ring_mixer.toml pvt --corner tt`, rerun twice with ngspice, the first time beside other sessions' runs at a load average of 4.4 | 52.0, and 68.4 under that load |
| one conv run at tt, 125 C and 1.32 V, with nothing else running | the run folder of `signoff sim signoff/ring_mixer.toml conv --corner tt --at temp=125 --at vdd=1.32 --samples 0`, rerun with ngspice | 28.5 |
| one run of the search's short bench, the ring alone with two 1 ns transients | build/search/e033/typ_27, rerun with ngspice | 0.69 |
| `bin/sizer loop spec/ring_mixer.sizes`, 49 table points and 70 bisection runs on 2 workers | the command, timed whole | 52 |

The former table gave 8.7 s for one conv run at tt, of which 4.0 s a transient, measured in an earlier session.
The same transient takes 10.7 s here with nothing else running, so the machines that the project is given differ by more than two times in speed, and the review's 24 to 25 s was this machine's speed rather than its load.
Three runs beside it added up to 17 %.
The budget counts the figure with three runs beside it, 28.3 s a conv run, because signoff runs its benches in parallel over the cores, so in CI every conv run shares the machine with others, and the budget must hold on the slower machine.
At that ratio a transient counts 12.6 s and a load solution 3.1 s.
The pvt run took 52.0 s alone, near the sum of conv at 125 C (28.5 s) and at 27 C (24.1 s), since its halves run at the run's conditions and at the reference.
With the 17 % of three runs beside it, the 30 runs of row 5 come to 30.4 CPU minutes, against the 28.3 counted in the table below.

## Budget at the measured figures

The benches that are not built yet are counted at 12.6 s a transient and 3.1 s for each load solution they need.
The search is not run in CI, which replays its record; 394 short-bench runs at 0.69 s come to 4.5 CPU minutes.
The grid is counted at the short bench's 0.69 s for each HBT and temperature point, nine a grid point.

| step | runs | transients a run | CPU minutes |
| --- | --- | --- | --- |
| conv, 7 corners | 7 | 2 | 3.3 |
| conv, 40 mismatch samples | 40 | 2 | 18.9 |
| lift, 7 corners, each channel with the LO tap on VBIAS and on 0 V | 7 | 4 | 6.2 |
| comp, 7 corners, small signal and 4 IF levels a channel | 7 | 10 | 15.1 |
| pvt, 5 corners x 3 temperatures x 2 supplies, each with its reference half | 30 | 4 | 28.3 |
| ip3, 7 corners | 7 | 2 | 3.3 |
| fault emitter_cut, conv with 40 samples and its rebuild | 40 | 2 | 19.9 |
| fault rppd_short, lift at 7 corners and its rebuild | 7 | 4 | 7.2 |
| fault best_corner, the sizer's own corner test | 1 | none | 0.1 |
| grid, 10 Nx x 16 bias levels | 1440 | 2 | 16.6 |
| sizer tests, measured below, with the layout and extraction of `make` (1.1) and signoff's DRC, LVS and LEF (0.3) | none | none | 10.1 |
| total | | | 129.0 |

At these figures the planned benches and faults come to 129 CPU minutes, over the 120 that two cores give in 60 minutes.
The counts that the specification allows to be cut are the comp levels, pvt's reference halves (one reference a corner in one deck) and the grid, which issue 17 already lets run under `make grid` and not in CI.
Without the grid, the total is 112.4 CPU minutes, inside 120 but over the project's own 100, so the comp levels and pvt's references are to be counted again when those benches are built.

## Measured CI

| run | cores | wall time | CPU minutes |
| --- | --- | --- | --- |
| `bash .ci/run` on a clean clone of the final commit of issues 7 to 10 with an empty HOME, earlier machine | 8 | 1 min 45 s | 5.8 |
| `taskset -c 0,1 bash .ci/run`, the same commit, earlier machine, otherwise idle | 2 | 3 min 28 s | 5.8 |
| `bash .ci/run` on a clean clone of this issue's work before its last pending row was renamed, this machine, otherwise idle | 8 | 12 min 21 s | 34.3 |
| `tclsh tests/all.tcl` after that row was renamed, this machine, otherwise idle | 1 to 2 | 8 min 8 s | 8.7 |
| `taskset -c 0,1 bash .ci/run` on a clean clone of this issue's work with its pending rows as submitted, this machine, otherwise idle | 2 | 20 min 47 s | 33.4 |

The last three rows are this machine's.
The sizer's tests grew with the load solution's tests at 0.2 and 0.6 V on the extraction, the loop table's bisection and the lo_start bench's six LO changes.
