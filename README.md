# ner-ring-sizer

ner-ring-sizer sizes the up-conversion mixer of an E-band transmitter front end on IHP SG13G2.
The block is ring_mixer, a double-balanced passive ring of four npn13G2 transistors whose bases sit near turn-on, with core_bias, the generator that sets that bias.
The sizer is a Tcl program.
From the spec file it extracts the npn13G2 at every corner and makes a first guess of the emitter count and the bias law.
A bounded search then runs the ring alone in short ngspice benches at every HBT corner and temperature and writes the ring and law keys of the sizes file.
From a sizes file it writes every view of the block: SPICE subcircuits, ngspice benches, the KLayout PCell step, the Magic layout script, the sizing log and, after the layout is built, the LEF.
Later releases add the common-base LO buffer and the PTAT VBE bias of the PA cell.

## Commands

| command | what it does |
| --- | --- |
| `make` | writes the first guess from spec/ring_mixer.spec, runs the generator's loop table, writes the views from spec/ring_mixer.sizes, builds the layout under build/, extracts it and copies the LEF into lef/ |
| `make check` | runs the sizer's tests, then `signoff run signoff/ring_mixer.toml`, then prints signoff/pending |
| `make search` | runs `bin/sizer search spec/ring_mixer.spec`, which rewrites the ring and law keys of spec/ring_mixer.sizes and writes spec/ring_search.table; CI replays the committed record and does not run the search |
| `tclsh bin/sizer networks spec/ring_mixer.spec` | runs attempt 2 of the conversion-gain study, a fixed set of kit capacitor and resistor networks on the search's short bench at the sizes file's pick, and writes spec/ring_networks.table; CI replays the record and reruns its best network |
| `tclsh bin/sizer inductor MODEL_FILE [-frequency GHZ] D/W ...` | writes the closed-form model of the kit's one-turn inductor2 for each inner diameter and width, in um, into a model file under models/ |
| `tclsh bin/sizer inductor-study spec/ring_mixer.spec [-step PS] [-record PATH] MODEL_FILE:PORT ...` | runs the search's short bench at the pick alone and with each inductor of a model file across the RF or IF pins, and writes spec/inductor_study.table or the record named |
| `tclsh bin/sizer law spec/ring_mixer.sizes` | sizes R1 of the generator's divider and its PTAT source XMP4 from the bias law and rewrites only those two entries of the sizes file |

Each needs PDK_ROOT to name the folder that holds ihp-sg13g2; the Makefile and the sizer set PDK=ihp-sg13g2 for their runs.
When the bias law moves, `bin/sizer law` is run on the sizes file before `make`.
It refuses a law that the generator cannot reach with its R2 and replica feed, and names the range of slopes it reaches at that level.
.ci/run installs the Debian packages it uses and runs `make check`.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS with Magic and netgen, extraction and the project's benches on the extracted layout, and judges every row of the specification in signoff/ring_mixer.limits.toml.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason.

The netlist that signoff holds against the schematic and simulates is the project's extraction, given through the configuration's `extracted` key.
It is signoff's own extraction with two changes made by the steps in pex/.
Each ring net (IFP, IFM, LOP, LOM, RFP, RFM) carries the resistance of its metal and vias from its pin to the metal over each device terminal's contacts or emitter windows, with the kit's typical sheet and via resistances.
The generator's parallel MOS fingers are merged into one line with m.
Magic's wiring capacitances stay on the nets as Magic gives them, so each ring net's capacitance sits on its pin, and the resistor network is reduced exactly to the pin and the terminals.
When the sizes file sets shunt cmims in the ring (it sets none now), they stay on the pin nodes of their nets in the same way, so a base shunt sits at the LO pin and not behind the metal to the base.

## Where the results land

| path | holds |
| --- | --- |
| spec/ring_mixer.spec | the channels, ports, supply, temperature range and device axes, with the path of the locked limits |
| spec/ring_mixer.sizes | every size in use, each with its reason |
| spec/first_guess.sizes | the sizes file of the first guess, which the views can be written from |
| spec/ring_search.table | every evaluation of the search with its figures at each HBT corner and temperature and the decks it ran, the pick and its validation, written by `bin/sizer search spec/ring_mixer.spec` |
| build/search/ | the search's run folders, one a deck |
| spec/ring_networks.table | every network of attempt 2 with its figures at each HBT corner and temperature and the decks it ran, the best network and its runs on the exact channels, written by `bin/sizer networks spec/ring_mixer.spec` |
| build/networks/ | the run folders of attempt 2, one a deck |
| models/ | the inductor2 models written by `bin/sizer inductor`, not yet given to signoff |
| spec/inductor_study.table, spec/inductor_study_fine.table | the runs and worst-corner gains of attempt 3 at the short bench's step and at a quarter of it |
| spec/bias_loop.table | loop gain, unity gain and margins of the VBIAS loop at every corner, at LO amplitudes of 0, 0.1, 0.2 and 0.6 V and at the onset of the current limit and 20 mV either side, with each corner's onset, written by `bin/sizer loop spec/ring_mixer.sizes` |
| build/cache/gummel/ | the extracted Gummel tables, one file a corner, reused while the models, corner and sweep are unchanged |
| build/law/ | the runs of the reference with its mirror copies that `bin/sizer law` reads, one folder a round of the fit and a temperature |
| cells/ | the SPICE subcircuits ring_core, core_bias and ring_mixer |
| benches/ | the ngspice decks that signoff runs (conv, lift and pvt, and bias and lo_start through `signoff sim`) and the loop-break deck that `bin/sizer loop` runs; conv solves the ring's load on VBIAS by bisection at its LO amplitude, lift runs each channel with the LO centre tap on VBIAS and on 0 V, pvt runs both channels at the run's supply and temperature and again after a reset at vdd_nom and temp_nom, and lo_start prints the settling time and overshoot of VBIAS after every LO change between off, 0.2 and 0.6 V |
| layout/ | the PCell step and the Magic Tcl layout script |
| lef/ring_mixer.lef | the LEF written by Magic from the built layout |
| pex/ | the extraction steps: ring nets (ring_rc.py), finger merge (fingers.py) and the assembled netlist (ring_netlist.py) |
| build/pex/ring_mixer.spice | the project's extraction, which signoff holds and simulates |
| build/pex/ring_rc.json | each ring net's reduced network and the resistance from its pin to each device terminal |
| doc/sizing.log | every size with the equation or run behind it |
| doc/row1_study.md | the recorded attempts on the conversion-gain row, with their decks, corners and figures |
| doc/design_review.rst | the findings on the plan, with the test or run that covers each |
| doc/budget.md | the measured CPU budget of CI |
| build/signoff/ring_mixer/report.json | the figures and checks of the last sign-off run |
| spec/table.md, spec/values.csv | the table of figures that signoff leaves for datasheets |
