bare ring at tt and 27 C, ideal baluns and an ideal bias, ch1, both orientations
.lib cornerHBT.lib hbt_typ
.param vb=0.68 alo=0.2 vs=0.02 flo=55e9 fif=17.125e9 nx=10 side=1
* side 1 puts IF on the collectors, side 0 on the emitters
xq1 c1 lop e1 0 npn13G2 Nx={nx}
xq2 c2 lom e2 0 npn13G2 Nx={nx}
xq3 c3 lop e3 0 npn13G2 Nx={nx}
xq4 c4 lom e4 0 npn13G2 Nx={nx}
rs1c c1 ifp r={side > 0.5 ? 1m : 1e12}
rs1e e1 rfp r={side > 0.5 ? 1m : 1e12}
rx1c c1 rfp r={side > 0.5 ? 1e12 : 1m}
rx1e e1 ifp r={side > 0.5 ? 1e12 : 1m}
rs2c c2 ifp r={side > 0.5 ? 1m : 1e12}
rs2e e2 rfm r={side > 0.5 ? 1m : 1e12}
rx2c c2 rfm r={side > 0.5 ? 1e12 : 1m}
rx2e e2 ifp r={side > 0.5 ? 1e12 : 1m}
rs3c c3 ifm r={side > 0.5 ? 1m : 1e12}
rs3e e3 rfm r={side > 0.5 ? 1m : 1e12}
rx3c c3 rfm r={side > 0.5 ? 1e12 : 1m}
rx3e e3 ifm r={side > 0.5 ? 1e12 : 1m}
rs4c c4 ifm r={side > 0.5 ? 1m : 1e12}
rs4e e4 rfp r={side > 0.5 ? 1m : 1e12}
rx4c c4 rfp r={side > 0.5 ? 1e12 : 1m}
rx4e e4 ifm r={side > 0.5 ? 1e12 : 1m}
vb ctr 0 {vb}
vlop lop ctr sin(0 {alo} {flo})
vlom lom ctr sin(0 {-alo} {flo})
vif ifsrc 0 sin(0 {vs} {fif})
rif ifsrc ifs 50
ep1 ifp_e 0 ifs 0 0.5
vsp ifp_e ifp 0
em1 ifm_e 0 ifs 0 -0.5
vsm ifm_e ifm 0
fp1 ifs 0 vsp 0.5
fm1 ifs 0 vsm -0.5
rl rfs 0 50
ep2 rfp_e 0 rfs 0 0.5
vrp rfp_e rfp 0
em2 rfm_e 0 rfs 0 -0.5
vrm rfm_e rfm 0
fp2 rfs 0 vrp 0.5
fm2 rfs 0 vrm -0.5
.control
set num_threads=1
set specwindow=none
let dt = 8e-9/32768
foreach sidev 1 0
alterparam side=$sidev
foreach nxv 6 8 10
alterparam nx=$nxv
foreach vbv 0.64 0.68 0.72
alterparam vb=$vbv
reset
tran 0.244140625p 10n 2.000244140625n 0.9765625p
linearize v(rfs)
fft v(rfs)
let arf = mag(v(rfs)[577])
let cg = 10*log10((arf^2/100)/(0.02^2/400))
echo "side=$sidev nx=$nxv vb=$vbv cg_db=$&cg"
setplot tran1
destroy all
end
end
end
.endc
.end
