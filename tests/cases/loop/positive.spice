* Two inverting stages in place of the generator, so the broken loop feeds back positively:
* its gain is -100 at low frequency and its phase starts at 180 degrees.
.subckt core_bias_break VBIAS VDD VSS fb
vreference reference VSS 0.68
g1 first VSS fb reference 1m
r1 first VSS 10k
c1 first VSS 1.5915494n
g2 second VSS first VSS 1m
r2 second VSS 10k
ebuffer VBIAS VSS second VSS 1
.ends
