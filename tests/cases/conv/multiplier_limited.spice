* Ideal multiplier whose bias pin is fed by 20 uA from VDD into 30k, loaded
* by 10k from each LO pin. Plain substitution of the load diverges here,
* since each pass moves the bias six times the last change the other way.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
isupply VDD VBIAS 20u
rbottom VBIAS VSS 30k
rlop LOP VSS 10k
rlom LOM VSS 10k
.ends
