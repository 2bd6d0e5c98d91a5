* made by bin/sizer views spec/ring_mixer.sizes
.subckt ring_core IFP IFM LOP LOM RFP RFM VSS
XQ1 IFP LOP RFP VSS npn13G2 Nx=10 le=0.9u we=0.07u
XQ3 IFM LOP RFM VSS npn13G2 Nx=10 le=0.9u we=0.07u
XQ2 IFP LOM RFM VSS npn13G2 Nx=10 le=0.9u we=0.07u
XQ4 IFM LOM RFP VSS npn13G2 Nx=10 le=0.9u we=0.07u
.ends ring_core

.subckt core_bias VBIAS VDD VSS
* reference
XMN1 gate_n gate_n VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMN2 gate_p gate_n source_res VSS sg13_lv_nmos w=4u l=1u ng=1 m=8
XRS source_res VSS VSS rppd w=0.5u l=60u m=1 b=0
XMP1 gate_n gate_p VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMP2 gate_p gate_p VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
* start-up
XMS1 start VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1
XMS2 start gate_n VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMS3 gate_p start gate_n VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* replica and divider
XMP3 replica gate_p VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=3
XQR replica replica VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD1 dummy_collector_1 VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQD2 dummy_collector_2 VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XR1 replica vref VSS rppd w=0.5u l=19.995u m=1 b=0
XR2_1 vref xr2_1 VSS rppd w=0.5u l=50u m=1 b=0
XR2_2 xr2_1 xr2_2 VSS rppd w=0.5u l=50u m=1 b=0
XR2_3 xr2_2 xr2_3 VSS rppd w=0.5u l=50u m=1 b=0
XR2_4 xr2_3 VSS VSS rppd w=0.5u l=50u m=1 b=0
XMP4 vref gate_p VDD VDD sg13_lv_pmos w=2.425u l=1u ng=1 m=1
* error amplifier
XMN3 tail gate_n VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=2
XMN4 sense VBIAS tail VSS sg13_lv_nmos w=4u l=1u ng=1 m=2
XMN5 drive vref tail VSS sg13_lv_nmos w=4u l=1u ng=1 m=2
XMP6 sense sense VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMP7 drive sense VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
* current limit and pass device
XMN7 gate_limit gate_n source_limit VSS sg13_lv_nmos w=4u l=1u ng=1 m=8
XRL source_limit VSS VSS rppd w=0.5u l=60u m=1 b=0
XMP9 gate_limit gate_limit VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMP5 limit gate_limit VDD VDD sg13_lv_pmos w=60u l=1u ng=4 m=4
XMP8 VBIAS drive limit VDD sg13_lv_pmos w=40u l=0.2u ng=2 m=1
XMN6 VBIAS gate_n VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=2
* miller compensation and decoupling
XRZ drive miller VSS rppd w=0.5u l=20u m=1 b=0
XCC miller VBIAS cap_cmim w=25u l=25u m=1
XCD VBIAS VSS cap_cmim w=30u l=30u m=1
.ends core_bias

.subckt ring_mixer IFP IFM LOP LOM RFP RFM VBIAS VDD VSS
Xcore IFP IFM LOP LOM RFP RFM VSS ring_core
Xbias VBIAS VDD VSS core_bias
.ends ring_mixer
