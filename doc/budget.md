# CI budget

## Measured transient

One conv transient of the extracted ring_mixer at tt takes 24.9 s of CPU for ch1 and 24.1 s for ch2.
These were read with ngspice's `rusage cputime` around each `tran` in a copy of the tt run folder that `signoff sim signoff/ring_mixer.toml conv --corner tt --samples 0` left, on the netlist that signoff extracts from the layout.
The whole conv run, with its DC passes for the ring load, took 55.5 s in that `signoff sim` call.
The plan estimated 8 s a transient, and the schematic cell takes 10.6 to 11.0 s.

The difference comes from the bias generator's fingers.
Magic's extraction gives one device for each finger, and the extracted cell holds 45 MOS devices where the schematic has 17 MOS lines with their fingers and multipliers.
With an earlier current-limit device of 80 fingers the extracted cell had 114 MOS devices and a conv run took 110 s, while the same netlist with its parallel fingers merged by a script took 20.7 s and gave the same conversion gain within 0.001 dB.
The current-limit device was then redrawn in 16 fingers of 15 um, which gave the figure above.

## Budget at the measured figure

The table is the plan's, with every transient at 24.5 s.
The search and the grid run the bare ring on a 1 ns period and keep the plan's estimate of 0.5 s, which has not been measured yet.

| step | transients | CPU minutes |
| --- | --- | --- |
| search on the ring alone | 160 | 1.3 (estimate) |
| grid on the ring alone | 640 | 5.3 (estimate) |
| conv, 7 corners | 14 | 5.7 |
| lift, 7 corners | 28 | 11.4 |
| comp, 7 corners x 2 channels x 5 levels | 70 | 28.6 |
| pvt, 5 corners x 6 conditions x 4 | 120 | 49.0 |
| ip3, 7 corners x 2 channels | 14 | 5.7 |
| Monte Carlo, 40 samples x 2 channels | 80 | 32.7 |
| fault runs | 108 | 44.1 |
| DRC, LVS, extraction and the sizer's tests | none | 3 |
| total | | 187 |

The total is over the 120 CPU minutes that 2 cores give in 60 minutes.
The budget closes only if the extracted transient comes down to about 11 s, which a generator with fewer fingers would give, together with the cuts that the specification allows (fewer comp levels, and pvt sharing one reference per corner in one deck).
Corners, samples and limits are not cut.

## Sign-off run with the Miller-compensated generator

The sign-off run of the folded layout with the Miller-compensated generator runs conv at the seven corners and for 40 mismatch samples, which is 94 transients.
On this machine's 8 cores `make signoff` (layout, rebuilt views and `signoff run signoff/ring_mixer.toml`) took 1 min 55 s of wall time and 14.2 CPU minutes, and `tclsh tests/all.tcl` took 55 s of wall time and 0.9 CPU minutes.
One conv run of the extracted cell at tt took 15.9 s in `signoff sim signoff/ring_mixer.toml conv --corner tt --samples 0`, of which the two sweeps that read the ring's conductance took 0.27 s.
The tables above were worked out from the first block's 24.5 s transient and have not been redone at this figure.
On 2 cores the same sign-off run would take about 8 minutes, a figure worked out and not timed.

## Conv on the project's extraction

The project's extraction merges the generator's fingers and adds the ring's wire resistance.
`signoff sim signoff/ring_mixer.toml conv --corner tt --samples 0 -j 2`, pinned to two cores, took 7.1 s of wall time on it and 16.1 s on signoff's own netlist (the same command with `-D netlist=`), one run each.
The seven corners of conv took 26.4 s in one such call on the project's extraction.
The whole `signoff run -j 2 signoff/ring_mixer.toml` on it, pinned to two cores, took 3 min 16 s of wall time and 6.4 CPU minutes, and ended SIGNOFF OPEN on the rows of signoff/pending.
The tables above have not been redone at these figures.
