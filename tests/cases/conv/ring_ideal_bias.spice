* The ring of four npn13G2 with Nx = 10, IF on the collectors, biased by an
* ideal 0.68 V source whose current is drawn from VDD, so the supply current
* equals the ring load on the bias pin.
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
xq1 IFP LOP RFP VSS npn13G2 Nx=10
xq3 IFM LOP RFM VSS npn13G2 Nx=10
xq2 IFP LOM RFM VSS npn13G2 Nx=10
xq4 IFM LOM RFP VSS npn13G2 Nx=10
vbias source VSS 0.68
vsense source VBIAS 0
fsupply VDD VSS vsense 1
.ends
