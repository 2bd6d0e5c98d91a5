* Ideal multiplier of the multiplier case with a guard branch that has no
* solution while time lies between 0.5 ns and 1 us: there it drives 1 mA
* against the sign of its own node into 1k. In a dc sweep ngspice gives time
* the previous swept value, here a phase of 0 to 62, so the sweeps and the
* operating point solve and the first transient stops at 0.5 ns.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
bguard guard VSS i = (time > 0.5n ? (time < 1u ? (v(guard) > 0 ? 1m : -1m) : 0) : 0)
rguard guard VSS 1k
.ends
