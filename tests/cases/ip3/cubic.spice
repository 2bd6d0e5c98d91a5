* Memoryless cubic in place of ring_mixer. The RF Thevenin voltage is
* 5 (x + cubic x^3) (v(LOP) - v(LOM)) behind 50 ohm, with x = v(IFP) - v(IFM),
* so its linear part converts as the conv cases' plain multiplier does, and
* two IF tones of amplitude A give third-order products of 3/4 cubic A^3.
* A quintic term adds 25/8 quintic A^5 to each product, which bends their
* slope, and a spur at LO + IF of each channel, a bin of the floor, is added
* to the Thevenin voltage. The IF port is 50 ohm, and the bias pin is a 10k
* over 10k divider loaded by 100k from each LO pin.
.param cubic=-10 quintic=0 spur=0
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bif if VSS v = v(IFP) - v(IFM)
bproduct product VSS v = 5*(v(if) + cubic*v(if)*v(if)*v(if) + quintic*v(if)*v(if)*v(if)*v(if)*v(if))*(v(LOP) - v(LOM))
+ + spur*(sin(2*pi*72.125e9*time) + sin(2*pi*84.625e9*time))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
.ends
