* the ring devices without Q1
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
Xcore_XQ2 IFP LOM RFM VSS npn13g2 nx=10
Xcore_XQ4 IFM LOM RFP VSS npn13g2 nx=10
Xcore_XQ3 IFM LOP RFM VSS npn13g2 nx=10
Cw10 LOM LOP 3.75138e-15
.ends ring_mixer
