# Search cases

run_good.txt is the output of one short-bench run as ngspice prints it, which the reader tests damage one line at a time.
wires_crossed.json is a wire estimate in the layout of build/pex/ring_rc.json whose LO nets reach the wrong bases, which the bench writer must refuse.
multiplier_ring.spice is an ideal multiplier of known gain and LO load put in place of the ring's lines in a short-bench deck.
