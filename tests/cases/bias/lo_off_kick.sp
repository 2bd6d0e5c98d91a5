ring_mixer with the LO off, kicked by 1 uA for 10 ns into VBIAS at 200 ns
* the ring's bases sit on VBIAS as the LO balun's centre tap holds them with no LO, IF and RF at 0 V
.include corner.inc
.include ring_mixer.spice

xdut IFP IFM VBIAS VBIAS RFP RFM VBIAS VDD 0 ring_mixer
Vsupply VDD 0 {vdd}
Vif_p IFP 0 0
Vif_m IFM 0 0
Vrf_p RFP 0 0
Vrf_m RFM 0 0
Ikick 0 VBIAS pulse(0 1u 200n 1p 1p 10n)

.control
set num_threads=1
tran 0.5n 6u 0 1n
meas tran early_v pp v(VBIAS) from=1u to=2u
meas tran late_v pp v(VBIAS) from=5u to=6u
let swing_early_mv = 1e3*early_v
let swing_late_mv = 1e3*late_v
print swing_early_mv swing_late_mv
.endc
.end
