core_bias loop gain, broken at the sense gate, with the ring's quasi-static load
* made by bin/sizer views spec/ring_mixer.sizes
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

* mean base current of the ring over the LO phase
Bphase0 base0 0 v = v(VBIAS) + lo_amp*0.991444861
Vphase0 base0 junction0 0
Xphase0 0 junction0 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase1 base1 0 v = v(VBIAS) + lo_amp*0.923879533
Vphase1 base1 junction1 0
Xphase1 0 junction1 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase2 base2 0 v = v(VBIAS) + lo_amp*0.793353340
Vphase2 base2 junction2 0
Xphase2 0 junction2 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase3 base3 0 v = v(VBIAS) + lo_amp*0.608761429
Vphase3 base3 junction3 0
Xphase3 0 junction3 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase4 base4 0 v = v(VBIAS) + lo_amp*0.382683432
Vphase4 base4 junction4 0
Xphase4 0 junction4 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase5 base5 0 v = v(VBIAS) + lo_amp*0.130526192
Vphase5 base5 junction5 0
Xphase5 0 junction5 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase6 base6 0 v = v(VBIAS) + lo_amp*-0.130526192
Vphase6 base6 junction6 0
Xphase6 0 junction6 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase7 base7 0 v = v(VBIAS) + lo_amp*-0.382683432
Vphase7 base7 junction7 0
Xphase7 0 junction7 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase8 base8 0 v = v(VBIAS) + lo_amp*-0.608761429
Vphase8 base8 junction8 0
Xphase8 0 junction8 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase9 base9 0 v = v(VBIAS) + lo_amp*-0.793353340
Vphase9 base9 junction9 0
Xphase9 0 junction9 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase10 base10 0 v = v(VBIAS) + lo_amp*-0.923879533
Vphase10 base10 junction10 0
Xphase10 0 junction10 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bphase11 base11 0 v = v(VBIAS) + lo_amp*-0.991444861
Vphase11 base11 junction11 0
Xphase11 0 junction11 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
Bring VBIAS 0 i = 4*(i(Vphase0)+i(Vphase1)+i(Vphase2)+i(Vphase3)+i(Vphase4)+i(Vphase5)+i(Vphase6)+i(Vphase7)+i(Vphase8)+i(Vphase9)+i(Vphase10)+i(Vphase11))/12

.control
set num_threads=1
op
let vbias_v = v(VBIAS)
print vbias_v

ac dec 40 1k 10g
let loop = -v(VBIAS)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_dc_db = loop_db[0]
print loop_dc_db

* A loop that starts near 180 degrees feeds back positively.
let phase_start = loop_deg[0]
if abs(phase_start) > 90
  echo "Error: loop: the loop phase at 1 kHz is $&phase_start degrees, so the feedback is positive"
end

* crossings of 0 dB and of -180 degrees, counted over the sweep
let last = length(loop_db) - 1
let before = last - 1
let flips = abs((loop_db[1,$&last] gt 0) - (loop_db[0,$&before] gt 0))
let unity_crossings = mean(flips)*length(flips)
let flips = abs((loop_deg[1,$&last] lt -180) - (loop_deg[0,$&before] lt -180))
let phase_crossings = mean(flips)*length(flips)
print unity_crossings phase_crossings

if unity_crossings > 0
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  let pm_deg = 180 + unity_deg
  print pm_deg
end
if phase_crossings > 0
  meas ac phase_hz when loop_deg=-180 fall=1
  meas ac phase_db find loop_db at=phase_hz
  let gain_margin_db = -phase_db
  print gain_margin_db
end
.endc
.end
