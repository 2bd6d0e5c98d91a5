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

## Attempts 2 and 3

Not run yet.
The second is the best resistor and capacitor network of the kit's devices, and the third an inductive network in the cell.
