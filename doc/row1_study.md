# Conversion-gain study

## The row

Row 1 of the specification asks for a conversion gain of at least -9 dB at both channels, at every corner, on the extracted layout.
The block is a passive ring of four npn13G2 with IF on the collectors and RF on the emitters, biased by core_bias at VBIAS.
The specification lets the row stand at a release only when analysis and three recorded attempts show it out of reach.
This record holds the attempts made so far, each with its decks, corners and figures.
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

### Outcome

The best network of the kit's resistors and capacitors is a 5 um cmim across IF with an 8 um cmim from each base to VSS.
On the short bench it improves the worst corner by 0.095 dB, within the 0.23 dB by which that bench moves with its step at the pick.
At the fine step it improves the worst corner by 0.21 dB, just past that step error, but only because the plain ring's worst corner is the one that moves most with the step.
At slow_hot, where the network's worst corner lies, it gains 0.04 dB or less on every bench.
Whether it is worth a layout is left to a sign-off run of a built network, and none was built.
The RF shunts and the larger IF shunts lose gain, and the base shunts move it by 0.03 dB or less.
Base resistors still lose gain at every law level that the current row allows, though the loss shrinks as the level rises.
Row 1 stays unmet at the sign-off figures of attempt 1.

## Attempt 3

Not run yet.
The third attempt is an inductive network in the cell.
