# made by bin/sizer views spec/ring_mixer.sizes
drc off
gds readonly true
gds flatten false

# Magic goes on after a failed command and ends with status 0, so every step runs inside one catch
proc draw {} {
    foreach kind {npn13G2_nx10 npn13G2_nx1 ptap1_1u nmos_w4_l1_ng1 nmos_w0p5_l1_ng1 ntap1_1u pmos_w2_l1_ng1 pmos_w0p15_l20_ng1 pmos_w2p425_l1_ng1 pmos_w60_l1_ng4 pmos_w40_l0p2_ng2 rppd_w0p5_l60 rppd_w0p5_l20 rppd_w0p5_l19p995 rppd_w0p5_l50 cmim_w25_l25 cmim_w30_l30} {
        if {![file exists build/pcells/$kind.gds]} { error "build/pcells/$kind.gds is missing" }
        gds read build/pcells/$kind.gds
        if {[cellname list exists $kind] eq 0} { error "build/pcells/$kind.gds holds no cell $kind" }
    }
    load ring_mixer -silent

    # ring quad
    box values 0um 0um 0um 0um
    getcell npn13G2_nx10 child 0um 0um parent -20.000um 3.330um
    identify Q1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx10 h child 0um 0um parent 20.000um 3.330um
    identify Q2
    box values 0um 0um 0um 0um
    getcell npn13G2_nx10 180 child 0um 0um parent 20.000um -3.330um
    identify Q3
    box values 0um 0um 0um 0um
    getcell npn13G2_nx10 v child 0um 0um parent -20.000um -3.330um
    identify Q4

    # substrate taps on the outer ring segments
    box values -23.150um 6.410um -0.200um 6.910um
    paint psd
    box values -23.150um 6.410um -0.200um 6.910um
    paint metal1
    box values -23.080um 6.480um -0.270um 6.840um
    paint psc
    box values 0.200um 6.410um 23.150um 6.910um
    paint psd
    box values 0.200um 6.410um 23.150um 6.910um
    paint metal1
    box values 0.270um 6.480um 23.080um 6.840um
    paint psc
    box values -23.150um 6.410um 23.150um 6.910um
    paint metal1
    box values 0.200um -6.910um 23.150um -6.410um
    paint psd
    box values 0.200um -6.910um 23.150um -6.410um
    paint metal1
    box values 0.270um -6.840um 23.080um -6.480um
    paint psc
    box values -23.150um -6.910um -0.200um -6.410um
    paint psd
    box values -23.150um -6.910um -0.200um -6.410um
    paint metal1
    box values -23.080um -6.840um -0.270um -6.480um
    paint psc
    box values -23.150um -6.910um 23.150um -6.410um
    paint metal1
    box values -23.150um 0.200um -22.650um 6.910um
    paint psd
    box values -23.150um 0.200um -22.650um 6.910um
    paint metal1
    box values -23.080um 0.270um -22.720um 6.840um
    paint psc
    box values -23.150um -6.910um -22.650um -0.200um
    paint psd
    box values -23.150um -6.910um -22.650um -0.200um
    paint metal1
    box values -23.080um -6.840um -22.720um -0.270um
    paint psc
    box values -23.150um -6.910um -22.650um 6.910um
    paint metal1
    box values 22.650um 0.200um 23.150um 6.910um
    paint psd
    box values 22.650um 0.200um 23.150um 6.910um
    paint metal1
    box values 22.720um 0.270um 23.080um 6.840um
    paint psc
    box values 22.650um -6.910um 23.150um -0.200um
    paint psd
    box values 22.650um -6.910um 23.150um -0.200um
    paint metal1
    box values 22.720um -6.840um 23.080um -0.270um
    paint psc
    box values 22.650um -6.910um 23.150um 6.910um
    paint metal1

    # bases
    box values -20.975um 1.130um -2.375um 2.310um
    paint metal1
    box values -20.975um 1.130um -2.375um 1.980um
    paint metal1
    box values -20.975um 1.130um -2.375um 1.980um
    paint metal2
    box values -20.915um 1.190um -2.435um 1.920um
    paint via1
    box values -20.975um 1.130um -2.375um 1.980um
    paint metal2
    box values 2.375um 1.130um 20.975um 2.310um
    paint metal1
    box values 2.375um 1.130um 20.975um 1.980um
    paint metal1
    box values 2.375um 1.130um 20.975um 1.980um
    paint metal2
    box values 2.435um 1.190um 20.915um 1.920um
    paint via1
    box values 2.375um 1.130um 20.975um 1.980um
    paint metal2
    box values 2.375um -2.310um 20.975um -1.130um
    paint metal1
    box values 2.375um -1.980um 20.975um -1.130um
    paint metal1
    box values 2.375um -1.980um 20.975um -1.130um
    paint metal2
    box values 2.435um -1.920um 20.915um -1.190um
    paint via1
    box values 2.375um -1.980um 20.975um -1.130um
    paint metal2
    box values -20.975um -2.310um -2.375um -1.130um
    paint metal1
    box values -20.975um -1.980um -2.375um -1.130um
    paint metal1
    box values -20.975um -1.980um -2.375um -1.130um
    paint metal2
    box values -20.915um -1.920um -2.435um -1.190um
    paint via1
    box values -20.975um -1.980um -2.375um -1.130um
    paint metal2

    # collectors, IF
    box values -20.925um 4.350um 20.925um 5.730um
    paint metal1
    box values -20.925um 4.930um 20.925um 5.730um
    paint metal1
    box values -20.925um 4.930um 20.925um 5.730um
    paint metal2
    box values -20.925um 4.930um 20.925um 5.730um
    paint metal3
    box values -20.865um 4.990um 20.865um 5.670um
    paint via1
    box values -20.865um 4.990um 20.865um 5.670um
    paint via2
    box values -20.925um -5.730um 20.925um -4.350um
    paint metal1
    box values -20.925um -5.730um 20.925um -4.930um
    paint metal1
    box values -20.925um -5.730um 20.925um -4.930um
    paint metal2
    box values -20.925um -5.730um 20.925um -4.930um
    paint metal3
    box values -20.865um -5.670um 20.865um -4.990um
    paint via1
    box values -20.865um -5.670um 20.865um -4.990um
    paint via2

    # emitters and RF straps
    box values -25.950um -4.115um -23.950um 4.115um
    paint metal2
    box values -25.950um -4.115um -23.950um 4.115um
    paint metal3
    box values -25.890um -4.055um -24.010um 4.055um
    paint via2
    box values -20.925um 2.545um -2.425um 4.100um
    paint metal2
    box values -20.925um 2.545um -2.425um 4.100um
    paint metal3
    box values -20.865um 2.605um -2.485um 4.040um
    paint via2
    box values -25.950um 2.545um -20.925um 4.100um
    paint metal2
    box values -25.950um 2.545um -20.925um 4.100um
    paint metal3
    box values -25.890um 2.605um -20.985um 4.040um
    paint via2
    box values -20.925um -4.100um -2.425um -2.545um
    paint metal2
    box values -20.925um -4.100um -2.425um -2.545um
    paint metal3
    box values -20.865um -4.040um -2.485um -2.605um
    paint via2
    box values -25.950um -4.100um -20.925um -2.545um
    paint metal2
    box values -25.950um -4.100um -20.925um -2.545um
    paint metal3
    box values -25.890um -4.040um -20.985um -2.605um
    paint via2
    box values 23.950um -4.115um 25.950um 4.115um
    paint metal2
    box values 23.950um -4.115um 25.950um 4.115um
    paint metal3
    box values 24.010um -4.055um 25.890um 4.055um
    paint via2
    box values 2.425um 2.545um 20.925um 4.100um
    paint metal2
    box values 2.425um 2.545um 20.925um 4.100um
    paint metal3
    box values 2.485um 2.605um 20.865um 4.040um
    paint via2
    box values 20.925um 2.545um 25.950um 4.100um
    paint metal2
    box values 20.925um 2.545um 25.950um 4.100um
    paint metal3
    box values 20.985um 2.605um 25.890um 4.040um
    paint via2
    box values 2.425um -4.100um 20.925um -2.545um
    paint metal2
    box values 2.425um -4.100um 20.925um -2.545um
    paint metal3
    box values 2.485um -4.040um 20.865um -2.605um
    paint via2
    box values 20.925um -4.100um 25.950um -2.545um
    paint metal2
    box values 20.925um -4.100um 25.950um -2.545um
    paint metal3
    box values 20.985um -4.040um 25.890um -2.605um
    paint via2

    # LO lanes, via2 arrays and stubs
    box values -16.875um 0.900um 16.875um 1.980um
    paint metal3
    box values -16.875um -1.980um 16.875um -0.900um
    paint metal3
    box values -16.875um -0.600um -11.875um 1.980um
    paint metal3
    box values -16.875um -0.600um -11.875um 1.980um
    paint metal2
    box values 11.875um -1.980um 16.875um 0.600um
    paint metal3
    box values 11.875um -0.600um 16.875um 1.980um
    paint metal2
    box values 6.475um -0.600um 11.475um 1.980um
    paint metal3
    box values 6.475um -1.980um 11.475um 0.600um
    paint metal2
    box values -11.475um -1.980um -6.475um 0.600um
    paint metal3
    box values -11.475um -1.980um -6.475um 0.600um
    paint metal2
    box values -16.815um -0.540um -11.935um 0.540um
    paint via2
    box values 11.935um -0.540um 16.815um 0.540um
    paint via2
    box values 6.535um -0.540um 11.415um 0.540um
    paint via2
    box values -11.415um -0.540um -6.535um 0.540um
    paint via2

    # core_bias
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 32.800um -28.805um
    identify XQD1
    box values 32.650um -30.705um 32.950um -29.825um
    paint metal1
    box values 32.700um -30.555um 32.900um -30.355um
    paint via1
    box values 29.650um -31.935um 35.950um -31.435um
    paint psd
    box values 29.650um -31.935um 35.950um -31.435um
    paint metal1
    box values 29.720um -31.865um 35.880um -31.505um
    paint psc
    box values 34.700um -31.785um 34.900um -31.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 40.300um -28.805um
    identify XQR
    box values 39.375um -27.785um 39.975um -26.605um
    paint metal1
    box values 39.575um -27.105um 39.775um -26.905um
    paint via1
    box values 40.150um -30.705um 40.450um -29.825um
    paint metal1
    box values 40.200um -30.555um 40.400um -30.355um
    paint via1
    box values 37.150um -31.935um 43.450um -31.435um
    paint psd
    box values 37.150um -31.935um 43.450um -31.435um
    paint metal1
    box values 37.220um -31.865um 43.380um -31.505um
    paint psc
    box values 42.200um -31.785um 42.400um -31.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 47.800um -28.805um
    identify XQD2
    box values 47.650um -30.705um 47.950um -29.825um
    paint metal1
    box values 47.700um -30.555um 47.900um -30.355um
    paint via1
    box values 44.650um -31.935um 50.950um -31.435um
    paint psd
    box values 44.650um -31.935um 50.950um -31.435um
    paint metal1
    box values 44.720um -31.865um 50.880um -31.505um
    paint psc
    box values 49.700um -31.785um 49.900um -31.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 51.980um -32.105um
    identify ptap_1
    box values 52.380um -31.555um 52.580um -31.355um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 53.860um -31.285um
    identify XMN1
    box values 53.860um -27.385um 54.160um -26.785um
    paint metal1
    box values 53.910um -27.085um 54.110um -26.885um
    paint via1
    box values 55.240um -27.385um 55.540um -26.785um
    paint metal1
    box values 55.290um -27.085um 55.490um -26.885um
    paint via1
    box values 54.200um -31.905um 55.200um -31.445um
    paint poly
    box values 54.200um -31.905um 55.200um -31.605um
    paint poly
    box values 54.550um -32.085um 54.850um -31.525um
    paint metal1
    box values 54.620um -31.835um 54.780um -31.675um
    paint pc
    box values 54.600um -32.045um 54.800um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 56.440um -31.285um
    identify XMN2_1
    box values 56.440um -27.385um 56.740um -26.785um
    paint metal1
    box values 56.490um -27.085um 56.690um -26.885um
    paint via1
    box values 57.820um -27.385um 58.120um -26.785um
    paint metal1
    box values 57.870um -27.085um 58.070um -26.885um
    paint via1
    box values 56.780um -31.905um 57.780um -31.445um
    paint poly
    box values 56.780um -31.905um 57.780um -31.605um
    paint poly
    box values 57.130um -32.085um 57.430um -31.525um
    paint metal1
    box values 57.200um -31.835um 57.360um -31.675um
    paint pc
    box values 57.180um -32.045um 57.380um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 59.020um -31.285um
    identify XMN2_2
    box values 59.020um -27.385um 59.320um -26.785um
    paint metal1
    box values 59.070um -27.085um 59.270um -26.885um
    paint via1
    box values 60.400um -27.385um 60.700um -26.785um
    paint metal1
    box values 60.450um -27.085um 60.650um -26.885um
    paint via1
    box values 59.360um -31.905um 60.360um -31.445um
    paint poly
    box values 59.360um -31.905um 60.360um -31.605um
    paint poly
    box values 59.710um -32.085um 60.010um -31.525um
    paint metal1
    box values 59.780um -31.835um 59.940um -31.675um
    paint pc
    box values 59.760um -32.045um 59.960um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 61.600um -31.285um
    identify XMN2_3
    box values 61.600um -27.385um 61.900um -26.785um
    paint metal1
    box values 61.650um -27.085um 61.850um -26.885um
    paint via1
    box values 62.980um -27.385um 63.280um -26.785um
    paint metal1
    box values 63.030um -27.085um 63.230um -26.885um
    paint via1
    box values 61.940um -31.905um 62.940um -31.445um
    paint poly
    box values 61.940um -31.905um 62.940um -31.605um
    paint poly
    box values 62.290um -32.085um 62.590um -31.525um
    paint metal1
    box values 62.360um -31.835um 62.520um -31.675um
    paint pc
    box values 62.340um -32.045um 62.540um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 64.160um -32.105um
    identify ptap_2
    box values 64.560um -31.555um 64.760um -31.355um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 66.040um -31.285um
    identify XMN2_4
    box values 66.040um -27.385um 66.340um -26.785um
    paint metal1
    box values 66.090um -27.085um 66.290um -26.885um
    paint via1
    box values 67.420um -27.385um 67.720um -26.785um
    paint metal1
    box values 67.470um -27.085um 67.670um -26.885um
    paint via1
    box values 66.380um -31.905um 67.380um -31.445um
    paint poly
    box values 66.380um -31.905um 67.380um -31.605um
    paint poly
    box values 66.730um -32.085um 67.030um -31.525um
    paint metal1
    box values 66.800um -31.835um 66.960um -31.675um
    paint pc
    box values 66.780um -32.045um 66.980um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 68.620um -31.285um
    identify XMN2_5
    box values 68.620um -27.385um 68.920um -26.785um
    paint metal1
    box values 68.670um -27.085um 68.870um -26.885um
    paint via1
    box values 70.000um -27.385um 70.300um -26.785um
    paint metal1
    box values 70.050um -27.085um 70.250um -26.885um
    paint via1
    box values 68.960um -31.905um 69.960um -31.445um
    paint poly
    box values 68.960um -31.905um 69.960um -31.605um
    paint poly
    box values 69.310um -32.085um 69.610um -31.525um
    paint metal1
    box values 69.380um -31.835um 69.540um -31.675um
    paint pc
    box values 69.360um -32.045um 69.560um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 71.200um -31.285um
    identify XMN2_6
    box values 71.200um -27.385um 71.500um -26.785um
    paint metal1
    box values 71.250um -27.085um 71.450um -26.885um
    paint via1
    box values 72.580um -27.385um 72.880um -26.785um
    paint metal1
    box values 72.630um -27.085um 72.830um -26.885um
    paint via1
    box values 71.540um -31.905um 72.540um -31.445um
    paint poly
    box values 71.540um -31.905um 72.540um -31.605um
    paint poly
    box values 71.890um -32.085um 72.190um -31.525um
    paint metal1
    box values 71.960um -31.835um 72.120um -31.675um
    paint pc
    box values 71.940um -32.045um 72.140um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 73.780um -31.285um
    identify XMN2_7
    box values 73.780um -27.385um 74.080um -26.785um
    paint metal1
    box values 73.830um -27.085um 74.030um -26.885um
    paint via1
    box values 75.160um -27.385um 75.460um -26.785um
    paint metal1
    box values 75.210um -27.085um 75.410um -26.885um
    paint via1
    box values 74.120um -31.905um 75.120um -31.445um
    paint poly
    box values 74.120um -31.905um 75.120um -31.605um
    paint poly
    box values 74.470um -32.085um 74.770um -31.525um
    paint metal1
    box values 74.540um -31.835um 74.700um -31.675um
    paint pc
    box values 74.520um -32.045um 74.720um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 76.340um -32.105um
    identify ptap_3
    box values 76.740um -31.555um 76.940um -31.355um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 78.220um -31.285um
    identify XMN2_8
    box values 78.220um -27.385um 78.520um -26.785um
    paint metal1
    box values 78.270um -27.085um 78.470um -26.885um
    paint via1
    box values 79.600um -27.385um 79.900um -26.785um
    paint metal1
    box values 79.650um -27.085um 79.850um -26.885um
    paint via1
    box values 78.560um -31.905um 79.560um -31.445um
    paint poly
    box values 78.560um -31.905um 79.560um -31.605um
    paint poly
    box values 78.910um -32.085um 79.210um -31.525um
    paint metal1
    box values 78.980um -31.835um 79.140um -31.675um
    paint pc
    box values 78.960um -32.045um 79.160um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 80.800um -31.285um
    identify XMS2
    box values 80.800um -27.385um 81.100um -26.785um
    paint metal1
    box values 80.850um -27.085um 81.050um -26.885um
    paint via1
    box values 82.180um -27.385um 82.480um -26.785um
    paint metal1
    box values 82.230um -27.085um 82.430um -26.885um
    paint via1
    box values 81.140um -31.905um 82.140um -31.445um
    paint poly
    box values 81.140um -31.905um 82.140um -31.605um
    paint poly
    box values 81.490um -32.085um 81.790um -31.525um
    paint metal1
    box values 81.560um -31.835um 81.720um -31.675um
    paint pc
    box values 81.540um -32.045um 81.740um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w0p5_l1_ng1 child 0um 0um parent 83.380um -31.285um
    identify XMS3
    box values 83.380um -30.885um 83.680um -30.285um
    paint metal1
    box values 83.430um -30.585um 83.630um -30.385um
    paint via1
    box values 84.760um -30.885um 85.060um -30.285um
    paint metal1
    box values 84.810um -30.585um 85.010um -30.385um
    paint via1
    box values 83.720um -31.905um 84.720um -31.445um
    paint poly
    box values 83.720um -31.905um 84.720um -31.605um
    paint poly
    box values 84.070um -32.085um 84.370um -31.525um
    paint metal1
    box values 84.140um -31.835um 84.300um -31.675um
    paint pc
    box values 84.120um -32.045um 84.320um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 85.960um -31.285um
    identify XMN3_1
    box values 85.960um -27.385um 86.260um -26.785um
    paint metal1
    box values 86.010um -27.085um 86.210um -26.885um
    paint via1
    box values 87.340um -27.385um 87.640um -26.785um
    paint metal1
    box values 87.390um -27.085um 87.590um -26.885um
    paint via1
    box values 86.300um -31.905um 87.300um -31.445um
    paint poly
    box values 86.300um -31.905um 87.300um -31.605um
    paint poly
    box values 86.650um -32.085um 86.950um -31.525um
    paint metal1
    box values 86.720um -31.835um 86.880um -31.675um
    paint pc
    box values 86.700um -32.045um 86.900um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 88.520um -32.105um
    identify ptap_4
    box values 88.920um -31.555um 89.120um -31.355um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 90.400um -31.285um
    identify XMN3_2
    box values 90.400um -27.385um 90.700um -26.785um
    paint metal1
    box values 90.450um -27.085um 90.650um -26.885um
    paint via1
    box values 91.780um -27.385um 92.080um -26.785um
    paint metal1
    box values 91.830um -27.085um 92.030um -26.885um
    paint via1
    box values 90.740um -31.905um 91.740um -31.445um
    paint poly
    box values 90.740um -31.905um 91.740um -31.605um
    paint poly
    box values 91.090um -32.085um 91.390um -31.525um
    paint metal1
    box values 91.160um -31.835um 91.320um -31.675um
    paint pc
    box values 91.140um -32.045um 91.340um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 92.980um -31.285um
    identify XMN4_1
    box values 92.980um -27.385um 93.280um -26.785um
    paint metal1
    box values 93.030um -27.085um 93.230um -26.885um
    paint via1
    box values 94.360um -27.385um 94.660um -26.785um
    paint metal1
    box values 94.410um -27.085um 94.610um -26.885um
    paint via1
    box values 93.320um -31.905um 94.320um -31.445um
    paint poly
    box values 93.320um -31.905um 94.320um -31.605um
    paint poly
    box values 93.670um -32.085um 93.970um -31.525um
    paint metal1
    box values 93.740um -31.835um 93.900um -31.675um
    paint pc
    box values 93.720um -32.045um 93.920um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 95.560um -31.285um
    identify XMN4_2
    box values 95.560um -27.385um 95.860um -26.785um
    paint metal1
    box values 95.610um -27.085um 95.810um -26.885um
    paint via1
    box values 96.940um -27.385um 97.240um -26.785um
    paint metal1
    box values 96.990um -27.085um 97.190um -26.885um
    paint via1
    box values 95.900um -31.905um 96.900um -31.445um
    paint poly
    box values 95.900um -31.905um 96.900um -31.605um
    paint poly
    box values 96.250um -32.085um 96.550um -31.525um
    paint metal1
    box values 96.320um -31.835um 96.480um -31.675um
    paint pc
    box values 96.300um -32.045um 96.500um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 98.140um -31.285um
    identify XMN5_1
    box values 98.140um -27.385um 98.440um -26.785um
    paint metal1
    box values 98.190um -27.085um 98.390um -26.885um
    paint via1
    box values 99.520um -27.385um 99.820um -26.785um
    paint metal1
    box values 99.570um -27.085um 99.770um -26.885um
    paint via1
    box values 98.480um -31.905um 99.480um -31.445um
    paint poly
    box values 98.480um -31.905um 99.480um -31.605um
    paint poly
    box values 98.830um -32.085um 99.130um -31.525um
    paint metal1
    box values 98.900um -31.835um 99.060um -31.675um
    paint pc
    box values 98.880um -32.045um 99.080um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 100.700um -32.105um
    identify ptap_5
    box values 101.100um -31.555um 101.300um -31.355um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 102.580um -31.285um
    identify XMN5_2
    box values 102.580um -27.385um 102.880um -26.785um
    paint metal1
    box values 102.630um -27.085um 102.830um -26.885um
    paint via1
    box values 103.960um -27.385um 104.260um -26.785um
    paint metal1
    box values 104.010um -27.085um 104.210um -26.885um
    paint via1
    box values 102.920um -31.905um 103.920um -31.445um
    paint poly
    box values 102.920um -31.905um 103.920um -31.605um
    paint poly
    box values 103.270um -32.085um 103.570um -31.525um
    paint metal1
    box values 103.340um -31.835um 103.500um -31.675um
    paint pc
    box values 103.320um -32.045um 103.520um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 105.160um -31.285um
    identify XMN6_1
    box values 105.160um -27.385um 105.460um -26.785um
    paint metal1
    box values 105.210um -27.085um 105.410um -26.885um
    paint via1
    box values 106.540um -27.385um 106.840um -26.785um
    paint metal1
    box values 106.590um -27.085um 106.790um -26.885um
    paint via1
    box values 105.500um -31.905um 106.500um -31.445um
    paint poly
    box values 105.500um -31.905um 106.500um -31.605um
    paint poly
    box values 105.850um -32.085um 106.150um -31.525um
    paint metal1
    box values 105.920um -31.835um 106.080um -31.675um
    paint pc
    box values 105.900um -32.045um 106.100um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 107.740um -31.285um
    identify XMN6_2
    box values 107.740um -27.385um 108.040um -26.785um
    paint metal1
    box values 107.790um -27.085um 107.990um -26.885um
    paint via1
    box values 109.120um -27.385um 109.420um -26.785um
    paint metal1
    box values 109.170um -27.085um 109.370um -26.885um
    paint via1
    box values 108.080um -31.905um 109.080um -31.445um
    paint poly
    box values 108.080um -31.905um 109.080um -31.605um
    paint poly
    box values 108.430um -32.085um 108.730um -31.525um
    paint metal1
    box values 108.500um -31.835um 108.660um -31.675um
    paint pc
    box values 108.480um -32.045um 108.680um -31.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 110.300um -32.105um
    identify ptap_6
    box values 110.700um -31.555um 110.900um -31.355um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 29.690um -5.785um
    identify ntap_VDD_1
    box values 30.090um -6.535um 30.290um -6.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 32.090um -4.525um
    identify XMP1
    box values 32.090um -7.025um 32.390um -6.425um
    paint metal1
    box values 32.140um -6.925um 32.340um -6.725um
    paint via1
    box values 33.470um -7.025um 33.770um -6.425um
    paint metal1
    box values 33.520um -6.925um 33.720um -6.725um
    paint via1
    box values 32.430um -4.365um 33.430um -3.905um
    paint poly
    box values 32.430um -4.205um 33.430um -3.905um
    paint poly
    box values 32.780um -4.285um 33.080um -3.725um
    paint metal1
    box values 32.850um -4.135um 33.010um -3.975um
    paint pc
    box values 32.830um -3.965um 33.030um -3.765um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 35.290um -4.525um
    identify XMP2
    box values 35.290um -7.025um 35.590um -6.425um
    paint metal1
    box values 35.340um -6.925um 35.540um -6.725um
    paint via1
    box values 36.670um -7.025um 36.970um -6.425um
    paint metal1
    box values 36.720um -6.925um 36.920um -6.725um
    paint via1
    box values 35.630um -4.365um 36.630um -3.905um
    paint poly
    box values 35.630um -4.205um 36.630um -3.905um
    paint poly
    box values 35.980um -4.285um 36.280um -3.725um
    paint metal1
    box values 36.050um -4.135um 36.210um -3.975um
    paint pc
    box values 36.030um -3.965um 36.230um -3.765um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 38.370um -5.785um
    identify ntap_VDD_2
    box values 38.770um -6.535um 38.970um -6.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w0p15_l20_ng1 v child 0um 0um parent 40.770um -6.245um
    identify XMS1
    box values 40.770um -7.025um 41.070um -6.425um
    paint metal1
    box values 40.820um -6.925um 41.020um -6.725um
    paint via1
    box values 61.210um -7.025um 61.510um -6.425um
    paint metal1
    box values 61.260um -6.925um 61.460um -6.725um
    paint via1
    box values 41.140um -6.160um 61.140um -5.625um
    paint poly
    box values 41.140um -5.925um 61.140um -5.625um
    paint poly
    box values 50.990um -6.005um 51.290um -5.445um
    paint metal1
    box values 51.060um -5.855um 51.220um -5.695um
    paint pc
    box values 51.040um -5.685um 51.240um -5.485um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 62.910um -5.785um
    identify ntap_VDD_3
    box values 63.310um -6.535um 63.510um -6.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 65.310um -4.525um
    identify XMP3_1
    box values 65.310um -7.025um 65.610um -6.425um
    paint metal1
    box values 65.360um -6.925um 65.560um -6.725um
    paint via1
    box values 66.690um -7.025um 66.990um -6.425um
    paint metal1
    box values 66.740um -6.925um 66.940um -6.725um
    paint via1
    box values 65.650um -4.365um 66.650um -3.905um
    paint poly
    box values 65.650um -4.205um 66.650um -3.905um
    paint poly
    box values 66.000um -4.285um 66.300um -3.725um
    paint metal1
    box values 66.070um -4.135um 66.230um -3.975um
    paint pc
    box values 66.050um -3.965um 66.250um -3.765um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 68.510um -4.525um
    identify XMP3_2
    box values 68.510um -7.025um 68.810um -6.425um
    paint metal1
    box values 68.560um -6.925um 68.760um -6.725um
    paint via1
    box values 69.890um -7.025um 70.190um -6.425um
    paint metal1
    box values 69.940um -6.925um 70.140um -6.725um
    paint via1
    box values 68.850um -4.365um 69.850um -3.905um
    paint poly
    box values 68.850um -4.205um 69.850um -3.905um
    paint poly
    box values 69.200um -4.285um 69.500um -3.725um
    paint metal1
    box values 69.270um -4.135um 69.430um -3.975um
    paint pc
    box values 69.250um -3.965um 69.450um -3.765um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 71.710um -4.525um
    identify XMP3_3
    box values 71.710um -7.025um 72.010um -6.425um
    paint metal1
    box values 71.760um -6.925um 71.960um -6.725um
    paint via1
    box values 73.090um -7.025um 73.390um -6.425um
    paint metal1
    box values 73.140um -6.925um 73.340um -6.725um
    paint via1
    box values 72.050um -4.365um 73.050um -3.905um
    paint poly
    box values 72.050um -4.205um 73.050um -3.905um
    paint poly
    box values 72.400um -4.285um 72.700um -3.725um
    paint metal1
    box values 72.470um -4.135um 72.630um -3.975um
    paint pc
    box values 72.450um -3.965um 72.650um -3.765um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2p425_l1_ng1 v child 0um 0um parent 74.910um -4.100um
    identify XMP4
    box values 74.910um -7.025um 75.210um -6.425um
    paint metal1
    box values 74.960um -6.925um 75.160um -6.725um
    paint via1
    box values 76.290um -7.025um 76.590um -6.425um
    paint metal1
    box values 76.340um -6.925um 76.540um -6.725um
    paint via1
    box values 75.250um -3.940um 76.250um -3.480um
    paint poly
    box values 75.250um -3.780um 76.250um -3.480um
    paint poly
    box values 75.600um -3.860um 75.900um -3.300um
    paint metal1
    box values 75.670um -3.710um 75.830um -3.550um
    paint pc
    box values 75.650um -3.540um 75.850um -3.340um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 77.990um -5.785um
    identify ntap_VDD_4
    box values 78.390um -6.535um 78.590um -6.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 80.390um -4.525um
    identify XMP6
    box values 80.390um -7.025um 80.690um -6.425um
    paint metal1
    box values 80.440um -6.925um 80.640um -6.725um
    paint via1
    box values 81.770um -7.025um 82.070um -6.425um
    paint metal1
    box values 81.820um -6.925um 82.020um -6.725um
    paint via1
    box values 80.730um -4.365um 81.730um -3.905um
    paint poly
    box values 80.730um -4.205um 81.730um -3.905um
    paint poly
    box values 81.080um -4.285um 81.380um -3.725um
    paint metal1
    box values 81.150um -4.135um 81.310um -3.975um
    paint pc
    box values 81.130um -3.965um 81.330um -3.765um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 83.590um -4.525um
    identify XMP7
    box values 83.590um -7.025um 83.890um -6.425um
    paint metal1
    box values 83.640um -6.925um 83.840um -6.725um
    paint via1
    box values 84.970um -7.025um 85.270um -6.425um
    paint metal1
    box values 85.020um -6.925um 85.220um -6.725um
    paint via1
    box values 83.930um -4.365um 84.930um -3.905um
    paint poly
    box values 83.930um -4.205um 84.930um -3.905um
    paint poly
    box values 84.280um -4.285um 84.580um -3.725um
    paint metal1
    box values 84.350um -4.135um 84.510um -3.975um
    paint pc
    box values 84.330um -3.965um 84.530um -3.765um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 86.670um -5.785um
    identify ntap_VDD_5
    box values 87.070um -6.535um 87.270um -6.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 89.070um 8.475um
    identify XMP5_1
    box values 89.070um -7.025um 89.370um -6.425um
    paint metal1
    box values 89.120um -6.925um 89.320um -6.725um
    paint via1
    box values 90.450um -7.025um 90.750um -6.425um
    paint metal1
    box values 90.500um -6.925um 90.700um -6.725um
    paint via1
    box values 91.830um -7.025um 92.130um -6.425um
    paint metal1
    box values 91.880um -6.925um 92.080um -6.725um
    paint via1
    box values 93.210um -7.025um 93.510um -6.425um
    paint metal1
    box values 93.260um -6.925um 93.460um -6.725um
    paint via1
    box values 94.590um -7.025um 94.890um -6.425um
    paint metal1
    box values 94.640um -6.925um 94.840um -6.725um
    paint via1
    box values 89.410um 8.635um 90.410um 9.095um
    paint poly
    box values 90.790um 8.635um 91.790um 9.095um
    paint poly
    box values 92.170um 8.635um 93.170um 9.095um
    paint poly
    box values 93.550um 8.635um 94.550um 9.095um
    paint poly
    box values 89.410um 8.795um 94.550um 9.095um
    paint poly
    box values 91.830um 8.715um 92.130um 9.275um
    paint metal1
    box values 91.900um 8.865um 92.060um 9.025um
    paint pc
    box values 91.880um 9.035um 92.080um 9.235um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 96.290um -5.785um
    identify ntap_VDD_6
    box values 96.690um -6.535um 96.890um -6.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 98.690um 8.475um
    identify XMP5_2
    box values 98.690um -7.025um 98.990um -6.425um
    paint metal1
    box values 98.740um -6.925um 98.940um -6.725um
    paint via1
    box values 100.070um -7.025um 100.370um -6.425um
    paint metal1
    box values 100.120um -6.925um 100.320um -6.725um
    paint via1
    box values 101.450um -7.025um 101.750um -6.425um
    paint metal1
    box values 101.500um -6.925um 101.700um -6.725um
    paint via1
    box values 102.830um -7.025um 103.130um -6.425um
    paint metal1
    box values 102.880um -6.925um 103.080um -6.725um
    paint via1
    box values 104.210um -7.025um 104.510um -6.425um
    paint metal1
    box values 104.260um -6.925um 104.460um -6.725um
    paint via1
    box values 99.030um 8.635um 100.030um 9.095um
    paint poly
    box values 100.410um 8.635um 101.410um 9.095um
    paint poly
    box values 101.790um 8.635um 102.790um 9.095um
    paint poly
    box values 103.170um 8.635um 104.170um 9.095um
    paint poly
    box values 99.030um 8.795um 104.170um 9.095um
    paint poly
    box values 101.450um 8.715um 101.750um 9.275um
    paint metal1
    box values 101.520um 8.865um 101.680um 9.025um
    paint pc
    box values 101.500um 9.035um 101.700um 9.235um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 105.910um -5.785um
    identify ntap_VDD_7
    box values 106.310um -6.535um 106.510um -6.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 108.310um 8.475um
    identify XMP5_3
    box values 108.310um -7.025um 108.610um -6.425um
    paint metal1
    box values 108.360um -6.925um 108.560um -6.725um
    paint via1
    box values 109.690um -7.025um 109.990um -6.425um
    paint metal1
    box values 109.740um -6.925um 109.940um -6.725um
    paint via1
    box values 111.070um -7.025um 111.370um -6.425um
    paint metal1
    box values 111.120um -6.925um 111.320um -6.725um
    paint via1
    box values 112.450um -7.025um 112.750um -6.425um
    paint metal1
    box values 112.500um -6.925um 112.700um -6.725um
    paint via1
    box values 113.830um -7.025um 114.130um -6.425um
    paint metal1
    box values 113.880um -6.925um 114.080um -6.725um
    paint via1
    box values 108.650um 8.635um 109.650um 9.095um
    paint poly
    box values 110.030um 8.635um 111.030um 9.095um
    paint poly
    box values 111.410um 8.635um 112.410um 9.095um
    paint poly
    box values 112.790um 8.635um 113.790um 9.095um
    paint poly
    box values 108.650um 8.795um 113.790um 9.095um
    paint poly
    box values 111.070um 8.715um 111.370um 9.275um
    paint metal1
    box values 111.140um 8.865um 111.300um 9.025um
    paint pc
    box values 111.120um 9.035um 111.320um 9.235um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 115.530um -5.785um
    identify ntap_VDD_8
    box values 115.930um -6.535um 116.130um -6.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 117.930um 8.475um
    identify XMP5_4
    box values 117.930um -7.025um 118.230um -6.425um
    paint metal1
    box values 117.980um -6.925um 118.180um -6.725um
    paint via1
    box values 119.310um -7.025um 119.610um -6.425um
    paint metal1
    box values 119.360um -6.925um 119.560um -6.725um
    paint via1
    box values 120.690um -7.025um 120.990um -6.425um
    paint metal1
    box values 120.740um -6.925um 120.940um -6.725um
    paint via1
    box values 122.070um -7.025um 122.370um -6.425um
    paint metal1
    box values 122.120um -6.925um 122.320um -6.725um
    paint via1
    box values 123.450um -7.025um 123.750um -6.425um
    paint metal1
    box values 123.500um -6.925um 123.700um -6.725um
    paint via1
    box values 118.270um 8.635um 119.270um 9.095um
    paint poly
    box values 119.650um 8.635um 120.650um 9.095um
    paint poly
    box values 121.030um 8.635um 122.030um 9.095um
    paint poly
    box values 122.410um 8.635um 123.410um 9.095um
    paint poly
    box values 118.270um 8.795um 123.410um 9.095um
    paint poly
    box values 120.690um 8.715um 120.990um 9.275um
    paint metal1
    box values 120.760um 8.865um 120.920um 9.025um
    paint pc
    box values 120.740um 9.035um 120.940um 9.235um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w40_l0p2_ng2 v child 0um 0um parent 125.270um 13.475um
    identify XMP8
    box values 125.270um -7.025um 125.570um -6.425um
    paint metal1
    box values 125.320um -6.925um 125.520um -6.725um
    paint via1
    box values 125.850um -7.025um 126.150um -6.425um
    paint metal1
    box values 125.900um -6.925um 126.100um -6.725um
    paint via1
    box values 126.430um -7.025um 126.730um -6.425um
    paint metal1
    box values 126.480um -6.925um 126.680um -6.725um
    paint via1
    box values 125.610um 13.635um 125.810um 14.095um
    paint poly
    box values 126.190um 13.635um 126.390um 14.095um
    paint poly
    box values 125.610um 13.795um 126.390um 14.095um
    paint poly
    box values 125.850um 13.715um 126.150um 14.275um
    paint metal1
    box values 125.920um 13.865um 126.080um 14.025um
    paint pc
    box values 125.900um 14.035um 126.100um 14.235um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 128.130um -5.785um
    identify ntap_VDD_9
    box values 128.530um -6.535um 128.730um -6.335um
    paint via1
    # XRS body 30.060 20.035 90.060 20.535 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l60 90 child 0um 0um parent 30.060um 20.535um
    identify XRS
    box values 29.680um 20.185um 29.880um 20.385um
    paint via1
    box values 90.240um 20.185um 90.440um 20.385um
    paint via1
    # XRZ body 92.080 20.035 112.080 20.535 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l20 90 child 0um 0um parent 92.080um 20.535um
    identify XRZ
    box values 91.700um 20.185um 91.900um 20.385um
    paint via1
    box values 112.260um 20.185um 112.460um 20.385um
    paint via1
    # XR1 body 114.100 20.035 134.095 20.535 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l19p995 90 child 0um 0um parent 114.100um 20.535um
    identify XR1
    box values 113.720um 20.185um 113.920um 20.385um
    paint via1
    box values 134.275um 20.185um 134.475um 20.385um
    paint via1
    # XR2_1 body 30.060 28.535 80.060 29.035 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 30.060um 29.035um
    identify XR2_1
    box values 29.680um 28.685um 29.880um 28.885um
    paint via1
    box values 80.240um 28.685um 80.440um 28.885um
    paint via1
    # XR2_2 body 82.080 28.535 132.080 29.035 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 82.080um 29.035um
    identify XR2_2
    box values 81.700um 28.685um 81.900um 28.885um
    paint via1
    box values 132.260um 28.685um 132.460um 28.885um
    paint via1
    # XR2_3 body 30.060 33.035 80.060 33.535 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 30.060um 33.535um
    identify XR2_3
    box values 29.680um 33.185um 29.880um 33.385um
    paint via1
    box values 80.240um 33.185um 80.440um 33.385um
    paint via1
    # XR2_4 body 82.080 33.035 132.080 33.535 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 82.080um 33.535um
    identify XR2_4
    box values 81.700um 33.185um 81.900um 33.385um
    paint via1
    box values 132.260um 33.185um 132.460um 33.385um
    paint via1
    box values 29.450um -7.025um 129.370um 14.635um
    paint nwell

    # core_bias stubs and tracks
    box values 27.250um -24.225um 114.105um -23.825um
    paint metal3
    box values 39.325um -23.425um 140.855um -23.025um
    paint metal3
    box values 55.040um -22.625um 138.455um -22.225um
    paint metal3
    box values 56.240um -21.825um 142.455um -21.425um
    paint metal3
    box values 57.620um -21.025um 139.255um -20.625um
    paint metal3
    box values 81.980um -20.225um 143.255um -19.825um
    paint metal3
    box values 87.140um -19.425um 103.080um -19.025um
    paint metal3
    box values 94.160um -18.625um 141.655um -18.225um
    paint metal3
    box values 99.320um -17.825um 137.655um -17.425um
    paint metal3
    box values 106.340um -19.425um 136.855um -19.025um
    paint metal3
    box values 27.250um -33.335um 50.150um -32.935um
    paint metal3
    box values 39.950um -34.135um 140.855um -33.735um
    paint metal3
    box values 54.350um -33.335um 138.455um -32.935um
    paint metal3
    box values 83.870um -34.935um 143.255um -34.535um
    paint metal3
    box values 93.470um -35.735um 136.855um -35.335um
    paint metal3
    box values 98.630um -36.535um 144.055um -36.135um
    paint metal3
    box values 29.840um -8.225um 128.980um -7.825um
    paint metal3
    box values 33.270um -9.025um 138.455um -8.625um
    paint metal3
    box values 36.470um -9.825um 139.255um -9.425um
    paint metal3
    box values 61.010um -10.625um 143.255um -10.225um
    paint metal3
    box values 66.490um -11.425um 140.855um -11.025um
    paint metal3
    box values 76.090um -12.225um 144.055um -11.825um
    paint metal3
    box values 81.405um -13.025um 140.055um -12.625um
    paint metal3
    box values 81.570um -13.825um 141.655um -13.425um
    paint metal3
    box values 82.905um -14.625um 136.855um -14.225um
    paint metal3
    box values 84.770um -15.425um 137.655um -15.025um
    paint metal3
    box values 90.250um -16.225um 126.930um -15.825um
    paint metal3
    box values 27.250um 15.435um 51.490um 15.835um
    paint metal3
    box values 32.580um 16.235um 139.255um 16.635um
    paint metal3
    box values 80.880um 15.435um 141.655um 15.835um
    paint metal3
    box values 125.650um 17.035um 137.655um 17.435um
    paint metal3
    box values 27.250um 21.535um 90.690um 21.935um
    paint metal3
    box values 29.430um 22.335um 142.455um 22.735um
    paint metal3
    box values 91.450um 21.535um 137.655um 21.935um
    paint metal3
    box values 112.010um 23.135um 140.055um 23.535um
    paint metal3
    box values 113.470um 23.935um 140.855um 24.335um
    paint metal3
    box values 134.025um 24.735um 144.055um 25.135um
    paint metal3
    box values 29.430um 27.135um 144.055um 27.535um
    paint metal3
    box values 79.990um 26.335um 82.150um 26.735um
    paint metal3
    box values 132.010um 26.335um 144.855um 26.735um
    paint metal3
    box values 27.250um 34.535um 132.710um 34.935um
    paint metal3
    box values 29.430um 35.335um 144.855um 35.735um
    paint metal3
    box values 79.990um 36.135um 82.150um 36.535um
    paint metal3
    box values 33.150um -28.305um 33.450um -23.825um
    paint metal2
    box values 33.200um -24.125um 33.400um -23.925um
    paint via2
    box values 32.650um -33.335um 32.950um -30.305um
    paint metal2
    box values 32.700um -33.235um 32.900um -33.035um
    paint via2
    box values 34.650um -33.335um 34.950um -31.535um
    paint metal2
    box values 34.700um -33.235um 34.900um -33.035um
    paint via2
    box values 39.525um -27.155um 39.825um -23.025um
    paint metal2
    box values 39.575um -23.325um 39.775um -23.125um
    paint via2
    box values 40.650um -28.305um 40.950um -23.825um
    paint metal2
    box values 40.700um -24.125um 40.900um -23.925um
    paint via2
    box values 40.150um -34.135um 40.450um -30.305um
    paint metal2
    box values 40.200um -34.035um 40.400um -33.835um
    paint via2
    box values 42.150um -33.335um 42.450um -31.535um
    paint metal2
    box values 42.200um -33.235um 42.400um -33.035um
    paint via2
    box values 48.150um -28.305um 48.450um -23.825um
    paint metal2
    box values 48.200um -24.125um 48.400um -23.925um
    paint via2
    box values 47.650um -33.335um 47.950um -30.305um
    paint metal2
    box values 47.700um -33.235um 47.900um -33.035um
    paint via2
    box values 49.650um -33.335um 49.950um -31.535um
    paint metal2
    box values 49.700um -33.235um 49.900um -33.035um
    paint via2
    box values 52.330um -31.605um 52.630um -23.825um
    paint metal2
    box values 52.380um -24.125um 52.580um -23.925um
    paint via2
    box values 53.860um -27.135um 54.160um -23.825um
    paint metal2
    box values 53.910um -24.125um 54.110um -23.925um
    paint via2
    box values 55.240um -27.135um 55.540um -22.225um
    paint metal2
    box values 55.290um -22.525um 55.490um -22.325um
    paint via2
    box values 54.550um -33.335um 54.850um -31.795um
    paint metal2
    box values 54.600um -33.235um 54.800um -33.035um
    paint via2
    box values 56.440um -27.135um 56.740um -21.425um
    paint metal2
    box values 56.490um -21.725um 56.690um -21.525um
    paint via2
    box values 57.820um -27.135um 58.120um -20.625um
    paint metal2
    box values 57.870um -20.925um 58.070um -20.725um
    paint via2
    box values 57.130um -33.335um 57.430um -31.795um
    paint metal2
    box values 57.180um -33.235um 57.380um -33.035um
    paint via2
    box values 59.020um -27.135um 59.320um -21.425um
    paint metal2
    box values 59.070um -21.725um 59.270um -21.525um
    paint via2
    box values 60.400um -27.135um 60.700um -20.625um
    paint metal2
    box values 60.450um -20.925um 60.650um -20.725um
    paint via2
    box values 59.710um -33.335um 60.010um -31.795um
    paint metal2
    box values 59.760um -33.235um 59.960um -33.035um
    paint via2
    box values 61.600um -27.135um 61.900um -21.425um
    paint metal2
    box values 61.650um -21.725um 61.850um -21.525um
    paint via2
    box values 62.980um -27.135um 63.280um -20.625um
    paint metal2
    box values 63.030um -20.925um 63.230um -20.725um
    paint via2
    box values 62.290um -33.335um 62.590um -31.795um
    paint metal2
    box values 62.340um -33.235um 62.540um -33.035um
    paint via2
    box values 64.510um -31.605um 64.810um -23.825um
    paint metal2
    box values 64.560um -24.125um 64.760um -23.925um
    paint via2
    box values 66.040um -27.135um 66.340um -21.425um
    paint metal2
    box values 66.090um -21.725um 66.290um -21.525um
    paint via2
    box values 67.420um -27.135um 67.720um -20.625um
    paint metal2
    box values 67.470um -20.925um 67.670um -20.725um
    paint via2
    box values 66.730um -33.335um 67.030um -31.795um
    paint metal2
    box values 66.780um -33.235um 66.980um -33.035um
    paint via2
    box values 68.620um -27.135um 68.920um -21.425um
    paint metal2
    box values 68.670um -21.725um 68.870um -21.525um
    paint via2
    box values 70.000um -27.135um 70.300um -20.625um
    paint metal2
    box values 70.050um -20.925um 70.250um -20.725um
    paint via2
    box values 69.310um -33.335um 69.610um -31.795um
    paint metal2
    box values 69.360um -33.235um 69.560um -33.035um
    paint via2
    box values 71.200um -27.135um 71.500um -21.425um
    paint metal2
    box values 71.250um -21.725um 71.450um -21.525um
    paint via2
    box values 72.580um -27.135um 72.880um -20.625um
    paint metal2
    box values 72.630um -20.925um 72.830um -20.725um
    paint via2
    box values 71.890um -33.335um 72.190um -31.795um
    paint metal2
    box values 71.940um -33.235um 72.140um -33.035um
    paint via2
    box values 73.780um -27.135um 74.080um -21.425um
    paint metal2
    box values 73.830um -21.725um 74.030um -21.525um
    paint via2
    box values 75.160um -27.135um 75.460um -20.625um
    paint metal2
    box values 75.210um -20.925um 75.410um -20.725um
    paint via2
    box values 74.470um -33.335um 74.770um -31.795um
    paint metal2
    box values 74.520um -33.235um 74.720um -33.035um
    paint via2
    box values 76.690um -31.605um 76.990um -23.825um
    paint metal2
    box values 76.740um -24.125um 76.940um -23.925um
    paint via2
    box values 78.220um -27.135um 78.520um -21.425um
    paint metal2
    box values 78.270um -21.725um 78.470um -21.525um
    paint via2
    box values 79.600um -27.135um 79.900um -20.625um
    paint metal2
    box values 79.650um -20.925um 79.850um -20.725um
    paint via2
    box values 78.910um -33.335um 79.210um -31.795um
    paint metal2
    box values 78.960um -33.235um 79.160um -33.035um
    paint via2
    box values 80.800um -27.135um 81.100um -23.825um
    paint metal2
    box values 80.850um -24.125um 81.050um -23.925um
    paint via2
    box values 82.180um -27.135um 82.480um -19.825um
    paint metal2
    box values 82.230um -20.125um 82.430um -19.925um
    paint via2
    box values 81.490um -33.335um 81.790um -31.795um
    paint metal2
    box values 81.540um -33.235um 81.740um -33.035um
    paint via2
    box values 83.380um -30.635um 83.680um -22.225um
    paint metal2
    box values 83.430um -22.525um 83.630um -22.325um
    paint via2
    box values 84.760um -30.635um 85.060um -20.625um
    paint metal2
    box values 84.810um -20.925um 85.010um -20.725um
    paint via2
    box values 84.070um -34.935um 84.370um -31.795um
    paint metal2
    box values 84.120um -34.835um 84.320um -34.635um
    paint via2
    box values 85.960um -27.135um 86.260um -23.825um
    paint metal2
    box values 86.010um -24.125um 86.210um -23.925um
    paint via2
    box values 87.340um -27.135um 87.640um -19.025um
    paint metal2
    box values 87.390um -19.325um 87.590um -19.125um
    paint via2
    box values 86.650um -33.335um 86.950um -31.795um
    paint metal2
    box values 86.700um -33.235um 86.900um -33.035um
    paint via2
    box values 88.870um -31.605um 89.170um -23.825um
    paint metal2
    box values 88.920um -24.125um 89.120um -23.925um
    paint via2
    box values 90.400um -27.135um 90.700um -23.825um
    paint metal2
    box values 90.450um -24.125um 90.650um -23.925um
    paint via2
    box values 91.780um -27.135um 92.080um -19.025um
    paint metal2
    box values 91.830um -19.325um 92.030um -19.125um
    paint via2
    box values 91.090um -33.335um 91.390um -31.795um
    paint metal2
    box values 91.140um -33.235um 91.340um -33.035um
    paint via2
    box values 92.980um -27.135um 93.280um -19.025um
    paint metal2
    box values 93.030um -19.325um 93.230um -19.125um
    paint via2
    box values 94.360um -27.135um 94.660um -18.225um
    paint metal2
    box values 94.410um -18.525um 94.610um -18.325um
    paint via2
    box values 93.670um -35.735um 93.970um -31.795um
    paint metal2
    box values 93.720um -35.635um 93.920um -35.435um
    paint via2
    box values 95.560um -27.135um 95.860um -19.025um
    paint metal2
    box values 95.610um -19.325um 95.810um -19.125um
    paint via2
    box values 96.940um -27.135um 97.240um -18.225um
    paint metal2
    box values 96.990um -18.525um 97.190um -18.325um
    paint via2
    box values 96.250um -35.735um 96.550um -31.795um
    paint metal2
    box values 96.300um -35.635um 96.500um -35.435um
    paint via2
    box values 98.140um -27.135um 98.440um -19.025um
    paint metal2
    box values 98.190um -19.325um 98.390um -19.125um
    paint via2
    box values 99.520um -27.135um 99.820um -17.425um
    paint metal2
    box values 99.570um -17.725um 99.770um -17.525um
    paint via2
    box values 98.830um -36.535um 99.130um -31.795um
    paint metal2
    box values 98.880um -36.435um 99.080um -36.235um
    paint via2
    box values 101.050um -31.605um 101.350um -23.825um
    paint metal2
    box values 101.100um -24.125um 101.300um -23.925um
    paint via2
    box values 102.580um -27.135um 102.880um -19.025um
    paint metal2
    box values 102.630um -19.325um 102.830um -19.125um
    paint via2
    box values 103.960um -27.135um 104.260um -17.425um
    paint metal2
    box values 104.010um -17.725um 104.210um -17.525um
    paint via2
    box values 103.270um -36.535um 103.570um -31.795um
    paint metal2
    box values 103.320um -36.435um 103.520um -36.235um
    paint via2
    box values 105.160um -27.135um 105.460um -23.825um
    paint metal2
    box values 105.210um -24.125um 105.410um -23.925um
    paint via2
    box values 106.540um -27.135um 106.840um -19.025um
    paint metal2
    box values 106.590um -19.325um 106.790um -19.125um
    paint via2
    box values 105.850um -33.335um 106.150um -31.795um
    paint metal2
    box values 105.900um -33.235um 106.100um -33.035um
    paint via2
    box values 107.740um -27.135um 108.040um -23.825um
    paint metal2
    box values 107.790um -24.125um 107.990um -23.925um
    paint via2
    box values 109.120um -27.135um 109.420um -19.025um
    paint metal2
    box values 109.170um -19.325um 109.370um -19.125um
    paint via2
    box values 108.430um -33.335um 108.730um -31.795um
    paint metal2
    box values 108.480um -33.235um 108.680um -33.035um
    paint via2
    box values 110.650um -31.605um 110.950um -23.825um
    paint metal2
    box values 110.700um -24.125um 110.900um -23.925um
    paint via2
    box values 30.040um -8.225um 30.340um -6.285um
    paint metal2
    box values 30.090um -8.125um 30.290um -7.925um
    paint via2
    box values 32.090um -8.225um 32.390um -6.675um
    paint metal2
    box values 32.140um -8.125um 32.340um -7.925um
    paint via2
    box values 33.470um -9.025um 33.770um -6.675um
    paint metal2
    box values 33.520um -8.925um 33.720um -8.725um
    paint via2
    box values 32.780um -4.015um 33.080um 16.635um
    paint metal2
    box values 32.830um 16.335um 33.030um 16.535um
    paint via2
    box values 35.290um -8.225um 35.590um -6.675um
    paint metal2
    box values 35.340um -8.125um 35.540um -7.925um
    paint via2
    box values 36.670um -9.825um 36.970um -6.675um
    paint metal2
    box values 36.720um -9.725um 36.920um -9.525um
    paint via2
    box values 35.980um -4.015um 36.280um 16.635um
    paint metal2
    box values 36.030um 16.335um 36.230um 16.535um
    paint via2
    box values 38.720um -8.225um 39.020um -6.285um
    paint metal2
    box values 38.770um -8.125um 38.970um -7.925um
    paint via2
    box values 40.770um -8.225um 41.070um -6.675um
    paint metal2
    box values 40.820um -8.125um 41.020um -7.925um
    paint via2
    box values 61.210um -10.625um 61.510um -6.675um
    paint metal2
    box values 61.260um -10.525um 61.460um -10.325um
    paint via2
    box values 50.990um -5.735um 51.290um 15.835um
    paint metal2
    box values 51.040um 15.535um 51.240um 15.735um
    paint via2
    box values 63.260um -8.225um 63.560um -6.285um
    paint metal2
    box values 63.310um -8.125um 63.510um -7.925um
    paint via2
    box values 65.310um -8.225um 65.610um -6.675um
    paint metal2
    box values 65.360um -8.125um 65.560um -7.925um
    paint via2
    box values 66.690um -11.425um 66.990um -6.675um
    paint metal2
    box values 66.740um -11.325um 66.940um -11.125um
    paint via2
    box values 66.000um -4.015um 66.300um 16.635um
    paint metal2
    box values 66.050um 16.335um 66.250um 16.535um
    paint via2
    box values 68.510um -8.225um 68.810um -6.675um
    paint metal2
    box values 68.560um -8.125um 68.760um -7.925um
    paint via2
    box values 69.890um -11.425um 70.190um -6.675um
    paint metal2
    box values 69.940um -11.325um 70.140um -11.125um
    paint via2
    box values 69.200um -4.015um 69.500um 16.635um
    paint metal2
    box values 69.250um 16.335um 69.450um 16.535um
    paint via2
    box values 71.710um -8.225um 72.010um -6.675um
    paint metal2
    box values 71.760um -8.125um 71.960um -7.925um
    paint via2
    box values 73.090um -11.425um 73.390um -6.675um
    paint metal2
    box values 73.140um -11.325um 73.340um -11.125um
    paint via2
    box values 72.400um -4.015um 72.700um 16.635um
    paint metal2
    box values 72.450um 16.335um 72.650um 16.535um
    paint via2
    box values 74.910um -8.225um 75.210um -6.675um
    paint metal2
    box values 74.960um -8.125um 75.160um -7.925um
    paint via2
    box values 76.290um -12.225um 76.590um -6.675um
    paint metal2
    box values 76.340um -12.125um 76.540um -11.925um
    paint via2
    box values 75.600um -3.590um 75.900um 16.635um
    paint metal2
    box values 75.650um 16.335um 75.850um 16.535um
    paint via2
    box values 78.340um -8.225um 78.640um -6.285um
    paint metal2
    box values 78.390um -8.125um 78.590um -7.925um
    paint via2
    box values 80.390um -8.225um 80.690um -6.675um
    paint metal2
    box values 80.440um -8.125um 80.640um -7.925um
    paint via2
    box values 81.770um -13.825um 82.070um -6.675um
    paint metal2
    box values 81.820um -13.725um 82.020um -13.525um
    paint via2
    box values 81.080um -4.015um 81.380um 15.835um
    paint metal2
    box values 81.130um 15.535um 81.330um 15.735um
    paint via2
    box values 83.590um -8.225um 83.890um -6.675um
    paint metal2
    box values 83.640um -8.125um 83.840um -7.925um
    paint via2
    box values 84.970um -15.425um 85.270um -6.675um
    paint metal2
    box values 85.020um -15.325um 85.220um -15.125um
    paint via2
    box values 84.280um -4.015um 84.580um 15.835um
    paint metal2
    box values 84.330um 15.535um 84.530um 15.735um
    paint via2
    box values 87.020um -8.225um 87.320um -6.285um
    paint metal2
    box values 87.070um -8.125um 87.270um -7.925um
    paint via2
    box values 89.070um -8.225um 89.370um -6.675um
    paint metal2
    box values 89.120um -8.125um 89.320um -7.925um
    paint via2
    box values 90.450um -16.225um 90.750um -6.675um
    paint metal2
    box values 90.500um -16.125um 90.700um -15.925um
    paint via2
    box values 91.830um -8.225um 92.130um -6.675um
    paint metal2
    box values 91.880um -8.125um 92.080um -7.925um
    paint via2
    box values 93.210um -16.225um 93.510um -6.675um
    paint metal2
    box values 93.260um -16.125um 93.460um -15.925um
    paint via2
    box values 94.590um -8.225um 94.890um -6.675um
    paint metal2
    box values 94.640um -8.125um 94.840um -7.925um
    paint via2
    box values 91.830um 8.985um 92.130um 16.635um
    paint metal2
    box values 91.880um 16.335um 92.080um 16.535um
    paint via2
    box values 96.640um -8.225um 96.940um -6.285um
    paint metal2
    box values 96.690um -8.125um 96.890um -7.925um
    paint via2
    box values 98.690um -8.225um 98.990um -6.675um
    paint metal2
    box values 98.740um -8.125um 98.940um -7.925um
    paint via2
    box values 100.070um -16.225um 100.370um -6.675um
    paint metal2
    box values 100.120um -16.125um 100.320um -15.925um
    paint via2
    box values 101.450um -8.225um 101.750um -6.675um
    paint metal2
    box values 101.500um -8.125um 101.700um -7.925um
    paint via2
    box values 102.830um -16.225um 103.130um -6.675um
    paint metal2
    box values 102.880um -16.125um 103.080um -15.925um
    paint via2
    box values 104.210um -8.225um 104.510um -6.675um
    paint metal2
    box values 104.260um -8.125um 104.460um -7.925um
    paint via2
    box values 101.450um 8.985um 101.750um 16.635um
    paint metal2
    box values 101.500um 16.335um 101.700um 16.535um
    paint via2
    box values 106.260um -8.225um 106.560um -6.285um
    paint metal2
    box values 106.310um -8.125um 106.510um -7.925um
    paint via2
    box values 108.310um -8.225um 108.610um -6.675um
    paint metal2
    box values 108.360um -8.125um 108.560um -7.925um
    paint via2
    box values 109.690um -16.225um 109.990um -6.675um
    paint metal2
    box values 109.740um -16.125um 109.940um -15.925um
    paint via2
    box values 111.070um -8.225um 111.370um -6.675um
    paint metal2
    box values 111.120um -8.125um 111.320um -7.925um
    paint via2
    box values 112.450um -16.225um 112.750um -6.675um
    paint metal2
    box values 112.500um -16.125um 112.700um -15.925um
    paint via2
    box values 113.830um -8.225um 114.130um -6.675um
    paint metal2
    box values 113.880um -8.125um 114.080um -7.925um
    paint via2
    box values 111.070um 8.985um 111.370um 16.635um
    paint metal2
    box values 111.120um 16.335um 111.320um 16.535um
    paint via2
    box values 115.880um -8.225um 116.180um -6.285um
    paint metal2
    box values 115.930um -8.125um 116.130um -7.925um
    paint via2
    box values 117.930um -8.225um 118.230um -6.675um
    paint metal2
    box values 117.980um -8.125um 118.180um -7.925um
    paint via2
    box values 119.310um -16.225um 119.610um -6.675um
    paint metal2
    box values 119.360um -16.125um 119.560um -15.925um
    paint via2
    box values 120.690um -8.225um 120.990um -6.675um
    paint metal2
    box values 120.740um -8.125um 120.940um -7.925um
    paint via2
    box values 122.070um -16.225um 122.370um -6.675um
    paint metal2
    box values 122.120um -16.125um 122.320um -15.925um
    paint via2
    box values 123.450um -8.225um 123.750um -6.675um
    paint metal2
    box values 123.500um -8.125um 123.700um -7.925um
    paint via2
    box values 120.690um 8.985um 120.990um 16.635um
    paint metal2
    box values 120.740um 16.335um 120.940um 16.535um
    paint via2
    box values 125.270um -16.225um 125.570um -6.675um
    paint metal2
    box values 125.320um -16.125um 125.520um -15.925um
    paint via2
    box values 125.850um -14.625um 126.150um -6.675um
    paint metal2
    box values 125.900um -14.525um 126.100um -14.325um
    paint via2
    box values 126.430um -16.225um 126.730um -6.675um
    paint metal2
    box values 126.480um -16.125um 126.680um -15.925um
    paint via2
    box values 125.850um 13.985um 126.150um 17.435um
    paint metal2
    box values 125.900um 17.135um 126.100um 17.335um
    paint via2
    box values 128.480um -8.225um 128.780um -6.285um
    paint metal2
    box values 128.530um -8.125um 128.730um -7.925um
    paint via2
    box values 29.630um 20.135um 29.930um 22.735um
    paint metal2
    box values 29.680um 22.435um 29.880um 22.635um
    paint via2
    box values 90.190um 20.135um 90.490um 21.935um
    paint metal2
    box values 90.240um 21.635um 90.440um 21.835um
    paint via2
    box values 91.650um 20.135um 91.950um 21.935um
    paint metal2
    box values 91.700um 21.635um 91.900um 21.835um
    paint via2
    box values 112.210um 20.135um 112.510um 23.535um
    paint metal2
    box values 112.260um 23.235um 112.460um 23.435um
    paint via2
    box values 113.670um 20.135um 113.970um 24.335um
    paint metal2
    box values 113.720um 24.035um 113.920um 24.235um
    paint via2
    box values 134.225um 20.135um 134.525um 25.135um
    paint metal2
    box values 134.275um 24.835um 134.475um 25.035um
    paint via2
    box values 29.630um 27.135um 29.930um 28.935um
    paint metal2
    box values 29.680um 27.235um 29.880um 27.435um
    paint via2
    box values 80.190um 26.335um 80.490um 28.935um
    paint metal2
    box values 80.240um 26.435um 80.440um 26.635um
    paint via2
    box values 81.650um 26.335um 81.950um 28.935um
    paint metal2
    box values 81.700um 26.435um 81.900um 26.635um
    paint via2
    box values 132.210um 26.335um 132.510um 28.935um
    paint metal2
    box values 132.260um 26.435um 132.460um 26.635um
    paint via2
    box values 29.630um 33.135um 29.930um 35.735um
    paint metal2
    box values 29.680um 35.435um 29.880um 35.635um
    paint via2
    box values 80.190um 33.135um 80.490um 36.535um
    paint metal2
    box values 80.240um 36.235um 80.440um 36.435um
    paint via2
    box values 81.650um 33.135um 81.950um 36.535um
    paint metal2
    box values 81.700um 36.235um 81.900um 36.435um
    paint via2
    box values 132.210um 33.135um 132.510um 34.935um
    paint metal2
    box values 132.260um 34.635um 132.460um 34.835um
    paint via2

    # jumpers
    box values 136.405um -35.635um 136.605um -35.435um
    paint via2
    box values 136.405um -19.325um 136.605um -19.125um
    paint via2
    box values 136.405um -14.525um 136.605um -14.325um
    paint via2
    box values 136.355um -35.735um 136.655um -14.225um
    paint metal2
    box values 137.205um -17.725um 137.405um -17.525um
    paint via2
    box values 137.205um -15.325um 137.405um -15.125um
    paint via2
    box values 137.205um 17.135um 137.405um 17.335um
    paint via2
    box values 137.205um 21.635um 137.405um 21.835um
    paint via2
    box values 137.155um -17.825um 137.455um 21.935um
    paint metal2
    box values 138.005um -33.235um 138.205um -33.035um
    paint via2
    box values 138.005um -22.525um 138.205um -22.325um
    paint via2
    box values 138.005um -8.925um 138.205um -8.725um
    paint via2
    box values 137.955um -33.335um 138.255um -8.625um
    paint metal2
    box values 138.805um -20.925um 139.005um -20.725um
    paint via2
    box values 138.805um -9.725um 139.005um -9.525um
    paint via2
    box values 138.805um 16.335um 139.005um 16.535um
    paint via2
    box values 138.755um -21.025um 139.055um 16.635um
    paint metal2
    box values 139.605um 23.235um 139.805um 23.435um
    paint via2
    box values 139.605um -12.925um 139.805um -12.725um
    paint via2
    box values 139.555um -13.025um 139.855um 23.535um
    paint metal2
    box values 140.405um -34.035um 140.605um -33.835um
    paint via2
    box values 140.405um -23.325um 140.605um -23.125um
    paint via2
    box values 140.405um -11.325um 140.605um -11.125um
    paint via2
    box values 140.405um 24.035um 140.605um 24.235um
    paint via2
    box values 140.355um -34.135um 140.655um 24.335um
    paint metal2
    box values 141.205um -18.525um 141.405um -18.325um
    paint via2
    box values 141.205um -13.725um 141.405um -13.525um
    paint via2
    box values 141.205um 15.535um 141.405um 15.735um
    paint via2
    box values 141.155um -18.625um 141.455um 15.835um
    paint metal2
    box values 142.005um -21.725um 142.205um -21.525um
    paint via2
    box values 142.005um 22.435um 142.205um 22.635um
    paint via2
    box values 141.955um -21.825um 142.255um 22.735um
    paint metal2
    box values 142.805um -34.835um 143.005um -34.635um
    paint via2
    box values 142.805um -20.125um 143.005um -19.925um
    paint via2
    box values 142.805um -10.525um 143.005um -10.325um
    paint via2
    box values 142.755um -34.935um 143.055um -10.225um
    paint metal2
    box values 143.605um -36.435um 143.805um -36.235um
    paint via2
    box values 143.605um -12.125um 143.805um -11.925um
    paint via2
    box values 143.605um 24.835um 143.805um 25.035um
    paint via2
    box values 143.605um 27.235um 143.805um 27.435um
    paint via2
    box values 143.555um -36.535um 143.855um 27.535um
    paint metal2
    box values 144.405um 26.435um 144.605um 26.635um
    paint via2
    box values 144.405um 35.435um 144.605um 35.635um
    paint via2
    box values 144.355um 26.335um 144.655um 35.735um
    paint metal2

    # substrate tap bar, VSS
    box values 27.450um -36.935um 28.050um 36.935um
    paint psd
    box values 27.450um -36.935um 28.050um 36.935um
    paint metal1
    box values 27.520um -36.865um 27.980um 36.865um
    paint psc
    box values 27.450um -24.225um 28.050um -23.825um
    paint metal2
    box values 27.650um -24.125um 27.850um -23.925um
    paint via1
    box values 27.650um -24.125um 27.850um -23.925um
    paint via2
    box values 27.450um -33.335um 28.050um -32.935um
    paint metal2
    box values 27.650um -33.235um 27.850um -33.035um
    paint via1
    box values 27.650um -33.235um 27.850um -33.035um
    paint via2
    box values 27.450um 15.435um 28.050um 15.835um
    paint metal2
    box values 27.650um 15.535um 27.850um 15.735um
    paint via1
    box values 27.650um 15.535um 27.850um 15.735um
    paint via2
    box values 27.450um 21.535um 28.050um 21.935um
    paint metal2
    box values 27.650um 21.635um 27.850um 21.835um
    paint via1
    box values 27.650um 21.635um 27.850um 21.835um
    paint via2
    box values 27.450um 34.535um 28.050um 34.935um
    paint metal2
    box values 27.650um 34.635um 27.850um 34.835um
    paint via1
    box values 27.650um 34.635um 27.850um 34.835um
    paint via2

    # capacitors
    box values 0um 0um 0um 0um
    getcell cmim_w25_l25 child 0um 0um parent 84.505um -35.935um
    identify XCC
    box values 81.005um -13.725um 87.005um -11.925um
    paint metal6
    box values 81.405um -13.325um 82.405um -12.325um
    paint metal5
    box values 81.595um -13.135um 82.215um -12.515um
    paint via5
    box values 81.605um -13.125um 82.205um -12.525um
    paint metal4
    box values 81.805um -12.925um 82.005um -12.725um
    paint via4
    box values 81.805um -12.925um 82.005um -12.725um
    paint via3
    box values 82.905um -14.825um 84.005um -14.025um
    paint metal5
    box values 83.105um -14.725um 83.705um -14.125um
    paint metal4
    box values 83.305um -14.525um 83.505um -14.325um
    paint via4
    box values 83.305um -14.525um 83.505um -14.325um
    paint via3
    box values 0um 0um 0um 0um
    getcell cmim_w30_l30 child 0um 0um parent 114.705um -35.935um
    identify XCD
    box values 111.205um -15.325um 117.205um -13.525um
    paint metal6
    box values 111.605um -14.925um 112.605um -13.925um
    paint metal5
    box values 111.795um -14.735um 112.415um -14.115um
    paint via5
    box values 111.805um -14.725um 112.405um -14.125um
    paint metal4
    box values 112.005um -14.525um 112.205um -14.325um
    paint via4
    box values 112.005um -14.525um 112.205um -14.325um
    paint via3
    box values 113.105um -24.425um 114.205um -23.625um
    paint metal5
    box values 113.305um -24.325um 113.905um -23.725um
    paint metal4
    box values 113.505um -24.125um 113.705um -23.925um
    paint via4
    box values 113.505um -24.125um 113.705um -23.925um
    paint via3

    # VSS from the ring's taps to the bias tap bar
    box values 22.650um -0.400um 28.050um 0.400um
    paint metal1
    box values -28.050um -6.910um -27.450um 6.910um
    paint psd
    box values -28.050um -6.910um -27.450um 6.910um
    paint metal1
    box values -27.980um -6.840um -27.520um 6.840um
    paint psc
    box values -28.050um -0.400um -22.650um 0.400um
    paint metal1

    # pins
    box values -0.500um 5.030um 0.500um 5.630um
    label IFP c metal3
    port make 1
    box values -0.500um -5.630um 0.500um -5.030um
    label IFM c metal3
    port make 2
    box values -25.450um -0.500um -24.450um 0.500um
    label RFP c metal3
    port make 5
    box values 24.450um -0.500um 25.450um 0.500um
    label RFM c metal3
    port make 6
    box values -3.000um 1.000um -2.400um 1.880um
    label LOP c metal3
    port make 3
    box values 2.400um -1.880um 3.000um -1.000um
    label LOM c metal3
    port make 4
    box values 83.205um -14.625um 83.805um -14.225um
    label VBIAS c metal3
    port make 7
    box values 30.140um -8.225um 30.740um -7.825um
    label VDD c metal3
    port make 8
    box values -0.500um 6.410um 0.500um 6.910um
    label VSS c metal1
    port make 9

    # outline and views
    box values -28.050um -37.135um 145.905um 37.135um
    property FIXED_BBOX [box values]
    file mkdir build/gds build/lef build/mag
    gds write build/gds/ring_mixer.gds
    lef write build/lef/ring_mixer.lef
    cd build/mag
    writeall force
    cd ../..
}

if {[catch draw message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
