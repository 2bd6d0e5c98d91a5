* Ideal multiplier in place of ring_mixer, whose gain follows the LO pins'
* common mode. The RF Thevenin voltage is
* 5 (spread + v(cm)) / (spread + 6/11) (v(IFP) - v(IFM)) (v(LOP) - v(LOM))
* behind 50 ohm, so it converts as the conv cases' plain multiplier does with
* the tap on the solved vbias of 6/11 V, and spread / (spread + 6/11) times
* that with the tap on 0 V. A spur of each channel, by default at 72.5 and
* 85 GHz, three bins above its RF tone, sets the floor that the zero-bias tone
* is read against.
.param spread=0.01 spur=0 spur_ch1_ghz=72.5 spur_ch2_ghz=85
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
bproduct product VSS v = 5*(spread + (v(LOP) + v(LOM))/2)/(spread + 6/11)*(v(IFP) - v(IFM))*(v(LOP) - v(LOM))
+ + spur*sin(2*pi*spur_ch1_ghz*1e9*time) + spur*sin(2*pi*spur_ch2_ghz*1e9*time)
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
.ends
