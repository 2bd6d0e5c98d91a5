* Ideal multiplier in place of ring_mixer, as the conv bench's multiplier case,
* with its IF difference through an RC lowpass whose 100 ohm resistor has a
* temperature coefficient of 4e-3 per K, and its product scaled by VDD / 1.2 V.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bif difference VSS v = v(IFP) - v(IFM)
rfilter difference filtered 100 tc1=4e-3
cfilter filtered VSS 88.4f
bproduct product VSS v = 5*v(VDD)/1.2*v(filtered)*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
.ends
