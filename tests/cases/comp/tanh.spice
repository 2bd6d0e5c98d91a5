* Ideal compressor in place of ring_mixer. The RF Thevenin voltage is
* (5/3) v0 tanh((v(IFP) - v(IFM)) / v0) (v(LOP) - v(LOM)) behind 50 ohm, so
* with 0.6 V of LO per side the small-signal gain is -6.0206 dB, and the IF
* difference compresses as tanh does. The IF port is 50 ohm, and the bias pin
* is a 20k over 10k divider loaded by 100k from each LO pin, which solves at
* 0.353 V, inside the load solution's bracket at 0.6 V of LO.
.param tanh_volts=1.35
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5/3*tanh_volts*tanh((v(IFP) - v(IFM))/tanh_volts)*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 20k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
.ends
