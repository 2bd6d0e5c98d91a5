* The multiplier of multiplier.spice with its halves swapped: it converts at
* spread / (spread + 6/11) times the plain multiplier's gain with the tap on
* the solved vbias of 6/11 V, and at the plain gain with the tap on 0 V.
.param spread=0.01
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(spread + 6/11 - (v(LOP) + v(LOM))/2)/(spread + 6/11)*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
.ends
