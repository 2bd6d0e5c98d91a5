* A second simulation of ch1's conversion gain with the LO centre tap on 0 V,
* outside the lift bench, with a largest step of 0.488 ps, half the bench's,
* 2 ns of settling and a 16 ns window read by linear interpolation at 0.244 ps.
* The tones are coherent in the window, and the RF tone at 72.125 GHz falls
* on bin 1154.
xdut ifp ifm lop lom rfp rfm vbias vdd 0 ring_mixer
vdd vdd 0 1.2

bif ifemf 0 v = 0.02*sin(2*pi*17.125e9*time)
rif ifemf ifsource 50
xifbalun ifsource ifp ifm 0 balun

blo loemf 0 v = 0.4*sin(2*pi*55e9*time)
xlobalun loemf lop lom 0 balun

rrf rfload 0 50
xrfbalun rfload rfp rfm 0 balun

.subckt balun single plus minus tap
eplus plus_source tap single 0 0.5
vplus plus_source plus 0
eminus minus_source tap single 0 -0.5
vminus minus_source minus 0
fplus single 0 vplus 0.5
fminus single 0 vminus -0.5
.ends

.control
set num_threads=1
set specwindow=none
let dt = 16e-9/65536
let tstop = 18e-9
let tstart = tstop - 65535*dt
set dt = "$&dt"
set tstop = "$&tstop"
set tstart = "$&tstart"
tran $dt $tstop $tstart 0.48828125e-12
linearize v(rfload)
let samples = length(v(rfload))
set samples = "$&samples"
fft v(rfload)
let zero_fine_ch1_db = 20*log10(2*mag(v(rfload)[1154])/0.02)
let zero_fine_samples = $samples
print zero_fine_ch1_db zero_fine_samples
.endc
