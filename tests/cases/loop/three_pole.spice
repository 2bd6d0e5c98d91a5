* Three inverting stages in place of the generator, broken at fb as core_bias_break is.
* Each stage is 1 mS into 10 kohm, a gain of 10 behind its own pole, so the loop gain is
* 1000 (60 dB) with poles at 10 kHz, 20 MHz and 200 MHz. VBIAS is buffered, so the ring
* load of the deck moves none of them. The hand figures are in tests/loop.test.
.subckt core_bias_break VBIAS VDD VSS fb
vreference reference VSS 0.68
g1 first VSS fb reference 1m
r1 first VSS 10k
c1 first VSS 1.5915494n
g2 second VSS first VSS 1m
r2 second VSS 10k
c2 second VSS 0.79577472p
g3 third VSS second VSS 1m
r3 third VSS 10k
c3 third VSS 79.577472f
ebuffer VBIAS VSS third VSS 1
.ends
