* Ideal multiplier of the multiplier case with a guard branch that has no
* solution while VDD is above 1.3 V: there it drives 1 mA against the sign of
* its own node into 1k. The bench's supply of 1.2 V leaves the guard off; the
* test that uses this case raises VDD to 1.5 V just before the operating point.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
bguard guard VSS i = (v(VDD) > 1.3 ? (v(guard) > 0 ? 1m : -1m) : 0)
rguard guard VSS 1k
.ends
