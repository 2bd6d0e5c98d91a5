ring_mixer held on copies of VBIAS at the onset of the current limit, kicked by 1 uA for 10 ns into VBIAS at 200 ns
* the LO copies hold the ring's bases on VBIAS with IF and RF at 0 V, and the phase devices carry the ring's load at lo_amp
.include corner.inc
.include ring_mixer.spice
.include onset.inc
.include held_ring.inc
.include ring_load.inc
Ikick 0 VBIAS pulse(0 1u 200n 1p 1p 10n)

.control
set num_threads=1
tran 0.5n 4.2u 0 1n
meas tran late_v pp v(VBIAS) from=3.2u to=4.2u
let swing_late_mv = 1e3*late_v
print swing_late_mv
.endc
.end
