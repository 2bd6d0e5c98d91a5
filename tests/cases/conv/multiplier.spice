* Ideal multiplier in place of ring_mixer. The RF Thevenin voltage is
* 5 (v(IFP) - v(IFM)) (v(LOP) - v(LOM)) behind 50 ohm, the IF port is 50 ohm,
* and the bias pin is a 10k over 10k divider loaded by 100k from each LO pin.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
.ends
