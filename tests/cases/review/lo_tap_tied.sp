conv with the LO centre tap tied to VBIAS, as the plan's bench had it
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ring_mixer.spice
.param vdd=1.2
xdut ifp ifm lop lom rfp rfm vbias vdd 0 ring_mixer
vdd vdd 0 {vdd}
bif ifemf 0 v = 0.02*sin(2*pi*17.125e9*time)
rif ifemf ifsource 50
xifbalun ifsource ifp ifm 0 balun
blo loemf 0 v = 0.4*sin(2*pi*55e9*time)
vtap lotap vbias 0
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
op
echo "operating point without LO: vbias = $&v(vbias)"
foreach step 0.98p 0.49p
tran 0.244140625p 9n 1n $step
meas tran vbias_mean avg v(vbias) from=1n to=9n
meas tran vbias_first avg v(vbias) from=1n to=2n
meas tran vbias_last avg v(vbias) from=8n to=9n
echo "largest step $step: mean vbias over 1 to 9 ns = $&vbias_mean, first ns $&vbias_first, last ns $&vbias_last"
destroy all
end
.endc
.end
