# Conversion-gain study

## The row

Row 1 of the specification asks for a conversion gain of at least -9 dB at both channels, at every corner, on the extracted layout.
The block is a passive ring of four npn13G2 with IF on the collectors and RF on the emitters, biased by core_bias at VBIAS.
The specification lets the row stand at a release only when analysis and three recorded attempts show it out of reach.
This record holds the three attempts, each with its decks, corners and figures, and where the row stands after them.
The stretch row of -6 dB is printed with the same figure.

## Attempt 1, the bounded search

### Decks and corners

The search (`bin/sizer search spec/ring_mixer.spec`) runs the ring alone with an ideal bias source that follows the law, ideal baluns and the extracted wire resistance of the ring's nets.
It walks Nx, the devices per ring position, an rsil in series with each base, the law's level and its slope, from the first guess, in 37 evaluations of 9 points each.
The points are the three HBT corners at -40, 27 and 125 C, and the gain's worst corner is taken from the five of them that the locked corners stand for.
Every evaluation, its decks and its figures are in spec/ring_search.table.
The pick was laid out, the generator was resized for its law with `bin/sizer law spec/ring_mixer.sizes`, and `make signoff` ran conv on the project's extraction.

### Pick

| size | value |
| --- | --- |
| Nx | 10 |
| devices per ring position | 1 |
| base resistor | none |
| law at 27 C | 0.6747 V |
| law slope | -0.789 mV/K |

### Figures

| figure | ch1 | ch2 |
| --- | --- | --- |
| short bench, worst corner (1 GHz grid, 0.98 ps) | -11.22 dB, slow_cold | -11.83 dB, slow_cold |
| short bench at the pick, 0.245 ps step | | -11.99 dB, slow_cold |
| short bench at the pick, exact channels of the spec file | | -11.77 dB, slow_cold |
| sign-off, extracted, worst corner | -11.63 dB, slow_cold | -12.25 dB, slow_cold |
| sign-off, extracted, tt | -10.77 dB | -11.32 dB |

The sign-off figures come from `make signoff` on the present main.
The first block's hand-picked law of 0.68 V with -0.85 mV/K, with its generator sizes, gave -11.61 and -12.23 dB at slow_cold in the sign-off run on the same layout and extraction before the search, so the search's pick reads 0.02 dB lower at sign-off.
That difference is smaller than the 0.23 dB by which the short bench moves with its step at the pick.

### Why the search stops short of -11.30 dB

An earlier ring study on the schematic, with an ideal bias, exact channels and no wires, reached -11.30 dB at its worst corner with 30 ohm in series with each base and 0.73 V at 27 C.
In the search's record that direction is cut off by the current row.
A level of 0.7122 V with no base resistor (evaluation 12) draws 282 uA at slow_hot with the generator's own current, past the 180 uA the search allows under the 200 uA limit.
At the level the current row allows, base resistors lose gain: 10 ohm read -12.43 dB and 20 ohm -13.24 dB at the worst corner (evaluations 24 and 19).
Runs of the search's short bench at the study's point, which the record does not keep, read -11.33 dB with an ideal 30 ohm and no wires, -11.65 dB with the kit's rsil, whose resistance rises at the wcs corner and at 125 C, and -11.84 dB with the wires.

### Outcome

Attempt 1 leaves row 1 unmet at -11.63 dB for ch1 and -12.25 dB for ch2, both at slow_cold.
The stretch row of -6 dB is missed by the same figures.

## Attempt 2, kit resistor and capacitor networks

### Decks and corners

`bin/sizer networks spec/ring_mixer.spec` runs a fixed set of networks of the kit's devices on the search's short bench, at the search's pick of attempt 1.
The deck is the search's own, with the kit's capacitor library added and the network's cap_cmim devices after the ring.
The capacitor and resistor corners follow the HBT corner, so cap_wcs (1.1 times the typical capacitance) runs with hbt_wcs.
Each network is run at the same nine HBT and temperature points and judged as the search judges a point.
The objective is the lower gain of the two channels at its worst locked corner, and row 5, row 6 with the generator's budget and the area row must hold within the search's margins.
The area adds each capacitor's box, its side plus 0.6 um of metal on each edge, to the search's estimate.
The best network and the plain ring were then run again at the search's fine step of 0.245 ps, on the exact channels of the spec file with its 8 ns period, and on those channels at the fine step.
Every network, its decks and its figures are in spec/ring_networks.table.

| network | devices |
| --- | --- |
| plain | the pick of attempt 1, no network |
| rf_cmim_3, 5, 8 | one cmim of 3, 5 or 8 um square from RFP to RFM |
| if_cmim_5, 10, 15 | one cmim of 5, 10 or 15 um square from IFP to IFM |
| base_cmim_2, 4, 8 | a cmim of 2, 4 or 8 um square from each device's base to VSS |
| rsil_R_level | an rsil of 10, 20 or 30 ohm in series with each base, with the law raised 5, 10 or 15 mV at 27 C |
| combination | the best network of each kind that beats the plain ring, put together |

The law was raised no further because row 6 reads 166.6 uA at slow_hot with 10 ohm at 0.6897 V, and the search's record puts 282 uA at 0.7122 V, past the 180 uA bound that the margin leaves.

### Figures

The figures are from `bin/sizer networks spec/ring_mixer.spec` on the short bench (1 GHz grid, 0.98 ps), with the worst locked corner of each channel.
Every network held rows 5 and 6 and the area row within the margins.

| network | ch1 | ch2 | move of the objective |
| --- | --- | --- | --- |
| plain | -11.22 dB, slow_cold | -11.83 dB, slow_cold | |
| rf_cmim_3 | -11.82 dB, slow_cold | -12.53 dB, slow_cold | -0.70 dB |
| rf_cmim_5 | -13.06 dB, slow_cold | -14.02 dB, slow_hot | -2.19 dB |
| rf_cmim_8 | -16.19 dB, slow_hot | -17.53 dB, slow_hot | -5.70 dB |
| if_cmim_5 | -11.03 dB, slow_hot | -11.75 dB, slow_hot | +0.08 dB |
| if_cmim_10 | -12.19 dB, slow_hot | -13.34 dB, slow_hot | -1.51 dB |
| if_cmim_15 | -15.13 dB, slow_hot | -16.74 dB, slow_hot | -4.91 dB |
| base_cmim_2 | -11.21 dB, slow_cold | -11.83 dB, slow_cold | +0.00 dB |
| base_cmim_4 | -11.21 dB, slow_cold | -11.82 dB, slow_cold | +0.01 dB |
| base_cmim_8 | -11.18 dB, slow_cold | -11.80 dB, slow_cold | +0.03 dB |
| rsil_10_0.6797 | -11.59 dB, slow_cold | -12.20 dB, slow_hot | -0.37 dB |
| rsil_10_0.6847 | -11.58 dB, slow_cold | -12.13 dB, slow_cold | -0.30 dB |
| rsil_10_0.6897 | -11.59 dB, slow_cold | -12.10 dB, slow_cold | -0.27 dB |
| rsil_20_0.6797 | -11.95 dB, slow_hot | -12.81 dB, slow_hot | -0.98 dB |
| rsil_20_0.6847 | -11.75 dB, slow_hot | -12.57 dB, slow_hot | -0.74 dB |
| rsil_20_0.6897 | -11.58 dB, slow_hot | -12.35 dB, slow_hot | -0.52 dB |
| rsil_30_0.6797 | -12.74 dB, slow_hot | -13.89 dB, slow_hot | -2.06 dB |
| rsil_30_0.6847 | -12.44 dB, slow_hot | -13.53 dB, slow_hot | -1.70 dB |
| rsil_30_0.6897 | -12.18 dB, slow_hot | -13.20 dB, slow_hot | -1.38 dB |
| if_cmim_5 with base_cmim_8 | -11.02 dB, slow_hot | -11.73 dB, slow_hot | +0.10 dB |

The best network and the plain ring on the other benches of the same record read as follows.

| bench | plain, ch1 | plain, ch2 | best, ch1 | best, ch2 | move of the objective |
| --- | --- | --- | --- | --- | --- |
| short bench, 1 GHz grid, 0.98 ps | -11.22 dB, slow_cold | -11.83 dB, slow_cold | -11.02 dB, slow_hot | -11.73 dB, slow_hot | +0.095 dB |
| 1 GHz grid, 0.245 ps | -11.45 dB, slow_cold | -11.99 dB, slow_cold | -11.11 dB, slow_hot | -11.78 dB, slow_hot | +0.208 dB |
| exact channels, 0.98 ps | -11.23 dB, slow_cold | -11.77 dB, slow_cold | -11.03 dB, slow_hot | -11.68 dB, slow_hot | +0.083 dB |
| exact channels, 0.245 ps | -11.46 dB, slow_cold | -11.95 dB, slow_cold | -11.13 dB, slow_hot | -11.73 dB, slow_hot | +0.214 dB |

The network moves the worst corner from slow_cold to slow_hot.
At slow_cold it raises ch2 by 0.34 to 0.36 dB on every bench, and at slow_hot by only 0.03 to 0.04 dB.
The plain ring's slow_cold figure falls 0.16 to 0.18 dB at the fine step while its slow_hot figure falls 0.05 dB, so the objective's move grows from about 0.09 to 0.21 dB with the step.
Row 5 rises from 0.12 to 0.24 dB with the IF capacitor, since the gain at slow_hot falls where the others rise.
No network was laid out or run at sign-off.

### The best network in the whole cell

The short bench leaves out the generator and the exact channels at once, so the best network was also run in the conv bench on the schematic ring_mixer, generator included, at the exact channels and the bench's step (`tclsh tests/cases/row1/network_conv.tcl`).
fast_hot was left out because the first load sweep of conv does not converge on the schematic cell there.

| corner | ch1, plain | ch2, plain | ch1, network | ch2, network |
| --- | --- | --- | --- | --- |
| tt | -10.15 dB | -10.63 dB | -9.88 dB | -10.37 dB |
| slow_hot | -10.87 dB | -11.45 dB | -10.78 dB | -11.42 dB |
| slow_cold | -11.01 dB | -11.54 dB | -10.61 dB | -11.18 dB |
| fast_cold | -9.43 dB | -9.85 dB | -9.19 dB | -9.54 dB |
| sf | -10.15 dB | -10.63 dB | -9.88 dB | -10.37 dB |
| fs | -10.15 dB | -10.63 dB | -9.88 dB | -10.36 dB |

In the whole cell the network lifts the worst corner of the lower channel from -11.54 dB (ch2, slow_cold) to -11.42 dB (ch2, slow_hot), and the gain at tt by 0.26 dB at both channels.

### Layout and sign-off

The best network was drawn in the cell from the sizes ring_if_cap_um and ring_base_cap_um at 5 and 8 um, and signed off at commit 5f9b79e (`make signoff`).
Each base shunt sits beyond its device's row of the quad, across the quadrant's centre from that device's LO drop.
A metal4 riser leaves the drop through one via3 array over its via2 array and reaches the top plate through TopVia1, so the shunt hangs off the LO net and adds nothing in series with any base.
The bottom plate reaches the row's substrate tap through a stack from metal1 to metal5.
The shunts of Q1 and Q2 and those of Q3 and Q4 are mirror images across the quad's vertical centre line.
The IF shunt sits left of the quad on its centre line, and IFP and IFM reach it on mirror images of one metal4 route.
The LEF grew from 173.955 by 74.270 um to 178.505 by 74.270 um (13258 um2), DRC, LVS and LEF passed, and the extracted base resistances stayed at 1.550 and 1.477 ohm.
The project's extraction keeps each shunt on its net's pin node, so on the extracted cell a base shunt sees the pin and not the base.

| corner | ch1, attempt 1 | ch2, attempt 1 | ch1, with the network | ch2, with the network |
| --- | --- | --- | --- | --- |
| tt | -10.77 dB | -11.32 dB | -10.58 dB | -11.17 dB |
| slow_hot | -11.51 dB | -12.19 dB | -11.52 dB | -12.29 dB |
| slow_cold | -11.63 dB | -12.25 dB | -11.37 dB | -12.07 dB |
| fast_cold | -10.21 dB | -10.69 dB | -9.97 dB | -10.44 dB |
| fast_hot | -10.30 dB | -10.83 dB | -10.20 dB | -10.77 dB |
| sf | -10.77 dB | -11.32 dB | -10.58 dB | -11.17 dB |
| fs | -10.77 dB | -11.32 dB | -10.58 dB | -11.17 dB |

The network lifts every corner but slow_hot, where ch2 falls 0.10 dB and becomes the worst corner at -12.29 dB, against attempt 1's -12.25 dB at slow_cold.
In the same run the 40 mismatch samples at tt gave an isolation yield of 0.95, with 19.77 dB at ch2 of sample 34 and 19.93 dB at sample 20, where attempt 1's run gave 1.0 with 24.75 dB the lowest.

### Outcome

The best network of the kit's resistors and capacitors is a 5 um cmim across IF with an 8 um cmim from each base to VSS.
It lifts the worst corner on the short bench by 0.095 dB and in the whole schematic cell by 0.12 dB, but after extraction its worst corner is 0.04 dB lower than attempt 1's, and it leaves the isolation yield at the row's edge.
The block therefore keeps attempt 1, and the two shunt sizes are 0 in the sizes file, where their reasons name the sign-off run.
The RF shunts and the larger IF shunts lose gain, and the base shunts alone move it by 0.03 dB or less.
Base resistors still lose gain at every law level that the current row allows, though the loss shrinks as the level rises.

## Attempt 3, an inductor in the cell

Attempt 3 stayed on the schematic.
The kit's one-turn inductor2 was modelled from closed-form expressions and put across the RF or the IF pins of the ring on the search's short bench.
No inductor was drawn in the layout, because every size tried lowered the gain and because even the smallest PCell would push the cell past the area row.

### The inductor model

`bin/sizer inductor MODEL_FILE [-frequency GHZ] D/W ...` writes one subcircuit for each inductor2 of inner diameter d and width w, with one turn and the PCell's space of 2.1 um.
Each subcircuit has the pins la, lb and sub and holds a series resistance, the inductance of the turn, the inductance of the two leads and half the capacitance to the substrate at each pin.
The PCell keeps 30 um between the turn and the edge of its IND box and runs both leads across that gap, so each lead is 30 um plus half the width long.
The PCell's box is d + 2 w + 60.02 um on a side, as the box test reads from the drawn PCell.

| element | expression | source |
| --- | --- | --- |
| turn | L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), octagon c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19, d_avg = (d_in + d_out) / 2, rho = (d_out - d_in) / (d_out + d_in) | Simple Accurate Expressions for Planar Spiral Inductances (IEEE Journal of Solid-State Circuits, 1999), section on the current-sheet approximation |
| second expression for the turn | L = K1 mu0 n^2 d_avg / (1 + K2 rho), octagon K1 = 2.25, K2 = 3.55 | the same paper, section on the modified Wheeler formula |
| leads | 2 (L_self - M) of two bars at the geometric mean distance of two strips 4.1 um apart | Design of Planar Rectangular Microelectronic Inductors (IEEE Transactions on Parts, Hybrids, and Packaging, 1974), part on the self and mutual inductance of straight segments |
| resistance | R = R_sheet l / w at dc, times w t / (2 (w + t) delta) where that is above 1, delta = sqrt(rho_metal / (pi f mu0)) | current in one skin depth around the perimeter, after the incremental-inductance rule of Formulas for the Skin Effect (Proceedings of the IRE, 1942) |
| capacitance to substrate | C = eps0 w l / sum(t_i / er_i) over the dielectrics under TopMetal2, half at each pin | parallel plate, as the oxide capacitance of Physical Modeling of Spiral Inductors on Silicon (IEEE Transactions on Electron Devices, 2000), section on the physical model |

The resistance is a fixed value at the frequency given to the generator, 78 GHz for the RF models and 18.5 GHz for the IF models; it does not follow frequency in a run.
TopMetal2 is 3.0 um thick at 0.011 ohm a square in the kit's typical ITF, so its skin depth is 0.327 um at 78 GHz and the resistance rises 1.833 times over its dc value.
The ITF's dielectrics under TopMetal2 add up to 11.63 um and give 3.18 aF a square um.
The length is the turn's mean octagon, less the 4.1 um between the lead centres, plus both leads.

### Checks of the model

The checks are tests/inductor.test and tests/inductor_study.test, run through tcltest.

| check | figure | limit | result |
| --- | --- | --- | --- |
| turn against the modified Wheeler expression, d 15.48 to 40 um at w 2 um and 40 um at w 4 um | 0.3 to 7.7 % apart | 10 % | passes |
| the same at 60 by 2, 100 by 4 and 200 by 4 um | 13.0, 10.4 and 21.1 % apart | 10 % | listed misses |
| turn against the PCell's lEstim at d 15.48 um, w 2 um | 35.2 against 33.3 pH | 10 % | passes |
| turn against lEstim at d 40 um | 109.4 against 33.3 pH | 10 % | listed miss, lEstim stays at its default |
| resistance pin to pin against the PCell's rEstim at d 15.48 um | 0.637 against 0.578 ohm, 10.3 % high | 10 % | listed miss |
| the same at d 40 um | 1.084 against 0.578 ohm | 10 % | listed miss, rEstim stays at its default |
| model box against the drawn PCell's box, all nine sizes | equal to 0.005 um | 0.005 um | passes |
| Q at 78 GHz of an ngspice AC run, d 15.48 um, against the hand calculation of omega L / R | 21.0 against 21.1 | 3 % | passes |
| loss of the d 15.48 um inductor across the RF pins of the ideal multiplier, against the hand calculation of the divider at a quarter of the bench's step | -3.640 and -2.878 dB against -3.654 and -2.894 dB at 72 and 85 GHz | 0.03 dB | passes |

The kit's PCell in KLayout keeps lEstim at 33.303 pH and rEstim at 0.5777 ohm whatever d and w are, so it can check the model only at its default size.
There the turn alone matches lEstim, and the model with its leads holds 50.2 pH, 51 % above it, so the lEstim check takes the turn alone; that lEstim leaves out the leads is read from this one size.
The resistance with the leads is 10.3 % above rEstim, and the turn alone would be 0.296 ohm.
The hand calculation of Q follows the model's own expressions with rounded steps, so it catches a slip in the code or the deck, such as f for omega, and not an error of the expressions.
At the short bench's 0.98 ps step the multiplier's loss read about 0.1 dB less than the hand figure, since the step gives 14 points a period at 72 GHz.

### Decks and corners

`bin/sizer inductor-study spec/ring_mixer.spec models/inductor2.lib:rf models/inductor2_if.lib:if` runs the search's short bench of the ring alone at the pick of attempt 1 and at all nine HBT corners and temperatures.
It runs the ring first without an inductor and then with each subcircuit of a model file from one pin of the port to the other, with its substrate pin on ground.
The runs and figures are in spec/inductor_study.table, and the run at a quarter of the step (`-step 0.2441`) is in spec/inductor_study_fine.table.
Without an inductor the decks are those of evaluation 33 of the search, with the same digests and figures (test inductor-study-baseline).
Every worst corner is slow_cold.

### Figures

The table gives the worst-corner gain of each channel in spec/inductor_study.table, at the bench's 0.98 ps step.

| inductor | port | L at 78 or 18.5 GHz | Q | ch1 | ch2 | lower channel against -11.83 dB |
| --- | --- | --- | --- | --- | --- | --- |
| none | | | | -11.22 dB | -11.83 dB | 0 |
| d 15.48, w 2 | RF | 50.2 pH | 21.1 | -12.77 dB | -12.59 dB | -0.94 dB |
| d 20, w 2 | RF | 62.7 pH | 23.3 | -12.04 dB | -12.25 dB | -0.43 dB |
| d 25, w 2 | RF | 77.3 pH | 25.5 | -11.70 dB | -12.21 dB | -0.38 dB |
| d 30, w 2 | RF | 92.5 pH | 27.4 | -11.62 dB | -12.27 dB | -0.44 dB |
| d 40, w 2 | RF | 124.4 pH | 30.7 | -11.70 dB | -12.39 dB | -0.56 dB |
| d 60, w 2 | RF | 192.7 pH | 35.6 | -11.78 dB | -12.34 dB | -0.51 dB |
| d 60, w 2 | IF | 192.7 pH | 15.5 | -16.55 dB | -16.01 dB | -4.73 dB |
| d 100, w 4 | IF | 301.4 pH | 24.8 | -13.96 dB | -13.75 dB | -2.13 dB |
| d 200, w 4 | IF | 668.5 pH | 30.2 | -11.70 dB | -12.05 dB | -0.22 dB |

At a quarter of the step the ring alone reads -11.45 and -11.99 dB, and the RF inductors lower the lower channel by 0.15 dB (d 25 um) to 0.97 dB (d 15.48 um).
No size across either port lifted either channel.
Across RF the loss falls from the smallest inductor to d 25 um and rises again, so within these sizes no inductor2 across RF pays for its own loss.
Across IF the loss falls as the inductor grows, and the largest, 668 pH in a box of 268 um, still loses 0.22 dB; a shunt inductor that resonates the IF port near 17 to 20 GHz would be larger again.

### Why no layout was drawn

The study found no size that lifts the gain, so there was nothing to carry into the layout.
The smallest inductor2 also takes a box of 79.5 by 80.5 um, and the cell's LEF is 173.955 by 74.27 um, so one inductor beside or above the cell as it is laid out now makes a bounding box of more than the 20000 um2 of the area row (253.5 by 80.5 um beside it).
The kit has no inductor model, and the model here was not given to signoff; its spice.include entry would be `include = ["models/inductor2.lib"]` under `[spice]`.
Whether signoff's DRC, LVS and extraction can serve an inductor2 PCell was not tried.

### Outcome

Attempt 3 leaves row 1 where attempt 1 left it, at -11.63 dB for ch1 and -12.25 dB for ch2 at sign-off.
On the short bench the inductor that lost least, d 200 um across IF, lowered the lower channel's worst-corner gain from -11.83 to -12.05 dB, and the best across RF, d 25 um, to -12.21 dB.
Terminating the image at LO - IF with a series resonator across RF needs a capacitor with the inductor and was not run.

## Where the row stands

| attempt | built | worst corner of the lower channel |
| --- | --- | --- |
| 1, the bounded search | laid out and signed off | -12.25 dB (ch2, slow_cold) after extraction, -11.83 dB on the short bench |
| 2, the kit's resistors and capacitors | laid out and signed off at commit 5f9b79e, not kept | -12.29 dB (ch2, slow_hot) after extraction, -11.73 dB on the short bench |
| 3, an inductor2 across RF or IF | schematic only | -12.05 dB on the short bench at best, 0.22 dB under attempt 1 |

Row 1 stays unmet.
The block's design is attempt 1.
Attempt 2's network lifted the schematic's worst corner but lowered it after extraction and narrowed the isolation yield, so it was not kept.
The stretch row of -6 dB is missed by the same figures.

The gap of 3.25 dB at ch2 after extraction is not closed by any network inside the cell that these attempts tried.
The reference design reached about -5 dB with transformer matching that resonated its core (E-band transmitter paper, Section IV), where the benches here use ideal 1:1 baluns at 50 ohm.
The levers left are outside the cell: LO and RF baluns whose magnetising inductance resonates the ring's capacitance at the channels, and an image termination in the RF balun.
A larger LO swing would also lift the gain, but the specification fixes row 1 at 0.2 V per side.

