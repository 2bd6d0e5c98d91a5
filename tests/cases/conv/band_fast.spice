* The generator and LO coupling of the band_slow case with the integrator's
* capacitor cut to 5 fF, so the loop's unity gain is 2e9 rad/s (318 MHz),
* below the 1e10 rad/s output pole. The loop's poles are the roots of
* s^2 + 1e10 s + 2e19, -2.764e9 and -7.236e9, so the 4 uA step leaves
* 4 uA / 100f x (exp(-2.764e9 t) - exp(-7.236e9 t)) / 4.472e9 = 0.563 mV at
* the window's start (0.9963 ns). The ripple is that of the band_slow case,
* so the drifts are 0.621 mV at ch1 and 0.612 mV at ch2.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rlop LOP VSS 2k
rlom LOM VSS 2k
vreference reference VSS 0.6
gamplifier VSS drive reference VBIAS 10u
cintegrator drive VSS 5f
rintegrator drive VSS 1g
gpass VDD VBIAS drive VSS 1m
coutput VBIAS VSS 100f
bcoupling VBIAS VSS i = 50u*(v(LOP) - v(LOM))^2
.ends
