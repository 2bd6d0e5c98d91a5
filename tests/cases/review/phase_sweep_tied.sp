supply current from a DC sweep of LO phase with the centre tap tied to VBIAS, as the plan's bench had it
.include corner.inc
.include ring_mixer.spice
xdut ifp ifm lop lom rfp rfm vbias vdd 0 ring_mixer
vdd vdd 0 {vdd}
rif ifsource 0 50
xifbalun ifsource ifp ifm 0 balun
rrf rfload 0 50
xrfbalun rfload rfp rfm 0 balun
vphase phase 0 0
blop lop lotap v = 0.2*sin(v(phase))
blom lom lotap v = -0.2*sin(v(phase))
vtap lotap vbias 0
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
dc vphase 0 6.2339 0.0981748
let idd = -i(vdd)
meas dc idd_swept_ua avg idd
meas dc vbias_least min v(vbias)
let idd_swept_ua = 1e6*idd_swept_ua
echo "swept mean supply current = $&idd_swept_ua uA, least VBIAS over the sweep = $&vbias_least V"
.endc
.end
