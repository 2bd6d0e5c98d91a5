* made by bin/sizer views spec/ring_mixer.sizes
.subckt ring_core IFP IFM LOP LOM RFP RFM VSS
XQ1 IFP LOP RFP VSS npn13G2 Nx=10 le=0.9u we=0.07u
XQ3 IFM LOP RFM VSS npn13G2 Nx=10 le=0.9u we=0.07u
XQ2 IFP LOM RFM VSS npn13G2 Nx=10 le=0.9u we=0.07u
XQ4 IFM LOM RFP VSS npn13G2 Nx=10 le=0.9u we=0.07u
.ends ring_core
