ring_mixer power-up from the zero state, with the ring's bases on VBIAS
* every internal node starts at 0 V, and VDD ramps from 0 V over tramp
.include corner.inc
.include ring_mixer.spice
.param tramp=10n

xdut IFP IFM VBIAS VBIAS RFP RFM VBIAS VDD 0 ring_mixer
Vsupply VDD 0 pwl(0 0 {tramp} {vdd})
Vif_p IFP 0 0
Vif_m IFM 0 0
Vrf_p RFP 0 0
Vrf_m RFM 0 0

.control
set num_threads=1
tran 2n 30u uic
meas tran vbias_end_v find v(VBIAS) at=30u
meas tran vbias_half_s when v(VBIAS)=0.3 rise=1
meas tran start_end_v find v(xdut.xbias.start) at=30u
meas tran gate_n_end_v find v(xdut.xbias.gate_n) at=30u
.endc
.end
