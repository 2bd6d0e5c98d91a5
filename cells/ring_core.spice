* made by bin/sizer views spec/ring_mixer.sizes
.subckt ring_core IFP IFM LOP LOM RFP RFM VSS
XQ1 IFP LOP RFP VSS npn13G2 Nx=10 le=0.9u we=0.07u
XCB1 LOP VSS cap_cmim w=8u l=8u m=1
XQ3 IFM LOP RFM VSS npn13G2 Nx=10 le=0.9u we=0.07u
XCB3 LOP VSS cap_cmim w=8u l=8u m=1
XQ2 IFP LOM RFM VSS npn13G2 Nx=10 le=0.9u we=0.07u
XCB2 LOM VSS cap_cmim w=8u l=8u m=1
XQ4 IFM LOM RFP VSS npn13G2 Nx=10 le=0.9u we=0.07u
XCB4 LOM VSS cap_cmim w=8u l=8u m=1
XCIF IFP IFM cap_cmim w=5u l=5u m=1
.ends ring_core
