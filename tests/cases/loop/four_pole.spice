* Four stages in place of the generator, broken at fb as core_bias_break is.
* Three inverting stages of 1 mS into 10 kohm have poles at 10 kHz, 1 MHz and 1 MHz, and a fourth,
* non-inverting stage of 1 mS into 1 kohm has a pole at 1 MHz, so the loop gain is 1000 (60 dB)
* with one pole at 10 kHz and three at 1 MHz. Its phase passes -180 degrees near 0.59 MHz, where
* the loop gain is still near 21 dB. The hand figures are in tests/loop.test.
.subckt core_bias_break VBIAS VDD VSS fb
vreference reference VSS 0.68
g1 first VSS fb reference 1m
r1 first VSS 10k
c1 first VSS 1.5915494n
g2 second VSS first VSS 1m
r2 second VSS 10k
c2 second VSS 15.915494p
g3 third VSS second VSS 1m
r3 third VSS 10k
c3 third VSS 15.915494p
g4 VSS fourth third VSS 1m
r4 fourth VSS 1k
c4 fourth VSS 159.15494p
ebuffer VBIAS VSS fourth VSS 1
.ends
