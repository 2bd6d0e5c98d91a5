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

* the sizer reads the margins from the frequency, real and imaginary part of the loop
ac dec 40 1000 1e+10
let loop = -v(VBIAS)/v(fb)
wrdata loop.data loop
.endc
.end
