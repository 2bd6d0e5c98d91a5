* The cubic of cubic.spice behind four buffered first-order RC lowpasses at
* 3 GHz on the IF difference, so that the tone at f1 reaches the cubic
* stronger than the one at f2 and the two products differ. The gain restores
* the chain's loss at 17.125 GHz.
.param cubic=-10 corner_ghz=3 stage_ohm=1000
.param stage_gain={1/sqrt(1 + (17.125/corner_ghz)*(17.125/corner_ghz))}
.param chain_gain={1/(stage_gain*stage_gain*stage_gain*stage_gain)}
.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
rif IFP IFM 50
ebuffer1 buffer1 VSS IFP IFM 1
rstage1 buffer1 stage1 {stage_ohm}
cstage1 stage1 VSS {1/(6.283185307179586*corner_ghz*1e9*stage_ohm)}
ebuffer2 buffer2 VSS stage1 VSS 1
rstage2 buffer2 stage2 {stage_ohm}
cstage2 stage2 VSS {1/(6.283185307179586*corner_ghz*1e9*stage_ohm)}
ebuffer3 buffer3 VSS stage2 VSS 1
rstage3 buffer3 stage3 {stage_ohm}
cstage3 stage3 VSS {1/(6.283185307179586*corner_ghz*1e9*stage_ohm)}
ebuffer4 buffer4 VSS stage3 VSS 1
rstage4 buffer4 stage4 {stage_ohm}
cstage4 stage4 VSS {1/(6.283185307179586*corner_ghz*1e9*stage_ohm)}
bproduct product VSS v = 5*(chain_gain*v(stage4) + cubic*chain_gain*v(stage4)*chain_gain*v(stage4)*chain_gain*v(stage4))*(v(LOP) - v(LOM))
erf RFP inner product VSS 1
rrf inner RFM 50
rtop VDD VBIAS 10k
rbottom VBIAS VSS 10k
rlop LOP VSS 100k
rlom LOM VSS 100k
.ends
