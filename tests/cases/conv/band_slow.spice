* Ideal multiplier of the multiplier case with a generator whose loop is too
* slow to hold vbias against an LO coupling that rectifies. The LO pins are
* loaded by 2k each, so the ring draws v/1k and its conductance g is 1 mS.
* The generator is an integrator of 10 uS into 1.6 pF, held at a DC gain of
* 1e4 by 1 Gohm, driving a 1 mS pass transconductance into vbias, where only
* 100 fF and the bench's g load it. The loop's unity gain is
* 10u x 1m / (1.6p x 1m) = 6.25e6 rad/s (0.995 MHz), and the output pole is
* g / 100f = 1e10 rad/s. The coupling sinks 50 uA/V^2 times the square of the
* 0.4 V LO difference, a step of 4 uA as the LO starts and a ripple of 4 uA
* at twice the LO. The step alone would take vbias 4 uA / 1 mS = 4 mV down,
* and the loop takes it back at 6.25e6 /s, so at the window's start (0.9963 ns)
* vbias is 3.980 mV down. The ripple adds 4 uA / |1m + j 2w 100f|, 0.058 mV
* at ch1 and 0.049 mV at ch2, so the drifts are 4.038 and 4.029 mV.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rlop LOP VSS 2k
rlom LOM VSS 2k
vreference reference VSS 0.6
gamplifier VSS drive reference VBIAS 10u
cintegrator drive VSS 1.6p
rintegrator drive VSS 1g
gpass VDD VBIAS drive VSS 1m
coutput VBIAS VSS 100f
bcoupling VBIAS VSS i = 50u*(v(LOP) - v(LOM))^2
.ends
