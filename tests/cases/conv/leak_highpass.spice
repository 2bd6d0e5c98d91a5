* Ideal multiplier of the multiplier case plus an LO leak into the RF Thevenin
* voltage of 0.05 times the LO difference taken across the resistor of a series 53.0516 fF
* and 100 ohm, whose corner is 30 GHz.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
elo drive VSS LOP LOM 1
cleak drive filtered 53.0516477f
rleak filtered VSS 100
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM)) + 0.05*v(filtered)
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
.ends
