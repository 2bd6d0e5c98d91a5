core_bias loop gain, broken at the sense gate, with the quasi-static ring load of benches/bias.sp
.include corner.inc
.include core_bias_break.spice
.param lo_amp=0.2 extra_decap=0
xbias VBIAS VDD 0 fb core_bias_break
Vsupply VDD 0 {vdd}
Cextra VBIAS 0 {extra_decap}

* the break closes at DC and opens at every analysis frequency
* core_bias_break is core_bias with the gate of XMN4 moved from VBIAS to the port fb
Lbreak VBIAS fb 1g
Cinject fb inject 1
Vinject inject 0 dc 0 ac 1

.include ring_load.inc

.control
set num_threads=1
op
let vbias_op = v(VBIAS)
set vbias_text = "$&vbias_op"
ac dec 40 1k 10g
let loop = -v(VBIAS)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg at=unity_hz
let loop_dc_db = loop_db[0]
* cph can come out a full turn high
if phase_deg > 0
  let phase_deg = phase_deg - 360
end
let pm_deg = 180 + phase_deg
echo "vbias_v = $vbias_text"
print loop_dc_db unity_hz pm_deg
.endc
.end
