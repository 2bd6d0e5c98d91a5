* Ideal multiplier of the multiplier case plus an LO leak into the RF Thevenin
* voltage of 0.05 times the LO difference taken across the capacitor of a series 100 ohm
* and 13.2629 fF, whose corner is 120 GHz.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
elo drive VSS LOP LOM 1
rleak drive filtered 100
cleak filtered VSS 13.2629119f
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM)) + 0.05*v(filtered)
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
.ends
