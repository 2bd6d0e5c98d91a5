# Conversion-gain study cases

network_conv.tcl runs the conv bench on the schematic ring_mixer written with the sizes file's shunts (none now) and with attempt 2's best network in ring_core (a 5 um cmim from IFP to IFM and an 8 um cmim from each base to VSS).
It runs every locked corner but fast_hot, whose first load sweep does not converge on the schematic, and prints the gain of both channels for each cell.
It is run from the repository root as `tclsh tests/cases/row1/network_conv.tcl`, with PDK_ROOT set.
