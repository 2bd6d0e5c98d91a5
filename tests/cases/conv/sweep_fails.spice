* Ideal multiplier of the multiplier case with a guard branch that has no
* solution while VBIAS lies between 0.50 and 0.52 V and the LO difference lies
* between -60 and -20 mV: there the guard drives 1 mA against the sign of its
* own node into 1k. The load solution's bracket ends at 0 and 0.9 V and its
* first three steps at 0.45, 0.675 and 0.5625 V sweep all 64 phases. Step 3
* forces 0.50625 V, where phases 33 and 63, at an LO difference of
* -0.4 sin(2 pi / 64) = -39.2 mV, have no solution, so that sweep stops at
* phase 33 and holds the 33 phases before it.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
bguard guard VSS i = (v(VBIAS) > 0.5 ? (v(VBIAS) < 0.52 ? (v(LOP) - v(LOM) > -0.06 ? (v(LOP) - v(LOM) < -0.02 ? (v(guard) > 0 ? 1m : -1m) : 0) : 0) : 0) : 0)
rguard guard VSS 1k
.ends
