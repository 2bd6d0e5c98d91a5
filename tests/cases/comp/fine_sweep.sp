* A second simulation of ch1's output 1 dB point at 0.6 V of LO per side,
* outside the comp bench. The LO centre tap is an ideal source at the vbias
* that the bench solved, tap_v, and the IF level is swept in 1 dB steps from
* 7 to 9 dBm after a small-signal run at -30 dBm, each a 9 ns transient read
* on its last 8 ns as the bench reads its windows.
xdut ifp ifm lop lom rfp rfm vbias vdd 0 ring_mixer
vdd vdd 0 1.2

vifamp ifamp 0 dc 0.02
bif ifemf 0 v = v(ifamp)*sin(2*pi*17.125e9*time)
rif ifemf ifsource 50
xifbalun ifsource ifp ifm 0 balun

blo loemf 0 v = 1.2*sin(2*pi*55e9*time)
vtap lotap 0 dc {tap_v}
xlobalun loemf lop lom lotap balun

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
set polydegree=3
let levels = vector(4)
let levels[0] = -30
let levels[1] = 7
let levels[2] = 8
let levels[3] = 9
let points = 32768
let dt = 8e-9/points
let tstop = 9e-9
let tstart = tstop - (points - 1)*dt
let tmax = 0.9765625e-12
let run_start = tstart - 4*tmax
let run_stop = tstop + 4*tmax
set dt = "$&dt"
set run_start = "$&run_start"
set run_stop = "$&run_stop"
set tmax = "$&tmax"
let index = 0
while index lt 4
  setplot const
  let emf = sqrt(8*50*1e-3*10^(levels[index]/10))
  let level_now = levels[index]
  set level = "$&level_now"
  alter vifamp dc = emf
  tran $dt $run_stop $run_start $tmax
  set tran_plot = $curplot
  setplot new
  let time = const.tstart + const.dt*vector(const.points)
  settype time time
  setscale time
  let rf = interpolate({$tran_plot}.v(rfload))
  fft rf
  let gain = 20*log10(2*mag(rf[577])/const.emf)
  echo "fine sweep: $level dBm, cg $&gain dB"
  setplot const
  let index = index + 1
end
.endc
