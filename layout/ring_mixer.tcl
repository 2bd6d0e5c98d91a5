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
    getcell npn13G2_nx1 child 0um 0um parent 32.800um -33.055um
    identify XQD1
    box values 32.650um -34.955um 32.950um -34.075um
    paint metal1
    box values 32.700um -34.805um 32.900um -34.605um
    paint via1
    box values 29.650um -36.185um 35.950um -35.685um
    paint psd
    box values 29.650um -36.185um 35.950um -35.685um
    paint metal1
    box values 29.720um -36.115um 35.880um -35.755um
    paint psc
    box values 34.700um -36.035um 34.900um -35.835um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 40.300um -33.055um
    identify XQR
    box values 39.375um -32.035um 39.975um -30.855um
    paint metal1
    box values 39.575um -31.355um 39.775um -31.155um
    paint via1
    box values 40.150um -34.955um 40.450um -34.075um
    paint metal1
    box values 40.200um -34.805um 40.400um -34.605um
    paint via1
    box values 37.150um -36.185um 43.450um -35.685um
    paint psd
    box values 37.150um -36.185um 43.450um -35.685um
    paint metal1
    box values 37.220um -36.115um 43.380um -35.755um
    paint psc
    box values 42.200um -36.035um 42.400um -35.835um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 47.800um -33.055um
    identify XQD2
    box values 47.650um -34.955um 47.950um -34.075um
    paint metal1
    box values 47.700um -34.805um 47.900um -34.605um
    paint via1
    box values 44.650um -36.185um 50.950um -35.685um
    paint psd
    box values 44.650um -36.185um 50.950um -35.685um
    paint metal1
    box values 44.720um -36.115um 50.880um -35.755um
    paint psc
    box values 49.700um -36.035um 49.900um -35.835um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 51.980um -36.355um
    identify ptap_1
    box values 52.380um -35.805um 52.580um -35.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 53.860um -35.535um
    identify XMN1
    box values 53.860um -31.635um 54.160um -31.035um
    paint metal1
    box values 53.910um -31.335um 54.110um -31.135um
    paint via1
    box values 55.240um -31.635um 55.540um -31.035um
    paint metal1
    box values 55.290um -31.335um 55.490um -31.135um
    paint via1
    box values 54.200um -36.155um 55.200um -35.695um
    paint poly
    box values 54.200um -36.155um 55.200um -35.855um
    paint poly
    box values 54.550um -36.335um 54.850um -35.775um
    paint metal1
    box values 54.620um -36.085um 54.780um -35.925um
    paint pc
    box values 54.600um -36.295um 54.800um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 56.440um -35.535um
    identify XMN2_1
    box values 56.440um -31.635um 56.740um -31.035um
    paint metal1
    box values 56.490um -31.335um 56.690um -31.135um
    paint via1
    box values 57.820um -31.635um 58.120um -31.035um
    paint metal1
    box values 57.870um -31.335um 58.070um -31.135um
    paint via1
    box values 56.780um -36.155um 57.780um -35.695um
    paint poly
    box values 56.780um -36.155um 57.780um -35.855um
    paint poly
    box values 57.130um -36.335um 57.430um -35.775um
    paint metal1
    box values 57.200um -36.085um 57.360um -35.925um
    paint pc
    box values 57.180um -36.295um 57.380um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 59.020um -35.535um
    identify XMN2_2
    box values 59.020um -31.635um 59.320um -31.035um
    paint metal1
    box values 59.070um -31.335um 59.270um -31.135um
    paint via1
    box values 60.400um -31.635um 60.700um -31.035um
    paint metal1
    box values 60.450um -31.335um 60.650um -31.135um
    paint via1
    box values 59.360um -36.155um 60.360um -35.695um
    paint poly
    box values 59.360um -36.155um 60.360um -35.855um
    paint poly
    box values 59.710um -36.335um 60.010um -35.775um
    paint metal1
    box values 59.780um -36.085um 59.940um -35.925um
    paint pc
    box values 59.760um -36.295um 59.960um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 61.600um -35.535um
    identify XMN2_3
    box values 61.600um -31.635um 61.900um -31.035um
    paint metal1
    box values 61.650um -31.335um 61.850um -31.135um
    paint via1
    box values 62.980um -31.635um 63.280um -31.035um
    paint metal1
    box values 63.030um -31.335um 63.230um -31.135um
    paint via1
    box values 61.940um -36.155um 62.940um -35.695um
    paint poly
    box values 61.940um -36.155um 62.940um -35.855um
    paint poly
    box values 62.290um -36.335um 62.590um -35.775um
    paint metal1
    box values 62.360um -36.085um 62.520um -35.925um
    paint pc
    box values 62.340um -36.295um 62.540um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 64.160um -36.355um
    identify ptap_2
    box values 64.560um -35.805um 64.760um -35.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 66.040um -35.535um
    identify XMN2_4
    box values 66.040um -31.635um 66.340um -31.035um
    paint metal1
    box values 66.090um -31.335um 66.290um -31.135um
    paint via1
    box values 67.420um -31.635um 67.720um -31.035um
    paint metal1
    box values 67.470um -31.335um 67.670um -31.135um
    paint via1
    box values 66.380um -36.155um 67.380um -35.695um
    paint poly
    box values 66.380um -36.155um 67.380um -35.855um
    paint poly
    box values 66.730um -36.335um 67.030um -35.775um
    paint metal1
    box values 66.800um -36.085um 66.960um -35.925um
    paint pc
    box values 66.780um -36.295um 66.980um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 68.620um -35.535um
    identify XMN2_5
    box values 68.620um -31.635um 68.920um -31.035um
    paint metal1
    box values 68.670um -31.335um 68.870um -31.135um
    paint via1
    box values 70.000um -31.635um 70.300um -31.035um
    paint metal1
    box values 70.050um -31.335um 70.250um -31.135um
    paint via1
    box values 68.960um -36.155um 69.960um -35.695um
    paint poly
    box values 68.960um -36.155um 69.960um -35.855um
    paint poly
    box values 69.310um -36.335um 69.610um -35.775um
    paint metal1
    box values 69.380um -36.085um 69.540um -35.925um
    paint pc
    box values 69.360um -36.295um 69.560um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 71.200um -35.535um
    identify XMN2_6
    box values 71.200um -31.635um 71.500um -31.035um
    paint metal1
    box values 71.250um -31.335um 71.450um -31.135um
    paint via1
    box values 72.580um -31.635um 72.880um -31.035um
    paint metal1
    box values 72.630um -31.335um 72.830um -31.135um
    paint via1
    box values 71.540um -36.155um 72.540um -35.695um
    paint poly
    box values 71.540um -36.155um 72.540um -35.855um
    paint poly
    box values 71.890um -36.335um 72.190um -35.775um
    paint metal1
    box values 71.960um -36.085um 72.120um -35.925um
    paint pc
    box values 71.940um -36.295um 72.140um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 73.780um -35.535um
    identify XMN2_7
    box values 73.780um -31.635um 74.080um -31.035um
    paint metal1
    box values 73.830um -31.335um 74.030um -31.135um
    paint via1
    box values 75.160um -31.635um 75.460um -31.035um
    paint metal1
    box values 75.210um -31.335um 75.410um -31.135um
    paint via1
    box values 74.120um -36.155um 75.120um -35.695um
    paint poly
    box values 74.120um -36.155um 75.120um -35.855um
    paint poly
    box values 74.470um -36.335um 74.770um -35.775um
    paint metal1
    box values 74.540um -36.085um 74.700um -35.925um
    paint pc
    box values 74.520um -36.295um 74.720um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 76.340um -36.355um
    identify ptap_3
    box values 76.740um -35.805um 76.940um -35.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 78.220um -35.535um
    identify XMN2_8
    box values 78.220um -31.635um 78.520um -31.035um
    paint metal1
    box values 78.270um -31.335um 78.470um -31.135um
    paint via1
    box values 79.600um -31.635um 79.900um -31.035um
    paint metal1
    box values 79.650um -31.335um 79.850um -31.135um
    paint via1
    box values 78.560um -36.155um 79.560um -35.695um
    paint poly
    box values 78.560um -36.155um 79.560um -35.855um
    paint poly
    box values 78.910um -36.335um 79.210um -35.775um
    paint metal1
    box values 78.980um -36.085um 79.140um -35.925um
    paint pc
    box values 78.960um -36.295um 79.160um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 80.800um -35.535um
    identify XMS2
    box values 80.800um -31.635um 81.100um -31.035um
    paint metal1
    box values 80.850um -31.335um 81.050um -31.135um
    paint via1
    box values 82.180um -31.635um 82.480um -31.035um
    paint metal1
    box values 82.230um -31.335um 82.430um -31.135um
    paint via1
    box values 81.140um -36.155um 82.140um -35.695um
    paint poly
    box values 81.140um -36.155um 82.140um -35.855um
    paint poly
    box values 81.490um -36.335um 81.790um -35.775um
    paint metal1
    box values 81.560um -36.085um 81.720um -35.925um
    paint pc
    box values 81.540um -36.295um 81.740um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w0p5_l1_ng1 child 0um 0um parent 83.380um -35.535um
    identify XMS3
    box values 83.380um -35.135um 83.680um -34.535um
    paint metal1
    box values 83.430um -34.835um 83.630um -34.635um
    paint via1
    box values 84.760um -35.135um 85.060um -34.535um
    paint metal1
    box values 84.810um -34.835um 85.010um -34.635um
    paint via1
    box values 83.720um -36.155um 84.720um -35.695um
    paint poly
    box values 83.720um -36.155um 84.720um -35.855um
    paint poly
    box values 84.070um -36.335um 84.370um -35.775um
    paint metal1
    box values 84.140um -36.085um 84.300um -35.925um
    paint pc
    box values 84.120um -36.295um 84.320um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 85.960um -35.535um
    identify XMN3_1
    box values 85.960um -31.635um 86.260um -31.035um
    paint metal1
    box values 86.010um -31.335um 86.210um -31.135um
    paint via1
    box values 87.340um -31.635um 87.640um -31.035um
    paint metal1
    box values 87.390um -31.335um 87.590um -31.135um
    paint via1
    box values 86.300um -36.155um 87.300um -35.695um
    paint poly
    box values 86.300um -36.155um 87.300um -35.855um
    paint poly
    box values 86.650um -36.335um 86.950um -35.775um
    paint metal1
    box values 86.720um -36.085um 86.880um -35.925um
    paint pc
    box values 86.700um -36.295um 86.900um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 88.520um -36.355um
    identify ptap_4
    box values 88.920um -35.805um 89.120um -35.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 90.400um -35.535um
    identify XMN3_2
    box values 90.400um -31.635um 90.700um -31.035um
    paint metal1
    box values 90.450um -31.335um 90.650um -31.135um
    paint via1
    box values 91.780um -31.635um 92.080um -31.035um
    paint metal1
    box values 91.830um -31.335um 92.030um -31.135um
    paint via1
    box values 90.740um -36.155um 91.740um -35.695um
    paint poly
    box values 90.740um -36.155um 91.740um -35.855um
    paint poly
    box values 91.090um -36.335um 91.390um -35.775um
    paint metal1
    box values 91.160um -36.085um 91.320um -35.925um
    paint pc
    box values 91.140um -36.295um 91.340um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 92.980um -35.535um
    identify XMN4_1
    box values 92.980um -31.635um 93.280um -31.035um
    paint metal1
    box values 93.030um -31.335um 93.230um -31.135um
    paint via1
    box values 94.360um -31.635um 94.660um -31.035um
    paint metal1
    box values 94.410um -31.335um 94.610um -31.135um
    paint via1
    box values 93.320um -36.155um 94.320um -35.695um
    paint poly
    box values 93.320um -36.155um 94.320um -35.855um
    paint poly
    box values 93.670um -36.335um 93.970um -35.775um
    paint metal1
    box values 93.740um -36.085um 93.900um -35.925um
    paint pc
    box values 93.720um -36.295um 93.920um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 95.560um -35.535um
    identify XMN4_2
    box values 95.560um -31.635um 95.860um -31.035um
    paint metal1
    box values 95.610um -31.335um 95.810um -31.135um
    paint via1
    box values 96.940um -31.635um 97.240um -31.035um
    paint metal1
    box values 96.990um -31.335um 97.190um -31.135um
    paint via1
    box values 95.900um -36.155um 96.900um -35.695um
    paint poly
    box values 95.900um -36.155um 96.900um -35.855um
    paint poly
    box values 96.250um -36.335um 96.550um -35.775um
    paint metal1
    box values 96.320um -36.085um 96.480um -35.925um
    paint pc
    box values 96.300um -36.295um 96.500um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 98.140um -35.535um
    identify XMN5_1
    box values 98.140um -31.635um 98.440um -31.035um
    paint metal1
    box values 98.190um -31.335um 98.390um -31.135um
    paint via1
    box values 99.520um -31.635um 99.820um -31.035um
    paint metal1
    box values 99.570um -31.335um 99.770um -31.135um
    paint via1
    box values 98.480um -36.155um 99.480um -35.695um
    paint poly
    box values 98.480um -36.155um 99.480um -35.855um
    paint poly
    box values 98.830um -36.335um 99.130um -35.775um
    paint metal1
    box values 98.900um -36.085um 99.060um -35.925um
    paint pc
    box values 98.880um -36.295um 99.080um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 100.700um -36.355um
    identify ptap_5
    box values 101.100um -35.805um 101.300um -35.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 102.580um -35.535um
    identify XMN5_2
    box values 102.580um -31.635um 102.880um -31.035um
    paint metal1
    box values 102.630um -31.335um 102.830um -31.135um
    paint via1
    box values 103.960um -31.635um 104.260um -31.035um
    paint metal1
    box values 104.010um -31.335um 104.210um -31.135um
    paint via1
    box values 102.920um -36.155um 103.920um -35.695um
    paint poly
    box values 102.920um -36.155um 103.920um -35.855um
    paint poly
    box values 103.270um -36.335um 103.570um -35.775um
    paint metal1
    box values 103.340um -36.085um 103.500um -35.925um
    paint pc
    box values 103.320um -36.295um 103.520um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 105.160um -35.535um
    identify XMN7_1
    box values 105.160um -31.635um 105.460um -31.035um
    paint metal1
    box values 105.210um -31.335um 105.410um -31.135um
    paint via1
    box values 106.540um -31.635um 106.840um -31.035um
    paint metal1
    box values 106.590um -31.335um 106.790um -31.135um
    paint via1
    box values 105.500um -36.155um 106.500um -35.695um
    paint poly
    box values 105.500um -36.155um 106.500um -35.855um
    paint poly
    box values 105.850um -36.335um 106.150um -35.775um
    paint metal1
    box values 105.920um -36.085um 106.080um -35.925um
    paint pc
    box values 105.900um -36.295um 106.100um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 107.740um -35.535um
    identify XMN7_2
    box values 107.740um -31.635um 108.040um -31.035um
    paint metal1
    box values 107.790um -31.335um 107.990um -31.135um
    paint via1
    box values 109.120um -31.635um 109.420um -31.035um
    paint metal1
    box values 109.170um -31.335um 109.370um -31.135um
    paint via1
    box values 108.080um -36.155um 109.080um -35.695um
    paint poly
    box values 108.080um -36.155um 109.080um -35.855um
    paint poly
    box values 108.430um -36.335um 108.730um -35.775um
    paint metal1
    box values 108.500um -36.085um 108.660um -35.925um
    paint pc
    box values 108.480um -36.295um 108.680um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 110.320um -35.535um
    identify XMN7_3
    box values 110.320um -31.635um 110.620um -31.035um
    paint metal1
    box values 110.370um -31.335um 110.570um -31.135um
    paint via1
    box values 111.700um -31.635um 112.000um -31.035um
    paint metal1
    box values 111.750um -31.335um 111.950um -31.135um
    paint via1
    box values 110.660um -36.155um 111.660um -35.695um
    paint poly
    box values 110.660um -36.155um 111.660um -35.855um
    paint poly
    box values 111.010um -36.335um 111.310um -35.775um
    paint metal1
    box values 111.080um -36.085um 111.240um -35.925um
    paint pc
    box values 111.060um -36.295um 111.260um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 112.880um -36.355um
    identify ptap_6
    box values 113.280um -35.805um 113.480um -35.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 114.760um -35.535um
    identify XMN7_4
    box values 114.760um -31.635um 115.060um -31.035um
    paint metal1
    box values 114.810um -31.335um 115.010um -31.135um
    paint via1
    box values 116.140um -31.635um 116.440um -31.035um
    paint metal1
    box values 116.190um -31.335um 116.390um -31.135um
    paint via1
    box values 115.100um -36.155um 116.100um -35.695um
    paint poly
    box values 115.100um -36.155um 116.100um -35.855um
    paint poly
    box values 115.450um -36.335um 115.750um -35.775um
    paint metal1
    box values 115.520um -36.085um 115.680um -35.925um
    paint pc
    box values 115.500um -36.295um 115.700um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 117.340um -35.535um
    identify XMN7_5
    box values 117.340um -31.635um 117.640um -31.035um
    paint metal1
    box values 117.390um -31.335um 117.590um -31.135um
    paint via1
    box values 118.720um -31.635um 119.020um -31.035um
    paint metal1
    box values 118.770um -31.335um 118.970um -31.135um
    paint via1
    box values 117.680um -36.155um 118.680um -35.695um
    paint poly
    box values 117.680um -36.155um 118.680um -35.855um
    paint poly
    box values 118.030um -36.335um 118.330um -35.775um
    paint metal1
    box values 118.100um -36.085um 118.260um -35.925um
    paint pc
    box values 118.080um -36.295um 118.280um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 119.920um -35.535um
    identify XMN7_6
    box values 119.920um -31.635um 120.220um -31.035um
    paint metal1
    box values 119.970um -31.335um 120.170um -31.135um
    paint via1
    box values 121.300um -31.635um 121.600um -31.035um
    paint metal1
    box values 121.350um -31.335um 121.550um -31.135um
    paint via1
    box values 120.260um -36.155um 121.260um -35.695um
    paint poly
    box values 120.260um -36.155um 121.260um -35.855um
    paint poly
    box values 120.610um -36.335um 120.910um -35.775um
    paint metal1
    box values 120.680um -36.085um 120.840um -35.925um
    paint pc
    box values 120.660um -36.295um 120.860um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 122.500um -35.535um
    identify XMN7_7
    box values 122.500um -31.635um 122.800um -31.035um
    paint metal1
    box values 122.550um -31.335um 122.750um -31.135um
    paint via1
    box values 123.880um -31.635um 124.180um -31.035um
    paint metal1
    box values 123.930um -31.335um 124.130um -31.135um
    paint via1
    box values 122.840um -36.155um 123.840um -35.695um
    paint poly
    box values 122.840um -36.155um 123.840um -35.855um
    paint poly
    box values 123.190um -36.335um 123.490um -35.775um
    paint metal1
    box values 123.260um -36.085um 123.420um -35.925um
    paint pc
    box values 123.240um -36.295um 123.440um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 125.060um -36.355um
    identify ptap_7
    box values 125.460um -35.805um 125.660um -35.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 126.940um -35.535um
    identify XMN7_8
    box values 126.940um -31.635um 127.240um -31.035um
    paint metal1
    box values 126.990um -31.335um 127.190um -31.135um
    paint via1
    box values 128.320um -31.635um 128.620um -31.035um
    paint metal1
    box values 128.370um -31.335um 128.570um -31.135um
    paint via1
    box values 127.280um -36.155um 128.280um -35.695um
    paint poly
    box values 127.280um -36.155um 128.280um -35.855um
    paint poly
    box values 127.630um -36.335um 127.930um -35.775um
    paint metal1
    box values 127.700um -36.085um 127.860um -35.925um
    paint pc
    box values 127.680um -36.295um 127.880um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 129.520um -35.535um
    identify XMN6_1
    box values 129.520um -31.635um 129.820um -31.035um
    paint metal1
    box values 129.570um -31.335um 129.770um -31.135um
    paint via1
    box values 130.900um -31.635um 131.200um -31.035um
    paint metal1
    box values 130.950um -31.335um 131.150um -31.135um
    paint via1
    box values 129.860um -36.155um 130.860um -35.695um
    paint poly
    box values 129.860um -36.155um 130.860um -35.855um
    paint poly
    box values 130.210um -36.335um 130.510um -35.775um
    paint metal1
    box values 130.280um -36.085um 130.440um -35.925um
    paint pc
    box values 130.260um -36.295um 130.460um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 132.100um -35.535um
    identify XMN6_2
    box values 132.100um -31.635um 132.400um -31.035um
    paint metal1
    box values 132.150um -31.335um 132.350um -31.135um
    paint via1
    box values 133.480um -31.635um 133.780um -31.035um
    paint metal1
    box values 133.530um -31.335um 133.730um -31.135um
    paint via1
    box values 132.440um -36.155um 133.440um -35.695um
    paint poly
    box values 132.440um -36.155um 133.440um -35.855um
    paint poly
    box values 132.790um -36.335um 133.090um -35.775um
    paint metal1
    box values 132.860um -36.085um 133.020um -35.925um
    paint pc
    box values 132.840um -36.295um 133.040um -36.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 134.660um -36.355um
    identify ptap_8
    box values 135.060um -35.805um 135.260um -35.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 29.690um -7.635um
    identify ntap_VDD_1
    box values 30.090um -8.385um 30.290um -8.185um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 32.090um -6.375um
    identify XMP1
    box values 32.090um -8.875um 32.390um -8.275um
    paint metal1
    box values 32.140um -8.775um 32.340um -8.575um
    paint via1
    box values 33.470um -8.875um 33.770um -8.275um
    paint metal1
    box values 33.520um -8.775um 33.720um -8.575um
    paint via1
    box values 32.430um -6.215um 33.430um -5.755um
    paint poly
    box values 32.430um -6.055um 33.430um -5.755um
    paint poly
    box values 32.780um -6.135um 33.080um -5.575um
    paint metal1
    box values 32.850um -5.985um 33.010um -5.825um
    paint pc
    box values 32.830um -5.815um 33.030um -5.615um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 35.290um -6.375um
    identify XMP2
    box values 35.290um -8.875um 35.590um -8.275um
    paint metal1
    box values 35.340um -8.775um 35.540um -8.575um
    paint via1
    box values 36.670um -8.875um 36.970um -8.275um
    paint metal1
    box values 36.720um -8.775um 36.920um -8.575um
    paint via1
    box values 35.630um -6.215um 36.630um -5.755um
    paint poly
    box values 35.630um -6.055um 36.630um -5.755um
    paint poly
    box values 35.980um -6.135um 36.280um -5.575um
    paint metal1
    box values 36.050um -5.985um 36.210um -5.825um
    paint pc
    box values 36.030um -5.815um 36.230um -5.615um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 38.370um -7.635um
    identify ntap_VDD_2
    box values 38.770um -8.385um 38.970um -8.185um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w0p15_l20_ng1 v child 0um 0um parent 40.770um -8.095um
    identify XMS1
    box values 40.770um -8.875um 41.070um -8.275um
    paint metal1
    box values 40.820um -8.775um 41.020um -8.575um
    paint via1
    box values 61.210um -8.875um 61.510um -8.275um
    paint metal1
    box values 61.260um -8.775um 61.460um -8.575um
    paint via1
    box values 41.140um -8.010um 61.140um -7.475um
    paint poly
    box values 41.140um -7.775um 61.140um -7.475um
    paint poly
    box values 50.990um -7.855um 51.290um -7.295um
    paint metal1
    box values 51.060um -7.705um 51.220um -7.545um
    paint pc
    box values 51.040um -7.535um 51.240um -7.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 62.910um -7.635um
    identify ntap_VDD_3
    box values 63.310um -8.385um 63.510um -8.185um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 65.310um -6.375um
    identify XMP3_1
    box values 65.310um -8.875um 65.610um -8.275um
    paint metal1
    box values 65.360um -8.775um 65.560um -8.575um
    paint via1
    box values 66.690um -8.875um 66.990um -8.275um
    paint metal1
    box values 66.740um -8.775um 66.940um -8.575um
    paint via1
    box values 65.650um -6.215um 66.650um -5.755um
    paint poly
    box values 65.650um -6.055um 66.650um -5.755um
    paint poly
    box values 66.000um -6.135um 66.300um -5.575um
    paint metal1
    box values 66.070um -5.985um 66.230um -5.825um
    paint pc
    box values 66.050um -5.815um 66.250um -5.615um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 68.510um -6.375um
    identify XMP3_2
    box values 68.510um -8.875um 68.810um -8.275um
    paint metal1
    box values 68.560um -8.775um 68.760um -8.575um
    paint via1
    box values 69.890um -8.875um 70.190um -8.275um
    paint metal1
    box values 69.940um -8.775um 70.140um -8.575um
    paint via1
    box values 68.850um -6.215um 69.850um -5.755um
    paint poly
    box values 68.850um -6.055um 69.850um -5.755um
    paint poly
    box values 69.200um -6.135um 69.500um -5.575um
    paint metal1
    box values 69.270um -5.985um 69.430um -5.825um
    paint pc
    box values 69.250um -5.815um 69.450um -5.615um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 71.710um -6.375um
    identify XMP3_3
    box values 71.710um -8.875um 72.010um -8.275um
    paint metal1
    box values 71.760um -8.775um 71.960um -8.575um
    paint via1
    box values 73.090um -8.875um 73.390um -8.275um
    paint metal1
    box values 73.140um -8.775um 73.340um -8.575um
    paint via1
    box values 72.050um -6.215um 73.050um -5.755um
    paint poly
    box values 72.050um -6.055um 73.050um -5.755um
    paint poly
    box values 72.400um -6.135um 72.700um -5.575um
    paint metal1
    box values 72.470um -5.985um 72.630um -5.825um
    paint pc
    box values 72.450um -5.815um 72.650um -5.615um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2p425_l1_ng1 v child 0um 0um parent 74.910um -5.950um
    identify XMP4
    box values 74.910um -8.875um 75.210um -8.275um
    paint metal1
    box values 74.960um -8.775um 75.160um -8.575um
    paint via1
    box values 76.290um -8.875um 76.590um -8.275um
    paint metal1
    box values 76.340um -8.775um 76.540um -8.575um
    paint via1
    box values 75.250um -5.790um 76.250um -5.330um
    paint poly
    box values 75.250um -5.630um 76.250um -5.330um
    paint poly
    box values 75.600um -5.710um 75.900um -5.150um
    paint metal1
    box values 75.670um -5.560um 75.830um -5.400um
    paint pc
    box values 75.650um -5.390um 75.850um -5.190um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 77.990um -7.635um
    identify ntap_VDD_4
    box values 78.390um -8.385um 78.590um -8.185um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 80.390um -6.375um
    identify XMP6
    box values 80.390um -8.875um 80.690um -8.275um
    paint metal1
    box values 80.440um -8.775um 80.640um -8.575um
    paint via1
    box values 81.770um -8.875um 82.070um -8.275um
    paint metal1
    box values 81.820um -8.775um 82.020um -8.575um
    paint via1
    box values 80.730um -6.215um 81.730um -5.755um
    paint poly
    box values 80.730um -6.055um 81.730um -5.755um
    paint poly
    box values 81.080um -6.135um 81.380um -5.575um
    paint metal1
    box values 81.150um -5.985um 81.310um -5.825um
    paint pc
    box values 81.130um -5.815um 81.330um -5.615um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 83.590um -6.375um
    identify XMP7
    box values 83.590um -8.875um 83.890um -8.275um
    paint metal1
    box values 83.640um -8.775um 83.840um -8.575um
    paint via1
    box values 84.970um -8.875um 85.270um -8.275um
    paint metal1
    box values 85.020um -8.775um 85.220um -8.575um
    paint via1
    box values 83.930um -6.215um 84.930um -5.755um
    paint poly
    box values 83.930um -6.055um 84.930um -5.755um
    paint poly
    box values 84.280um -6.135um 84.580um -5.575um
    paint metal1
    box values 84.350um -5.985um 84.510um -5.825um
    paint pc
    box values 84.330um -5.815um 84.530um -5.615um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 86.790um -6.375um
    identify XMP9
    box values 86.790um -8.875um 87.090um -8.275um
    paint metal1
    box values 86.840um -8.775um 87.040um -8.575um
    paint via1
    box values 88.170um -8.875um 88.470um -8.275um
    paint metal1
    box values 88.220um -8.775um 88.420um -8.575um
    paint via1
    box values 87.130um -6.215um 88.130um -5.755um
    paint poly
    box values 87.130um -6.055um 88.130um -5.755um
    paint poly
    box values 87.480um -6.135um 87.780um -5.575um
    paint metal1
    box values 87.550um -5.985um 87.710um -5.825um
    paint pc
    box values 87.530um -5.815um 87.730um -5.615um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 89.870um -7.635um
    identify ntap_VDD_5
    box values 90.270um -8.385um 90.470um -8.185um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 92.270um 6.625um
    identify XMP5_1
    box values 92.270um -8.875um 92.570um -8.275um
    paint metal1
    box values 92.320um -8.775um 92.520um -8.575um
    paint via1
    box values 93.650um -8.875um 93.950um -8.275um
    paint metal1
    box values 93.700um -8.775um 93.900um -8.575um
    paint via1
    box values 95.030um -8.875um 95.330um -8.275um
    paint metal1
    box values 95.080um -8.775um 95.280um -8.575um
    paint via1
    box values 96.410um -8.875um 96.710um -8.275um
    paint metal1
    box values 96.460um -8.775um 96.660um -8.575um
    paint via1
    box values 97.790um -8.875um 98.090um -8.275um
    paint metal1
    box values 97.840um -8.775um 98.040um -8.575um
    paint via1
    box values 92.610um 6.785um 93.610um 7.245um
    paint poly
    box values 93.990um 6.785um 94.990um 7.245um
    paint poly
    box values 95.370um 6.785um 96.370um 7.245um
    paint poly
    box values 96.750um 6.785um 97.750um 7.245um
    paint poly
    box values 92.610um 6.945um 97.750um 7.245um
    paint poly
    box values 95.030um 6.865um 95.330um 7.425um
    paint metal1
    box values 95.100um 7.015um 95.260um 7.175um
    paint pc
    box values 95.080um 7.185um 95.280um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 99.490um -7.635um
    identify ntap_VDD_6
    box values 99.890um -8.385um 100.090um -8.185um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 101.890um 6.625um
    identify XMP5_2
    box values 101.890um -8.875um 102.190um -8.275um
    paint metal1
    box values 101.940um -8.775um 102.140um -8.575um
    paint via1
    box values 103.270um -8.875um 103.570um -8.275um
    paint metal1
    box values 103.320um -8.775um 103.520um -8.575um
    paint via1
    box values 104.650um -8.875um 104.950um -8.275um
    paint metal1
    box values 104.700um -8.775um 104.900um -8.575um
    paint via1
    box values 106.030um -8.875um 106.330um -8.275um
    paint metal1
    box values 106.080um -8.775um 106.280um -8.575um
    paint via1
    box values 107.410um -8.875um 107.710um -8.275um
    paint metal1
    box values 107.460um -8.775um 107.660um -8.575um
    paint via1
    box values 102.230um 6.785um 103.230um 7.245um
    paint poly
    box values 103.610um 6.785um 104.610um 7.245um
    paint poly
    box values 104.990um 6.785um 105.990um 7.245um
    paint poly
    box values 106.370um 6.785um 107.370um 7.245um
    paint poly
    box values 102.230um 6.945um 107.370um 7.245um
    paint poly
    box values 104.650um 6.865um 104.950um 7.425um
    paint metal1
    box values 104.720um 7.015um 104.880um 7.175um
    paint pc
    box values 104.700um 7.185um 104.900um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 109.110um -7.635um
    identify ntap_VDD_7
    box values 109.510um -8.385um 109.710um -8.185um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 111.510um 6.625um
    identify XMP5_3
    box values 111.510um -8.875um 111.810um -8.275um
    paint metal1
    box values 111.560um -8.775um 111.760um -8.575um
    paint via1
    box values 112.890um -8.875um 113.190um -8.275um
    paint metal1
    box values 112.940um -8.775um 113.140um -8.575um
    paint via1
    box values 114.270um -8.875um 114.570um -8.275um
    paint metal1
    box values 114.320um -8.775um 114.520um -8.575um
    paint via1
    box values 115.650um -8.875um 115.950um -8.275um
    paint metal1
    box values 115.700um -8.775um 115.900um -8.575um
    paint via1
    box values 117.030um -8.875um 117.330um -8.275um
    paint metal1
    box values 117.080um -8.775um 117.280um -8.575um
    paint via1
    box values 111.850um 6.785um 112.850um 7.245um
    paint poly
    box values 113.230um 6.785um 114.230um 7.245um
    paint poly
    box values 114.610um 6.785um 115.610um 7.245um
    paint poly
    box values 115.990um 6.785um 116.990um 7.245um
    paint poly
    box values 111.850um 6.945um 116.990um 7.245um
    paint poly
    box values 114.270um 6.865um 114.570um 7.425um
    paint metal1
    box values 114.340um 7.015um 114.500um 7.175um
    paint pc
    box values 114.320um 7.185um 114.520um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 118.730um -7.635um
    identify ntap_VDD_8
    box values 119.130um -8.385um 119.330um -8.185um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 121.130um 6.625um
    identify XMP5_4
    box values 121.130um -8.875um 121.430um -8.275um
    paint metal1
    box values 121.180um -8.775um 121.380um -8.575um
    paint via1
    box values 122.510um -8.875um 122.810um -8.275um
    paint metal1
    box values 122.560um -8.775um 122.760um -8.575um
    paint via1
    box values 123.890um -8.875um 124.190um -8.275um
    paint metal1
    box values 123.940um -8.775um 124.140um -8.575um
    paint via1
    box values 125.270um -8.875um 125.570um -8.275um
    paint metal1
    box values 125.320um -8.775um 125.520um -8.575um
    paint via1
    box values 126.650um -8.875um 126.950um -8.275um
    paint metal1
    box values 126.700um -8.775um 126.900um -8.575um
    paint via1
    box values 121.470um 6.785um 122.470um 7.245um
    paint poly
    box values 122.850um 6.785um 123.850um 7.245um
    paint poly
    box values 124.230um 6.785um 125.230um 7.245um
    paint poly
    box values 125.610um 6.785um 126.610um 7.245um
    paint poly
    box values 121.470um 6.945um 126.610um 7.245um
    paint poly
    box values 123.890um 6.865um 124.190um 7.425um
    paint metal1
    box values 123.960um 7.015um 124.120um 7.175um
    paint pc
    box values 123.940um 7.185um 124.140um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w40_l0p2_ng2 v child 0um 0um parent 128.470um 11.625um
    identify XMP8
    box values 128.470um -8.875um 128.770um -8.275um
    paint metal1
    box values 128.520um -8.775um 128.720um -8.575um
    paint via1
    box values 129.050um -8.875um 129.350um -8.275um
    paint metal1
    box values 129.100um -8.775um 129.300um -8.575um
    paint via1
    box values 129.630um -8.875um 129.930um -8.275um
    paint metal1
    box values 129.680um -8.775um 129.880um -8.575um
    paint via1
    box values 128.810um 11.785um 129.010um 12.245um
    paint poly
    box values 129.390um 11.785um 129.590um 12.245um
    paint poly
    box values 128.810um 11.945um 129.590um 12.245um
    paint poly
    box values 129.050um 11.865um 129.350um 12.425um
    paint metal1
    box values 129.120um 12.015um 129.280um 12.175um
    paint pc
    box values 129.100um 12.185um 129.300um 12.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 131.330um -7.635um
    identify ntap_VDD_9
    box values 131.730um -8.385um 131.930um -8.185um
    paint via1
    # XRS body 30.060 18.985 90.060 19.485 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l60 90 child 0um 0um parent 30.060um 19.485um
    identify XRS
    box values 29.680um 19.135um 29.880um 19.335um
    paint via1
    box values 90.240um 19.135um 90.440um 19.335um
    paint via1
    # XRZ body 92.080 18.985 112.080 19.485 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l20 90 child 0um 0um parent 92.080um 19.485um
    identify XRZ
    box values 91.700um 19.135um 91.900um 19.335um
    paint via1
    box values 112.260um 19.135um 112.460um 19.335um
    paint via1
    # XR1 body 114.100 18.985 134.095 19.485 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l19p995 90 child 0um 0um parent 114.100um 19.485um
    identify XR1
    box values 113.720um 19.135um 113.920um 19.335um
    paint via1
    box values 134.275um 19.135um 134.475um 19.335um
    paint via1
    # XRL body 30.060 27.485 90.060 27.985 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l60 90 child 0um 0um parent 30.060um 27.985um
    identify XRL
    box values 29.680um 27.635um 29.880um 27.835um
    paint via1
    box values 90.240um 27.635um 90.440um 27.835um
    paint via1
    # XR2_1 body 30.060 31.985 80.060 32.485 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 30.060um 32.485um
    identify XR2_1
    box values 29.680um 32.135um 29.880um 32.335um
    paint via1
    box values 80.240um 32.135um 80.440um 32.335um
    paint via1
    # XR2_2 body 82.080 31.985 132.080 32.485 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 82.080um 32.485um
    identify XR2_2
    box values 81.700um 32.135um 81.900um 32.335um
    paint via1
    box values 132.260um 32.135um 132.460um 32.335um
    paint via1
    # XR2_3 body 30.060 38.885 80.060 39.385 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 30.060um 39.385um
    identify XR2_3
    box values 29.680um 39.035um 29.880um 39.235um
    paint via1
    box values 80.240um 39.035um 80.440um 39.235um
    paint via1
    # XR2_4 body 82.080 38.885 132.080 39.385 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 82.080um 39.385um
    identify XR2_4
    box values 81.700um 39.035um 81.900um 39.235um
    paint via1
    box values 132.260um 39.035um 132.460um 39.235um
    paint via1
    box values 29.450um -8.875um 132.570um 12.785um
    paint nwell

    # core_bias stubs and tracks
    box values 27.250um -28.475um 135.510um -28.075um
    paint metal3
    box values 39.325um -27.675um 142.640um -27.275um
    paint metal3
    box values 55.040um -26.875um 140.240um -26.475um
    paint metal3
    box values 56.240um -26.075um 145.040um -25.675um
    paint metal3
    box values 57.620um -25.275um 141.040um -24.875um
    paint metal3
    box values 81.980um -24.475um 145.840um -24.075um
    paint metal3
    box values 87.140um -23.675um 103.080um -23.275um
    paint metal3
    box values 94.160um -22.875um 143.440um -22.475um
    paint metal3
    box values 99.320um -22.075um 138.640um -21.675um
    paint metal3
    box values 104.960um -23.675um 144.240um -23.275um
    paint metal3
    box values 106.340um -21.275um 139.440um -20.875um
    paint metal3
    box values 130.700um -20.475um 137.840um -20.075um
    paint metal3
    box values 27.250um -37.585um 50.150um -37.185um
    paint metal3
    box values 39.950um -38.385um 142.640um -37.985um
    paint metal3
    box values 54.350um -37.585um 140.240um -37.185um
    paint metal3
    box values 83.870um -39.185um 145.840um -38.785um
    paint metal3
    box values 93.470um -39.985um 137.840um -39.585um
    paint metal3
    box values 98.630um -40.785um 146.640um -40.385um
    paint metal3
    box values 29.840um -10.075um 132.180um -9.675um
    paint metal3
    box values 33.270um -10.875um 140.240um -10.475um
    paint metal3
    box values 36.470um -11.675um 141.040um -11.275um
    paint metal3
    box values 61.010um -12.475um 145.840um -12.075um
    paint metal3
    box values 66.490um -13.275um 142.640um -12.875um
    paint metal3
    box values 76.090um -14.075um 146.640um -13.675um
    paint metal3
    box values 81.570um -14.875um 143.440um -14.475um
    paint metal3
    box values 83.990um -15.675um 141.840um -15.275um
    paint metal3
    box values 84.770um -16.475um 138.640um -16.075um
    paint metal3
    box values 85.490um -17.275um 137.840um -16.875um
    paint metal3
    box values 87.970um -18.075um 139.440um -17.675um
    paint metal3
    box values 93.450um -18.875um 130.130um -18.475um
    paint metal3
    box values 27.250um 13.585um 51.490um 13.985um
    paint metal3
    box values 32.580um 14.385um 141.040um 14.785um
    paint metal3
    box values 80.880um 13.585um 143.440um 13.985um
    paint metal3
    box values 87.280um 15.185um 139.440um 15.585um
    paint metal3
    box values 128.850um 15.985um 138.640um 16.385um
    paint metal3
    box values 27.250um 20.485um 90.690um 20.885um
    paint metal3
    box values 29.430um 21.285um 145.040um 21.685um
    paint metal3
    box values 91.450um 20.485um 138.640um 20.885um
    paint metal3
    box values 112.010um 22.085um 141.840um 22.485um
    paint metal3
    box values 113.470um 22.885um 142.640um 23.285um
    paint metal3
    box values 134.025um 23.685um 146.640um 24.085um
    paint metal3
    box values 27.250um 26.085um 90.690um 26.485um
    paint metal3
    box values 29.430um 25.285um 144.240um 25.685um
    paint metal3
    box values 29.430um 33.485um 146.640um 33.885um
    paint metal3
    box values 79.990um 34.285um 82.150um 34.685um
    paint metal3
    box values 132.010um 34.285um 147.440um 34.685um
    paint metal3
    box values 27.250um 37.485um 132.710um 37.885um
    paint metal3
    box values 29.430um 36.685um 147.440um 37.085um
    paint metal3
    box values 79.990um 35.885um 82.150um 36.285um
    paint metal3
    box values 33.150um -32.555um 33.450um -28.075um
    paint metal2
    box values 33.200um -28.375um 33.400um -28.175um
    paint via2
    box values 32.650um -37.585um 32.950um -34.555um
    paint metal2
    box values 32.700um -37.485um 32.900um -37.285um
    paint via2
    box values 34.650um -37.585um 34.950um -35.785um
    paint metal2
    box values 34.700um -37.485um 34.900um -37.285um
    paint via2
    box values 39.525um -31.405um 39.825um -27.275um
    paint metal2
    box values 39.575um -27.575um 39.775um -27.375um
    paint via2
    box values 40.650um -32.555um 40.950um -28.075um
    paint metal2
    box values 40.700um -28.375um 40.900um -28.175um
    paint via2
    box values 40.150um -38.385um 40.450um -34.555um
    paint metal2
    box values 40.200um -38.285um 40.400um -38.085um
    paint via2
    box values 42.150um -37.585um 42.450um -35.785um
    paint metal2
    box values 42.200um -37.485um 42.400um -37.285um
    paint via2
    box values 48.150um -32.555um 48.450um -28.075um
    paint metal2
    box values 48.200um -28.375um 48.400um -28.175um
    paint via2
    box values 47.650um -37.585um 47.950um -34.555um
    paint metal2
    box values 47.700um -37.485um 47.900um -37.285um
    paint via2
    box values 49.650um -37.585um 49.950um -35.785um
    paint metal2
    box values 49.700um -37.485um 49.900um -37.285um
    paint via2
    box values 52.330um -35.855um 52.630um -28.075um
    paint metal2
    box values 52.380um -28.375um 52.580um -28.175um
    paint via2
    box values 53.860um -31.385um 54.160um -28.075um
    paint metal2
    box values 53.910um -28.375um 54.110um -28.175um
    paint via2
    box values 55.240um -31.385um 55.540um -26.475um
    paint metal2
    box values 55.290um -26.775um 55.490um -26.575um
    paint via2
    box values 54.550um -37.585um 54.850um -36.045um
    paint metal2
    box values 54.600um -37.485um 54.800um -37.285um
    paint via2
    box values 56.440um -31.385um 56.740um -25.675um
    paint metal2
    box values 56.490um -25.975um 56.690um -25.775um
    paint via2
    box values 57.820um -31.385um 58.120um -24.875um
    paint metal2
    box values 57.870um -25.175um 58.070um -24.975um
    paint via2
    box values 57.130um -37.585um 57.430um -36.045um
    paint metal2
    box values 57.180um -37.485um 57.380um -37.285um
    paint via2
    box values 59.020um -31.385um 59.320um -25.675um
    paint metal2
    box values 59.070um -25.975um 59.270um -25.775um
    paint via2
    box values 60.400um -31.385um 60.700um -24.875um
    paint metal2
    box values 60.450um -25.175um 60.650um -24.975um
    paint via2
    box values 59.710um -37.585um 60.010um -36.045um
    paint metal2
    box values 59.760um -37.485um 59.960um -37.285um
    paint via2
    box values 61.600um -31.385um 61.900um -25.675um
    paint metal2
    box values 61.650um -25.975um 61.850um -25.775um
    paint via2
    box values 62.980um -31.385um 63.280um -24.875um
    paint metal2
    box values 63.030um -25.175um 63.230um -24.975um
    paint via2
    box values 62.290um -37.585um 62.590um -36.045um
    paint metal2
    box values 62.340um -37.485um 62.540um -37.285um
    paint via2
    box values 64.510um -35.855um 64.810um -28.075um
    paint metal2
    box values 64.560um -28.375um 64.760um -28.175um
    paint via2
    box values 66.040um -31.385um 66.340um -25.675um
    paint metal2
    box values 66.090um -25.975um 66.290um -25.775um
    paint via2
    box values 67.420um -31.385um 67.720um -24.875um
    paint metal2
    box values 67.470um -25.175um 67.670um -24.975um
    paint via2
    box values 66.730um -37.585um 67.030um -36.045um
    paint metal2
    box values 66.780um -37.485um 66.980um -37.285um
    paint via2
    box values 68.620um -31.385um 68.920um -25.675um
    paint metal2
    box values 68.670um -25.975um 68.870um -25.775um
    paint via2
    box values 70.000um -31.385um 70.300um -24.875um
    paint metal2
    box values 70.050um -25.175um 70.250um -24.975um
    paint via2
    box values 69.310um -37.585um 69.610um -36.045um
    paint metal2
    box values 69.360um -37.485um 69.560um -37.285um
    paint via2
    box values 71.200um -31.385um 71.500um -25.675um
    paint metal2
    box values 71.250um -25.975um 71.450um -25.775um
    paint via2
    box values 72.580um -31.385um 72.880um -24.875um
    paint metal2
    box values 72.630um -25.175um 72.830um -24.975um
    paint via2
    box values 71.890um -37.585um 72.190um -36.045um
    paint metal2
    box values 71.940um -37.485um 72.140um -37.285um
    paint via2
    box values 73.780um -31.385um 74.080um -25.675um
    paint metal2
    box values 73.830um -25.975um 74.030um -25.775um
    paint via2
    box values 75.160um -31.385um 75.460um -24.875um
    paint metal2
    box values 75.210um -25.175um 75.410um -24.975um
    paint via2
    box values 74.470um -37.585um 74.770um -36.045um
    paint metal2
    box values 74.520um -37.485um 74.720um -37.285um
    paint via2
    box values 76.690um -35.855um 76.990um -28.075um
    paint metal2
    box values 76.740um -28.375um 76.940um -28.175um
    paint via2
    box values 78.220um -31.385um 78.520um -25.675um
    paint metal2
    box values 78.270um -25.975um 78.470um -25.775um
    paint via2
    box values 79.600um -31.385um 79.900um -24.875um
    paint metal2
    box values 79.650um -25.175um 79.850um -24.975um
    paint via2
    box values 78.910um -37.585um 79.210um -36.045um
    paint metal2
    box values 78.960um -37.485um 79.160um -37.285um
    paint via2
    box values 80.800um -31.385um 81.100um -28.075um
    paint metal2
    box values 80.850um -28.375um 81.050um -28.175um
    paint via2
    box values 82.180um -31.385um 82.480um -24.075um
    paint metal2
    box values 82.230um -24.375um 82.430um -24.175um
    paint via2
    box values 81.490um -37.585um 81.790um -36.045um
    paint metal2
    box values 81.540um -37.485um 81.740um -37.285um
    paint via2
    box values 83.380um -34.885um 83.680um -26.475um
    paint metal2
    box values 83.430um -26.775um 83.630um -26.575um
    paint via2
    box values 84.760um -34.885um 85.060um -24.875um
    paint metal2
    box values 84.810um -25.175um 85.010um -24.975um
    paint via2
    box values 84.070um -39.185um 84.370um -36.045um
    paint metal2
    box values 84.120um -39.085um 84.320um -38.885um
    paint via2
    box values 85.960um -31.385um 86.260um -28.075um
    paint metal2
    box values 86.010um -28.375um 86.210um -28.175um
    paint via2
    box values 87.340um -31.385um 87.640um -23.275um
    paint metal2
    box values 87.390um -23.575um 87.590um -23.375um
    paint via2
    box values 86.650um -37.585um 86.950um -36.045um
    paint metal2
    box values 86.700um -37.485um 86.900um -37.285um
    paint via2
    box values 88.870um -35.855um 89.170um -28.075um
    paint metal2
    box values 88.920um -28.375um 89.120um -28.175um
    paint via2
    box values 90.400um -31.385um 90.700um -28.075um
    paint metal2
    box values 90.450um -28.375um 90.650um -28.175um
    paint via2
    box values 91.780um -31.385um 92.080um -23.275um
    paint metal2
    box values 91.830um -23.575um 92.030um -23.375um
    paint via2
    box values 91.090um -37.585um 91.390um -36.045um
    paint metal2
    box values 91.140um -37.485um 91.340um -37.285um
    paint via2
    box values 92.980um -31.385um 93.280um -23.275um
    paint metal2
    box values 93.030um -23.575um 93.230um -23.375um
    paint via2
    box values 94.360um -31.385um 94.660um -22.475um
    paint metal2
    box values 94.410um -22.775um 94.610um -22.575um
    paint via2
    box values 93.670um -39.985um 93.970um -36.045um
    paint metal2
    box values 93.720um -39.885um 93.920um -39.685um
    paint via2
    box values 95.560um -31.385um 95.860um -23.275um
    paint metal2
    box values 95.610um -23.575um 95.810um -23.375um
    paint via2
    box values 96.940um -31.385um 97.240um -22.475um
    paint metal2
    box values 96.990um -22.775um 97.190um -22.575um
    paint via2
    box values 96.250um -39.985um 96.550um -36.045um
    paint metal2
    box values 96.300um -39.885um 96.500um -39.685um
    paint via2
    box values 98.140um -31.385um 98.440um -23.275um
    paint metal2
    box values 98.190um -23.575um 98.390um -23.375um
    paint via2
    box values 99.520um -31.385um 99.820um -21.675um
    paint metal2
    box values 99.570um -21.975um 99.770um -21.775um
    paint via2
    box values 98.830um -40.785um 99.130um -36.045um
    paint metal2
    box values 98.880um -40.685um 99.080um -40.485um
    paint via2
    box values 101.050um -35.855um 101.350um -28.075um
    paint metal2
    box values 101.100um -28.375um 101.300um -28.175um
    paint via2
    box values 102.580um -31.385um 102.880um -23.275um
    paint metal2
    box values 102.630um -23.575um 102.830um -23.375um
    paint via2
    box values 103.960um -31.385um 104.260um -21.675um
    paint metal2
    box values 104.010um -21.975um 104.210um -21.775um
    paint via2
    box values 103.270um -40.785um 103.570um -36.045um
    paint metal2
    box values 103.320um -40.685um 103.520um -40.485um
    paint via2
    box values 105.160um -31.385um 105.460um -23.275um
    paint metal2
    box values 105.210um -23.575um 105.410um -23.375um
    paint via2
    box values 106.540um -31.385um 106.840um -20.875um
    paint metal2
    box values 106.590um -21.175um 106.790um -20.975um
    paint via2
    box values 105.850um -37.585um 106.150um -36.045um
    paint metal2
    box values 105.900um -37.485um 106.100um -37.285um
    paint via2
    box values 107.740um -31.385um 108.040um -23.275um
    paint metal2
    box values 107.790um -23.575um 107.990um -23.375um
    paint via2
    box values 109.120um -31.385um 109.420um -20.875um
    paint metal2
    box values 109.170um -21.175um 109.370um -20.975um
    paint via2
    box values 108.430um -37.585um 108.730um -36.045um
    paint metal2
    box values 108.480um -37.485um 108.680um -37.285um
    paint via2
    box values 110.320um -31.385um 110.620um -23.275um
    paint metal2
    box values 110.370um -23.575um 110.570um -23.375um
    paint via2
    box values 111.700um -31.385um 112.000um -20.875um
    paint metal2
    box values 111.750um -21.175um 111.950um -20.975um
    paint via2
    box values 111.010um -37.585um 111.310um -36.045um
    paint metal2
    box values 111.060um -37.485um 111.260um -37.285um
    paint via2
    box values 113.230um -35.855um 113.530um -28.075um
    paint metal2
    box values 113.280um -28.375um 113.480um -28.175um
    paint via2
    box values 114.760um -31.385um 115.060um -23.275um
    paint metal2
    box values 114.810um -23.575um 115.010um -23.375um
    paint via2
    box values 116.140um -31.385um 116.440um -20.875um
    paint metal2
    box values 116.190um -21.175um 116.390um -20.975um
    paint via2
    box values 115.450um -37.585um 115.750um -36.045um
    paint metal2
    box values 115.500um -37.485um 115.700um -37.285um
    paint via2
    box values 117.340um -31.385um 117.640um -23.275um
    paint metal2
    box values 117.390um -23.575um 117.590um -23.375um
    paint via2
    box values 118.720um -31.385um 119.020um -20.875um
    paint metal2
    box values 118.770um -21.175um 118.970um -20.975um
    paint via2
    box values 118.030um -37.585um 118.330um -36.045um
    paint metal2
    box values 118.080um -37.485um 118.280um -37.285um
    paint via2
    box values 119.920um -31.385um 120.220um -23.275um
    paint metal2
    box values 119.970um -23.575um 120.170um -23.375um
    paint via2
    box values 121.300um -31.385um 121.600um -20.875um
    paint metal2
    box values 121.350um -21.175um 121.550um -20.975um
    paint via2
    box values 120.610um -37.585um 120.910um -36.045um
    paint metal2
    box values 120.660um -37.485um 120.860um -37.285um
    paint via2
    box values 122.500um -31.385um 122.800um -23.275um
    paint metal2
    box values 122.550um -23.575um 122.750um -23.375um
    paint via2
    box values 123.880um -31.385um 124.180um -20.875um
    paint metal2
    box values 123.930um -21.175um 124.130um -20.975um
    paint via2
    box values 123.190um -37.585um 123.490um -36.045um
    paint metal2
    box values 123.240um -37.485um 123.440um -37.285um
    paint via2
    box values 125.410um -35.855um 125.710um -28.075um
    paint metal2
    box values 125.460um -28.375um 125.660um -28.175um
    paint via2
    box values 126.940um -31.385um 127.240um -23.275um
    paint metal2
    box values 126.990um -23.575um 127.190um -23.375um
    paint via2
    box values 128.320um -31.385um 128.620um -20.875um
    paint metal2
    box values 128.370um -21.175um 128.570um -20.975um
    paint via2
    box values 127.630um -37.585um 127.930um -36.045um
    paint metal2
    box values 127.680um -37.485um 127.880um -37.285um
    paint via2
    box values 129.520um -31.385um 129.820um -28.075um
    paint metal2
    box values 129.570um -28.375um 129.770um -28.175um
    paint via2
    box values 130.900um -31.385um 131.200um -20.075um
    paint metal2
    box values 130.950um -20.375um 131.150um -20.175um
    paint via2
    box values 130.210um -37.585um 130.510um -36.045um
    paint metal2
    box values 130.260um -37.485um 130.460um -37.285um
    paint via2
    box values 132.100um -31.385um 132.400um -28.075um
    paint metal2
    box values 132.150um -28.375um 132.350um -28.175um
    paint via2
    box values 133.480um -31.385um 133.780um -20.075um
    paint metal2
    box values 133.530um -20.375um 133.730um -20.175um
    paint via2
    box values 132.790um -37.585um 133.090um -36.045um
    paint metal2
    box values 132.840um -37.485um 133.040um -37.285um
    paint via2
    box values 135.010um -35.855um 135.310um -28.075um
    paint metal2
    box values 135.060um -28.375um 135.260um -28.175um
    paint via2
    box values 30.040um -10.075um 30.340um -8.135um
    paint metal2
    box values 30.090um -9.975um 30.290um -9.775um
    paint via2
    box values 32.090um -10.075um 32.390um -8.525um
    paint metal2
    box values 32.140um -9.975um 32.340um -9.775um
    paint via2
    box values 33.470um -10.875um 33.770um -8.525um
    paint metal2
    box values 33.520um -10.775um 33.720um -10.575um
    paint via2
    box values 32.780um -5.865um 33.080um 14.785um
    paint metal2
    box values 32.830um 14.485um 33.030um 14.685um
    paint via2
    box values 35.290um -10.075um 35.590um -8.525um
    paint metal2
    box values 35.340um -9.975um 35.540um -9.775um
    paint via2
    box values 36.670um -11.675um 36.970um -8.525um
    paint metal2
    box values 36.720um -11.575um 36.920um -11.375um
    paint via2
    box values 35.980um -5.865um 36.280um 14.785um
    paint metal2
    box values 36.030um 14.485um 36.230um 14.685um
    paint via2
    box values 38.720um -10.075um 39.020um -8.135um
    paint metal2
    box values 38.770um -9.975um 38.970um -9.775um
    paint via2
    box values 40.770um -10.075um 41.070um -8.525um
    paint metal2
    box values 40.820um -9.975um 41.020um -9.775um
    paint via2
    box values 61.210um -12.475um 61.510um -8.525um
    paint metal2
    box values 61.260um -12.375um 61.460um -12.175um
    paint via2
    box values 50.990um -7.585um 51.290um 13.985um
    paint metal2
    box values 51.040um 13.685um 51.240um 13.885um
    paint via2
    box values 63.260um -10.075um 63.560um -8.135um
    paint metal2
    box values 63.310um -9.975um 63.510um -9.775um
    paint via2
    box values 65.310um -10.075um 65.610um -8.525um
    paint metal2
    box values 65.360um -9.975um 65.560um -9.775um
    paint via2
    box values 66.690um -13.275um 66.990um -8.525um
    paint metal2
    box values 66.740um -13.175um 66.940um -12.975um
    paint via2
    box values 66.000um -5.865um 66.300um 14.785um
    paint metal2
    box values 66.050um 14.485um 66.250um 14.685um
    paint via2
    box values 68.510um -10.075um 68.810um -8.525um
    paint metal2
    box values 68.560um -9.975um 68.760um -9.775um
    paint via2
    box values 69.890um -13.275um 70.190um -8.525um
    paint metal2
    box values 69.940um -13.175um 70.140um -12.975um
    paint via2
    box values 69.200um -5.865um 69.500um 14.785um
    paint metal2
    box values 69.250um 14.485um 69.450um 14.685um
    paint via2
    box values 71.710um -10.075um 72.010um -8.525um
    paint metal2
    box values 71.760um -9.975um 71.960um -9.775um
    paint via2
    box values 73.090um -13.275um 73.390um -8.525um
    paint metal2
    box values 73.140um -13.175um 73.340um -12.975um
    paint via2
    box values 72.400um -5.865um 72.700um 14.785um
    paint metal2
    box values 72.450um 14.485um 72.650um 14.685um
    paint via2
    box values 74.910um -10.075um 75.210um -8.525um
    paint metal2
    box values 74.960um -9.975um 75.160um -9.775um
    paint via2
    box values 76.290um -14.075um 76.590um -8.525um
    paint metal2
    box values 76.340um -13.975um 76.540um -13.775um
    paint via2
    box values 75.600um -5.440um 75.900um 14.785um
    paint metal2
    box values 75.650um 14.485um 75.850um 14.685um
    paint via2
    box values 78.340um -10.075um 78.640um -8.135um
    paint metal2
    box values 78.390um -9.975um 78.590um -9.775um
    paint via2
    box values 80.390um -10.075um 80.690um -8.525um
    paint metal2
    box values 80.440um -9.975um 80.640um -9.775um
    paint via2
    box values 81.770um -14.875um 82.070um -8.525um
    paint metal2
    box values 81.820um -14.775um 82.020um -14.575um
    paint via2
    box values 81.080um -5.865um 81.380um 13.985um
    paint metal2
    box values 81.130um 13.685um 81.330um 13.885um
    paint via2
    box values 83.590um -10.075um 83.890um -8.525um
    paint metal2
    box values 83.640um -9.975um 83.840um -9.775um
    paint via2
    box values 84.970um -16.475um 85.270um -8.525um
    paint metal2
    box values 85.020um -16.375um 85.220um -16.175um
    paint via2
    box values 84.280um -5.865um 84.580um 13.985um
    paint metal2
    box values 84.330um 13.685um 84.530um 13.885um
    paint via2
    box values 86.790um -10.075um 87.090um -8.525um
    paint metal2
    box values 86.840um -9.975um 87.040um -9.775um
    paint via2
    box values 88.170um -18.075um 88.470um -8.525um
    paint metal2
    box values 88.220um -17.975um 88.420um -17.775um
    paint via2
    box values 87.480um -5.865um 87.780um 15.585um
    paint metal2
    box values 87.530um 15.285um 87.730um 15.485um
    paint via2
    box values 90.220um -10.075um 90.520um -8.135um
    paint metal2
    box values 90.270um -9.975um 90.470um -9.775um
    paint via2
    box values 92.270um -10.075um 92.570um -8.525um
    paint metal2
    box values 92.320um -9.975um 92.520um -9.775um
    paint via2
    box values 93.650um -18.875um 93.950um -8.525um
    paint metal2
    box values 93.700um -18.775um 93.900um -18.575um
    paint via2
    box values 95.030um -10.075um 95.330um -8.525um
    paint metal2
    box values 95.080um -9.975um 95.280um -9.775um
    paint via2
    box values 96.410um -18.875um 96.710um -8.525um
    paint metal2
    box values 96.460um -18.775um 96.660um -18.575um
    paint via2
    box values 97.790um -10.075um 98.090um -8.525um
    paint metal2
    box values 97.840um -9.975um 98.040um -9.775um
    paint via2
    box values 95.030um 7.135um 95.330um 15.585um
    paint metal2
    box values 95.080um 15.285um 95.280um 15.485um
    paint via2
    box values 99.840um -10.075um 100.140um -8.135um
    paint metal2
    box values 99.890um -9.975um 100.090um -9.775um
    paint via2
    box values 101.890um -10.075um 102.190um -8.525um
    paint metal2
    box values 101.940um -9.975um 102.140um -9.775um
    paint via2
    box values 103.270um -18.875um 103.570um -8.525um
    paint metal2
    box values 103.320um -18.775um 103.520um -18.575um
    paint via2
    box values 104.650um -10.075um 104.950um -8.525um
    paint metal2
    box values 104.700um -9.975um 104.900um -9.775um
    paint via2
    box values 106.030um -18.875um 106.330um -8.525um
    paint metal2
    box values 106.080um -18.775um 106.280um -18.575um
    paint via2
    box values 107.410um -10.075um 107.710um -8.525um
    paint metal2
    box values 107.460um -9.975um 107.660um -9.775um
    paint via2
    box values 104.650um 7.135um 104.950um 15.585um
    paint metal2
    box values 104.700um 15.285um 104.900um 15.485um
    paint via2
    box values 109.460um -10.075um 109.760um -8.135um
    paint metal2
    box values 109.510um -9.975um 109.710um -9.775um
    paint via2
    box values 111.510um -10.075um 111.810um -8.525um
    paint metal2
    box values 111.560um -9.975um 111.760um -9.775um
    paint via2
    box values 112.890um -18.875um 113.190um -8.525um
    paint metal2
    box values 112.940um -18.775um 113.140um -18.575um
    paint via2
    box values 114.270um -10.075um 114.570um -8.525um
    paint metal2
    box values 114.320um -9.975um 114.520um -9.775um
    paint via2
    box values 115.650um -18.875um 115.950um -8.525um
    paint metal2
    box values 115.700um -18.775um 115.900um -18.575um
    paint via2
    box values 117.030um -10.075um 117.330um -8.525um
    paint metal2
    box values 117.080um -9.975um 117.280um -9.775um
    paint via2
    box values 114.270um 7.135um 114.570um 15.585um
    paint metal2
    box values 114.320um 15.285um 114.520um 15.485um
    paint via2
    box values 119.080um -10.075um 119.380um -8.135um
    paint metal2
    box values 119.130um -9.975um 119.330um -9.775um
    paint via2
    box values 121.130um -10.075um 121.430um -8.525um
    paint metal2
    box values 121.180um -9.975um 121.380um -9.775um
    paint via2
    box values 122.510um -18.875um 122.810um -8.525um
    paint metal2
    box values 122.560um -18.775um 122.760um -18.575um
    paint via2
    box values 123.890um -10.075um 124.190um -8.525um
    paint metal2
    box values 123.940um -9.975um 124.140um -9.775um
    paint via2
    box values 125.270um -18.875um 125.570um -8.525um
    paint metal2
    box values 125.320um -18.775um 125.520um -18.575um
    paint via2
    box values 126.650um -10.075um 126.950um -8.525um
    paint metal2
    box values 126.700um -9.975um 126.900um -9.775um
    paint via2
    box values 123.890um 7.135um 124.190um 15.585um
    paint metal2
    box values 123.940um 15.285um 124.140um 15.485um
    paint via2
    box values 128.470um -18.875um 128.770um -8.525um
    paint metal2
    box values 128.520um -18.775um 128.720um -18.575um
    paint via2
    box values 129.050um -17.275um 129.350um -8.525um
    paint metal2
    box values 129.100um -17.175um 129.300um -16.975um
    paint via2
    box values 129.630um -18.875um 129.930um -8.525um
    paint metal2
    box values 129.680um -18.775um 129.880um -18.575um
    paint via2
    box values 129.050um 12.135um 129.350um 16.385um
    paint metal2
    box values 129.100um 16.085um 129.300um 16.285um
    paint via2
    box values 131.680um -10.075um 131.980um -8.135um
    paint metal2
    box values 131.730um -9.975um 131.930um -9.775um
    paint via2
    box values 29.630um 19.085um 29.930um 21.685um
    paint metal2
    box values 29.680um 21.385um 29.880um 21.585um
    paint via2
    box values 90.190um 19.085um 90.490um 20.885um
    paint metal2
    box values 90.240um 20.585um 90.440um 20.785um
    paint via2
    box values 91.650um 19.085um 91.950um 20.885um
    paint metal2
    box values 91.700um 20.585um 91.900um 20.785um
    paint via2
    box values 112.210um 19.085um 112.510um 22.485um
    paint metal2
    box values 112.260um 22.185um 112.460um 22.385um
    paint via2
    box values 113.670um 19.085um 113.970um 23.285um
    paint metal2
    box values 113.720um 22.985um 113.920um 23.185um
    paint via2
    box values 134.225um 19.085um 134.525um 24.085um
    paint metal2
    box values 134.275um 23.785um 134.475um 23.985um
    paint via2
    box values 29.630um 25.285um 29.930um 27.885um
    paint metal2
    box values 29.680um 25.385um 29.880um 25.585um
    paint via2
    box values 90.190um 26.085um 90.490um 27.885um
    paint metal2
    box values 90.240um 26.185um 90.440um 26.385um
    paint via2
    box values 29.630um 32.085um 29.930um 33.885um
    paint metal2
    box values 29.680um 33.585um 29.880um 33.785um
    paint via2
    box values 80.190um 32.085um 80.490um 34.685um
    paint metal2
    box values 80.240um 34.385um 80.440um 34.585um
    paint via2
    box values 81.650um 32.085um 81.950um 34.685um
    paint metal2
    box values 81.700um 34.385um 81.900um 34.585um
    paint via2
    box values 132.210um 32.085um 132.510um 34.685um
    paint metal2
    box values 132.260um 34.385um 132.460um 34.585um
    paint via2
    box values 29.630um 36.685um 29.930um 39.285um
    paint metal2
    box values 29.680um 36.785um 29.880um 36.985um
    paint via2
    box values 80.190um 35.885um 80.490um 39.285um
    paint metal2
    box values 80.240um 35.985um 80.440um 36.185um
    paint via2
    box values 81.650um 35.885um 81.950um 39.285um
    paint metal2
    box values 81.700um 35.985um 81.900um 36.185um
    paint via2
    box values 132.210um 37.485um 132.510um 39.285um
    paint metal2
    box values 132.260um 37.585um 132.460um 37.785um
    paint via2

    # jumpers
    box values 137.390um -39.885um 137.590um -39.685um
    paint via2
    box values 137.390um -20.375um 137.590um -20.175um
    paint via2
    box values 137.390um -17.175um 137.590um -16.975um
    paint via2
    box values 137.340um -39.985um 137.640um -16.875um
    paint metal2
    box values 138.190um -21.975um 138.390um -21.775um
    paint via2
    box values 138.190um -16.375um 138.390um -16.175um
    paint via2
    box values 138.190um 16.085um 138.390um 16.285um
    paint via2
    box values 138.190um 20.585um 138.390um 20.785um
    paint via2
    box values 138.140um -22.075um 138.440um 20.885um
    paint metal2
    box values 138.990um -21.175um 139.190um -20.975um
    paint via2
    box values 138.990um -17.975um 139.190um -17.775um
    paint via2
    box values 138.990um 15.285um 139.190um 15.485um
    paint via2
    box values 138.940um -21.275um 139.240um 15.585um
    paint metal2
    box values 139.790um -37.485um 139.990um -37.285um
    paint via2
    box values 139.790um -26.775um 139.990um -26.575um
    paint via2
    box values 139.790um -10.775um 139.990um -10.575um
    paint via2
    box values 139.740um -37.585um 140.040um -10.475um
    paint metal2
    box values 140.590um -25.175um 140.790um -24.975um
    paint via2
    box values 140.590um -11.575um 140.790um -11.375um
    paint via2
    box values 140.590um 14.485um 140.790um 14.685um
    paint via2
    box values 140.540um -25.275um 140.840um 14.785um
    paint metal2
    box values 141.390um 22.185um 141.590um 22.385um
    paint via2
    box values 141.390um -15.575um 141.590um -15.375um
    paint via2
    box values 141.340um -15.675um 141.640um 22.485um
    paint metal2
    box values 142.190um -38.285um 142.390um -38.085um
    paint via2
    box values 142.190um -27.575um 142.390um -27.375um
    paint via2
    box values 142.190um -13.175um 142.390um -12.975um
    paint via2
    box values 142.190um 22.985um 142.390um 23.185um
    paint via2
    box values 142.140um -38.385um 142.440um 23.285um
    paint metal2
    box values 142.990um -22.775um 143.190um -22.575um
    paint via2
    box values 142.990um -14.775um 143.190um -14.575um
    paint via2
    box values 142.990um 13.685um 143.190um 13.885um
    paint via2
    box values 142.940um -22.875um 143.240um 13.985um
    paint metal2
    box values 143.790um -23.575um 143.990um -23.375um
    paint via2
    box values 143.790um 25.385um 143.990um 25.585um
    paint via2
    box values 143.740um -23.675um 144.040um 25.685um
    paint metal2
    box values 144.590um -25.975um 144.790um -25.775um
    paint via2
    box values 144.590um 21.385um 144.790um 21.585um
    paint via2
    box values 144.540um -26.075um 144.840um 21.685um
    paint metal2
    box values 145.390um -39.085um 145.590um -38.885um
    paint via2
    box values 145.390um -24.375um 145.590um -24.175um
    paint via2
    box values 145.390um -12.375um 145.590um -12.175um
    paint via2
    box values 145.340um -39.185um 145.640um -12.075um
    paint metal2
    box values 146.190um -40.685um 146.390um -40.485um
    paint via2
    box values 146.190um -13.975um 146.390um -13.775um
    paint via2
    box values 146.190um 23.785um 146.390um 23.985um
    paint via2
    box values 146.190um 33.585um 146.390um 33.785um
    paint via2
    box values 146.140um -40.785um 146.440um 33.885um
    paint metal2
    box values 146.990um 34.385um 147.190um 34.585um
    paint via2
    box values 146.990um 36.785um 147.190um 36.985um
    paint via2
    box values 146.940um 34.285um 147.240um 37.085um
    paint metal2

    # substrate tap bar, VSS
    box values 27.450um -41.185um 28.050um 41.185um
    paint psd
    box values 27.450um -41.185um 28.050um 41.185um
    paint metal1
    box values 27.520um -41.115um 27.980um 41.115um
    paint psc
    box values 27.450um -28.475um 28.050um -28.075um
    paint metal2
    box values 27.650um -28.375um 27.850um -28.175um
    paint via1
    box values 27.650um -28.375um 27.850um -28.175um
    paint via2
    box values 27.450um -37.585um 28.050um -37.185um
    paint metal2
    box values 27.650um -37.485um 27.850um -37.285um
    paint via1
    box values 27.650um -37.485um 27.850um -37.285um
    paint via2
    box values 27.450um 13.585um 28.050um 13.985um
    paint metal2
    box values 27.650um 13.685um 27.850um 13.885um
    paint via1
    box values 27.650um 13.685um 27.850um 13.885um
    paint via2
    box values 27.450um 20.485um 28.050um 20.885um
    paint metal2
    box values 27.650um 20.585um 27.850um 20.785um
    paint via1
    box values 27.650um 20.585um 27.850um 20.785um
    paint via2
    box values 27.450um 26.085um 28.050um 26.485um
    paint metal2
    box values 27.650um 26.185um 27.850um 26.385um
    paint via1
    box values 27.650um 26.185um 27.850um 26.385um
    paint via2
    box values 27.450um 37.485um 28.050um 37.885um
    paint metal2
    box values 27.650um 37.585um 27.850um 37.785um
    paint via1
    box values 27.650um 37.585um 27.850um 37.785um
    paint via2

    # capacitors
    box values 0um 0um 0um 0um
    getcell cmim_w25_l25 child 0um 0um parent 87.090um -40.185um
    identify XCC
    box values 83.590um -17.585um 89.590um -15.785um
    paint metal6
    box values 83.990um -17.185um 84.990um -16.185um
    paint metal5
    box values 84.180um -16.995um 84.800um -16.375um
    paint via5
    box values 84.190um -16.985um 84.790um -15.175um
    paint metal4
    box values 84.390um -16.785um 84.590um -16.585um
    paint via4
    box values 84.390um -15.575um 84.590um -15.375um
    paint via3
    box values 85.490um -17.475um 86.590um -16.675um
    paint metal5
    box values 85.690um -17.375um 86.290um -16.775um
    paint metal4
    box values 85.890um -17.175um 86.090um -16.975um
    paint via4
    box values 85.890um -17.175um 86.090um -16.975um
    paint via3
    box values 0um 0um 0um 0um
    getcell cmim_w30_l30 child 0um 0um parent 117.290um -40.185um
    identify XCD
    box values 113.790um -17.975um 119.790um -16.175um
    paint metal6
    box values 114.190um -17.575um 115.190um -16.575um
    paint metal5
    box values 114.380um -17.385um 115.000um -16.765um
    paint via5
    box values 114.390um -17.375um 114.990um -16.775um
    paint metal4
    box values 114.590um -17.175um 114.790um -16.975um
    paint via4
    box values 114.590um -17.175um 114.790um -16.975um
    paint via3
    box values 115.690um -28.675um 116.790um -27.875um
    paint metal5
    box values 115.890um -28.575um 116.490um -27.975um
    paint metal4
    box values 116.090um -28.375um 116.290um -28.175um
    paint via4
    box values 116.090um -28.375um 116.290um -28.175um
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
    box values 85.790um -17.275um 86.390um -16.875um
    label VBIAS c metal3
    port make 7
    box values 30.140um -10.075um 30.740um -9.675um
    label VDD c metal3
    port make 8
    box values -0.500um 6.410um 0.500um 6.910um
    label VSS c metal1
    port make 9

    # outline and views
    box values -28.050um -41.385um 148.490um 41.385um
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
