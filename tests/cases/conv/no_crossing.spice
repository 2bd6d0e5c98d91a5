* Ideal multiplier whose bias pin is fed by a 5 uA source from VDD with 1 Mohm
* to VSS, so the generator gives at most 5 uA, while each LO pin sinks 10 uA
* besides its 100k to VSS, so the ring draws at least 20 uA at any vbias. The
* two currents never cross, and at the bracket's low end of 0 V the ring draws
* 15 uA more than the generator gives.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
isupply VDD VBIAS 5u
rbottom VBIAS VSS 1meg
rlop LOP VSS 100k
rlom LOM VSS 100k
isinkp LOP VSS 10u
isinkm LOM VSS 10u
.ends
