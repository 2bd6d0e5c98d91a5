# made by bin/sizer views spec/ring_mixer.sizes
drc off
gds readonly true
gds flatten false

# Magic goes on after a failed command and ends with status 0, so every step runs inside one catch
proc draw {} {
    foreach kind {npn13G2_nx10 rppd_w0p5_l200 npn13G2_nx1 ptap1_1u nmos_w4_l1_ng1 nmos_w0p5_l1_ng1 rppd_w0p5_l60 rppd_w0p5_l10 ntap1_1u pmos_w2_l1_ng1 pmos_w0p15_l20_ng1 pmos_w1p76_l1_ng1 pmos_w60_l1_ng4 pmos_w40_l0p2_ng2 cmim_w20_l20 cmim_w30_l30} {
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
    box values -20.975um 1.430um -2.375um 2.310um
    paint metal1
    box values -20.975um 1.430um -2.375um 1.980um
    paint metal1
    box values -20.975um 1.430um -2.375um 1.980um
    paint metal2
    box values -20.915um 1.490um -2.435um 1.920um
    paint via1
    box values -20.975um 1.430um -2.375um 1.980um
    paint metal2
    box values 2.375um 1.430um 20.975um 2.310um
    paint metal1
    box values 2.375um 1.430um 20.975um 1.980um
    paint metal1
    box values 2.375um 1.430um 20.975um 1.980um
    paint metal2
    box values 2.435um 1.490um 20.915um 1.920um
    paint via1
    box values 2.375um 1.430um 20.975um 1.980um
    paint metal2
    box values 2.375um -2.310um 20.975um -1.430um
    paint metal1
    box values 2.375um -1.980um 20.975um -1.430um
    paint metal1
    box values 2.375um -1.980um 20.975um -1.430um
    paint metal2
    box values 2.435um -1.920um 20.915um -1.490um
    paint via1
    box values 2.375um -1.980um 20.975um -1.430um
    paint metal2
    box values -20.975um -2.310um -2.375um -1.430um
    paint metal1
    box values -20.975um -1.980um -2.375um -1.430um
    paint metal1
    box values -20.975um -1.980um -2.375um -1.430um
    paint metal2
    box values -20.915um -1.920um -2.435um -1.490um
    paint via1
    box values -20.975um -1.980um -2.375um -1.430um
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

    # LO tracks
    box values -12.475um 0.400um 13.475um 1.000um
    paint metal3
    box values -12.475um 0.400um -10.875um 1.500um
    paint metal2
    box values -12.415um 0.460um -10.935um 0.940um
    paint via2
    box values 11.875um -1.500um 13.475um 1.000um
    paint metal2
    box values 11.935um 0.460um 13.415um 0.940um
    paint via2
    box values -12.475um -1.000um 13.475um -0.400um
    paint metal3
    box values -12.475um -1.500um -10.875um -0.400um
    paint metal2
    box values -12.415um -0.940um -10.935um -0.460um
    paint via2
    box values 9.875um -1.000um 11.475um 1.500um
    paint metal2
    box values 9.935um -0.940um 11.415um -0.460um
    paint via2

    # core_bias
    # XR2 body 30.060 -23.185 230.060 -22.685 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l200 90 child 0um 0um parent 30.060um -22.685um
    identify XR2
    box values 29.680um -23.035um 29.880um -22.835um
    paint via1
    box values 230.240um -23.035um 230.440um -22.835um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 234.820um -20.055um
    identify XQD1
    box values 233.895um -19.035um 234.495um -17.855um
    paint metal1
    box values 234.095um -18.355um 234.295um -18.155um
    paint via1
    box values 234.670um -21.955um 234.970um -21.075um
    paint metal1
    box values 234.720um -21.805um 234.920um -21.605um
    paint via1
    box values 231.670um -23.185um 237.970um -22.685um
    paint psd
    box values 231.670um -23.185um 237.970um -22.685um
    paint metal1
    box values 231.740um -23.115um 237.900um -22.755um
    paint psc
    box values 236.720um -23.035um 236.920um -22.835um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 242.320um -20.055um
    identify XQR
    box values 241.395um -19.035um 241.995um -17.855um
    paint metal1
    box values 241.595um -18.355um 241.795um -18.155um
    paint via1
    box values 242.170um -21.955um 242.470um -21.075um
    paint metal1
    box values 242.220um -21.805um 242.420um -21.605um
    paint via1
    box values 239.170um -23.185um 245.470um -22.685um
    paint psd
    box values 239.170um -23.185um 245.470um -22.685um
    paint metal1
    box values 239.240um -23.115um 245.400um -22.755um
    paint psc
    box values 244.220um -23.035um 244.420um -22.835um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 249.820um -20.055um
    identify XQD2
    box values 248.895um -19.035um 249.495um -17.855um
    paint metal1
    box values 249.095um -18.355um 249.295um -18.155um
    paint via1
    box values 249.670um -21.955um 249.970um -21.075um
    paint metal1
    box values 249.720um -21.805um 249.920um -21.605um
    paint via1
    box values 246.670um -23.185um 252.970um -22.685um
    paint psd
    box values 246.670um -23.185um 252.970um -22.685um
    paint metal1
    box values 246.740um -23.115um 252.900um -22.755um
    paint psc
    box values 251.720um -23.035um 251.920um -22.835um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 254.000um -23.355um
    identify ptap_1
    box values 254.400um -22.805um 254.600um -22.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 255.880um -22.535um
    identify XMN1
    box values 255.880um -18.635um 256.180um -18.035um
    paint metal1
    box values 255.930um -18.335um 256.130um -18.135um
    paint via1
    box values 257.260um -18.635um 257.560um -18.035um
    paint metal1
    box values 257.310um -18.335um 257.510um -18.135um
    paint via1
    box values 256.220um -23.155um 257.220um -22.695um
    paint poly
    box values 256.220um -23.155um 257.220um -22.855um
    paint poly
    box values 256.570um -23.335um 256.870um -22.775um
    paint metal1
    box values 256.640um -23.085um 256.800um -22.925um
    paint pc
    box values 256.620um -23.295um 256.820um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 258.460um -22.535um
    identify XMN2_1
    box values 258.460um -18.635um 258.760um -18.035um
    paint metal1
    box values 258.510um -18.335um 258.710um -18.135um
    paint via1
    box values 259.840um -18.635um 260.140um -18.035um
    paint metal1
    box values 259.890um -18.335um 260.090um -18.135um
    paint via1
    box values 258.800um -23.155um 259.800um -22.695um
    paint poly
    box values 258.800um -23.155um 259.800um -22.855um
    paint poly
    box values 259.150um -23.335um 259.450um -22.775um
    paint metal1
    box values 259.220um -23.085um 259.380um -22.925um
    paint pc
    box values 259.200um -23.295um 259.400um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 261.040um -22.535um
    identify XMN2_2
    box values 261.040um -18.635um 261.340um -18.035um
    paint metal1
    box values 261.090um -18.335um 261.290um -18.135um
    paint via1
    box values 262.420um -18.635um 262.720um -18.035um
    paint metal1
    box values 262.470um -18.335um 262.670um -18.135um
    paint via1
    box values 261.380um -23.155um 262.380um -22.695um
    paint poly
    box values 261.380um -23.155um 262.380um -22.855um
    paint poly
    box values 261.730um -23.335um 262.030um -22.775um
    paint metal1
    box values 261.800um -23.085um 261.960um -22.925um
    paint pc
    box values 261.780um -23.295um 261.980um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 263.620um -22.535um
    identify XMN2_3
    box values 263.620um -18.635um 263.920um -18.035um
    paint metal1
    box values 263.670um -18.335um 263.870um -18.135um
    paint via1
    box values 265.000um -18.635um 265.300um -18.035um
    paint metal1
    box values 265.050um -18.335um 265.250um -18.135um
    paint via1
    box values 263.960um -23.155um 264.960um -22.695um
    paint poly
    box values 263.960um -23.155um 264.960um -22.855um
    paint poly
    box values 264.310um -23.335um 264.610um -22.775um
    paint metal1
    box values 264.380um -23.085um 264.540um -22.925um
    paint pc
    box values 264.360um -23.295um 264.560um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 266.180um -23.355um
    identify ptap_2
    box values 266.580um -22.805um 266.780um -22.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 268.060um -22.535um
    identify XMN2_4
    box values 268.060um -18.635um 268.360um -18.035um
    paint metal1
    box values 268.110um -18.335um 268.310um -18.135um
    paint via1
    box values 269.440um -18.635um 269.740um -18.035um
    paint metal1
    box values 269.490um -18.335um 269.690um -18.135um
    paint via1
    box values 268.400um -23.155um 269.400um -22.695um
    paint poly
    box values 268.400um -23.155um 269.400um -22.855um
    paint poly
    box values 268.750um -23.335um 269.050um -22.775um
    paint metal1
    box values 268.820um -23.085um 268.980um -22.925um
    paint pc
    box values 268.800um -23.295um 269.000um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 270.640um -22.535um
    identify XMN2_5
    box values 270.640um -18.635um 270.940um -18.035um
    paint metal1
    box values 270.690um -18.335um 270.890um -18.135um
    paint via1
    box values 272.020um -18.635um 272.320um -18.035um
    paint metal1
    box values 272.070um -18.335um 272.270um -18.135um
    paint via1
    box values 270.980um -23.155um 271.980um -22.695um
    paint poly
    box values 270.980um -23.155um 271.980um -22.855um
    paint poly
    box values 271.330um -23.335um 271.630um -22.775um
    paint metal1
    box values 271.400um -23.085um 271.560um -22.925um
    paint pc
    box values 271.380um -23.295um 271.580um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 273.220um -22.535um
    identify XMN2_6
    box values 273.220um -18.635um 273.520um -18.035um
    paint metal1
    box values 273.270um -18.335um 273.470um -18.135um
    paint via1
    box values 274.600um -18.635um 274.900um -18.035um
    paint metal1
    box values 274.650um -18.335um 274.850um -18.135um
    paint via1
    box values 273.560um -23.155um 274.560um -22.695um
    paint poly
    box values 273.560um -23.155um 274.560um -22.855um
    paint poly
    box values 273.910um -23.335um 274.210um -22.775um
    paint metal1
    box values 273.980um -23.085um 274.140um -22.925um
    paint pc
    box values 273.960um -23.295um 274.160um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 275.800um -22.535um
    identify XMN2_7
    box values 275.800um -18.635um 276.100um -18.035um
    paint metal1
    box values 275.850um -18.335um 276.050um -18.135um
    paint via1
    box values 277.180um -18.635um 277.480um -18.035um
    paint metal1
    box values 277.230um -18.335um 277.430um -18.135um
    paint via1
    box values 276.140um -23.155um 277.140um -22.695um
    paint poly
    box values 276.140um -23.155um 277.140um -22.855um
    paint poly
    box values 276.490um -23.335um 276.790um -22.775um
    paint metal1
    box values 276.560um -23.085um 276.720um -22.925um
    paint pc
    box values 276.540um -23.295um 276.740um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 278.360um -23.355um
    identify ptap_3
    box values 278.760um -22.805um 278.960um -22.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 280.240um -22.535um
    identify XMN2_8
    box values 280.240um -18.635um 280.540um -18.035um
    paint metal1
    box values 280.290um -18.335um 280.490um -18.135um
    paint via1
    box values 281.620um -18.635um 281.920um -18.035um
    paint metal1
    box values 281.670um -18.335um 281.870um -18.135um
    paint via1
    box values 280.580um -23.155um 281.580um -22.695um
    paint poly
    box values 280.580um -23.155um 281.580um -22.855um
    paint poly
    box values 280.930um -23.335um 281.230um -22.775um
    paint metal1
    box values 281.000um -23.085um 281.160um -22.925um
    paint pc
    box values 280.980um -23.295um 281.180um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 282.820um -22.535um
    identify XMS2
    box values 282.820um -18.635um 283.120um -18.035um
    paint metal1
    box values 282.870um -18.335um 283.070um -18.135um
    paint via1
    box values 284.200um -18.635um 284.500um -18.035um
    paint metal1
    box values 284.250um -18.335um 284.450um -18.135um
    paint via1
    box values 283.160um -23.155um 284.160um -22.695um
    paint poly
    box values 283.160um -23.155um 284.160um -22.855um
    paint poly
    box values 283.510um -23.335um 283.810um -22.775um
    paint metal1
    box values 283.580um -23.085um 283.740um -22.925um
    paint pc
    box values 283.560um -23.295um 283.760um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w0p5_l1_ng1 child 0um 0um parent 285.400um -22.535um
    identify XMS3
    box values 285.400um -22.135um 285.700um -21.535um
    paint metal1
    box values 285.450um -21.835um 285.650um -21.635um
    paint via1
    box values 286.780um -22.135um 287.080um -21.535um
    paint metal1
    box values 286.830um -21.835um 287.030um -21.635um
    paint via1
    box values 285.740um -23.155um 286.740um -22.695um
    paint poly
    box values 285.740um -23.155um 286.740um -22.855um
    paint poly
    box values 286.090um -23.335um 286.390um -22.775um
    paint metal1
    box values 286.160um -23.085um 286.320um -22.925um
    paint pc
    box values 286.140um -23.295um 286.340um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 287.980um -22.535um
    identify XMN3_1
    box values 287.980um -18.635um 288.280um -18.035um
    paint metal1
    box values 288.030um -18.335um 288.230um -18.135um
    paint via1
    box values 289.360um -18.635um 289.660um -18.035um
    paint metal1
    box values 289.410um -18.335um 289.610um -18.135um
    paint via1
    box values 288.320um -23.155um 289.320um -22.695um
    paint poly
    box values 288.320um -23.155um 289.320um -22.855um
    paint poly
    box values 288.670um -23.335um 288.970um -22.775um
    paint metal1
    box values 288.740um -23.085um 288.900um -22.925um
    paint pc
    box values 288.720um -23.295um 288.920um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 290.540um -23.355um
    identify ptap_4
    box values 290.940um -22.805um 291.140um -22.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 292.420um -22.535um
    identify XMN3_2
    box values 292.420um -18.635um 292.720um -18.035um
    paint metal1
    box values 292.470um -18.335um 292.670um -18.135um
    paint via1
    box values 293.800um -18.635um 294.100um -18.035um
    paint metal1
    box values 293.850um -18.335um 294.050um -18.135um
    paint via1
    box values 292.760um -23.155um 293.760um -22.695um
    paint poly
    box values 292.760um -23.155um 293.760um -22.855um
    paint poly
    box values 293.110um -23.335um 293.410um -22.775um
    paint metal1
    box values 293.180um -23.085um 293.340um -22.925um
    paint pc
    box values 293.160um -23.295um 293.360um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 295.000um -22.535um
    identify XMN4_1
    box values 295.000um -18.635um 295.300um -18.035um
    paint metal1
    box values 295.050um -18.335um 295.250um -18.135um
    paint via1
    box values 296.380um -18.635um 296.680um -18.035um
    paint metal1
    box values 296.430um -18.335um 296.630um -18.135um
    paint via1
    box values 295.340um -23.155um 296.340um -22.695um
    paint poly
    box values 295.340um -23.155um 296.340um -22.855um
    paint poly
    box values 295.690um -23.335um 295.990um -22.775um
    paint metal1
    box values 295.760um -23.085um 295.920um -22.925um
    paint pc
    box values 295.740um -23.295um 295.940um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 297.580um -22.535um
    identify XMN4_2
    box values 297.580um -18.635um 297.880um -18.035um
    paint metal1
    box values 297.630um -18.335um 297.830um -18.135um
    paint via1
    box values 298.960um -18.635um 299.260um -18.035um
    paint metal1
    box values 299.010um -18.335um 299.210um -18.135um
    paint via1
    box values 297.920um -23.155um 298.920um -22.695um
    paint poly
    box values 297.920um -23.155um 298.920um -22.855um
    paint poly
    box values 298.270um -23.335um 298.570um -22.775um
    paint metal1
    box values 298.340um -23.085um 298.500um -22.925um
    paint pc
    box values 298.320um -23.295um 298.520um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 300.160um -22.535um
    identify XMN5_1
    box values 300.160um -18.635um 300.460um -18.035um
    paint metal1
    box values 300.210um -18.335um 300.410um -18.135um
    paint via1
    box values 301.540um -18.635um 301.840um -18.035um
    paint metal1
    box values 301.590um -18.335um 301.790um -18.135um
    paint via1
    box values 300.500um -23.155um 301.500um -22.695um
    paint poly
    box values 300.500um -23.155um 301.500um -22.855um
    paint poly
    box values 300.850um -23.335um 301.150um -22.775um
    paint metal1
    box values 300.920um -23.085um 301.080um -22.925um
    paint pc
    box values 300.900um -23.295um 301.100um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 302.720um -23.355um
    identify ptap_5
    box values 303.120um -22.805um 303.320um -22.605um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 304.600um -22.535um
    identify XMN5_2
    box values 304.600um -18.635um 304.900um -18.035um
    paint metal1
    box values 304.650um -18.335um 304.850um -18.135um
    paint via1
    box values 305.980um -18.635um 306.280um -18.035um
    paint metal1
    box values 306.030um -18.335um 306.230um -18.135um
    paint via1
    box values 304.940um -23.155um 305.940um -22.695um
    paint poly
    box values 304.940um -23.155um 305.940um -22.855um
    paint poly
    box values 305.290um -23.335um 305.590um -22.775um
    paint metal1
    box values 305.360um -23.085um 305.520um -22.925um
    paint pc
    box values 305.340um -23.295um 305.540um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 307.180um -22.535um
    identify XMN6
    box values 307.180um -18.635um 307.480um -18.035um
    paint metal1
    box values 307.230um -18.335um 307.430um -18.135um
    paint via1
    box values 308.560um -18.635um 308.860um -18.035um
    paint metal1
    box values 308.610um -18.335um 308.810um -18.135um
    paint via1
    box values 307.520um -23.155um 308.520um -22.695um
    paint poly
    box values 307.520um -23.155um 308.520um -22.855um
    paint poly
    box values 307.870um -23.335um 308.170um -22.775um
    paint metal1
    box values 307.940um -23.085um 308.100um -22.925um
    paint pc
    box values 307.920um -23.295um 308.120um -23.095um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 309.740um -23.355um
    identify ptap_6
    box values 310.140um -22.805um 310.340um -22.605um
    paint via1
    # XRS body 30.060 3.525 90.060 4.025 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l60 90 child 0um 0um parent 30.060um 4.025um
    identify XRS
    box values 29.680um 3.675um 29.880um 3.875um
    paint via1
    box values 90.240um 3.675um 90.440um 3.875um
    paint via1
    # XR1 body 92.080 3.525 102.080 4.025 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l10 90 child 0um 0um parent 92.080um 4.025um
    identify XR1
    box values 91.700um 3.675um 91.900um 3.875um
    paint via1
    box values 102.260um 3.675um 102.460um 3.875um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 105.330um 4.565um
    identify ntap_VDD_1
    box values 105.730um 3.815um 105.930um 4.015um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 107.730um 5.825um
    identify XMP1
    box values 107.730um 3.325um 108.030um 3.925um
    paint metal1
    box values 107.780um 3.425um 107.980um 3.625um
    paint via1
    box values 109.110um 3.325um 109.410um 3.925um
    paint metal1
    box values 109.160um 3.425um 109.360um 3.625um
    paint via1
    box values 108.070um 5.985um 109.070um 6.445um
    paint poly
    box values 108.070um 6.145um 109.070um 6.445um
    paint poly
    box values 108.420um 6.065um 108.720um 6.625um
    paint metal1
    box values 108.490um 6.215um 108.650um 6.375um
    paint pc
    box values 108.470um 6.385um 108.670um 6.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 110.930um 5.825um
    identify XMP2
    box values 110.930um 3.325um 111.230um 3.925um
    paint metal1
    box values 110.980um 3.425um 111.180um 3.625um
    paint via1
    box values 112.310um 3.325um 112.610um 3.925um
    paint metal1
    box values 112.360um 3.425um 112.560um 3.625um
    paint via1
    box values 111.270um 5.985um 112.270um 6.445um
    paint poly
    box values 111.270um 6.145um 112.270um 6.445um
    paint poly
    box values 111.620um 6.065um 111.920um 6.625um
    paint metal1
    box values 111.690um 6.215um 111.850um 6.375um
    paint pc
    box values 111.670um 6.385um 111.870um 6.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 114.010um 4.565um
    identify ntap_VDD_2
    box values 114.410um 3.815um 114.610um 4.015um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w0p15_l20_ng1 v child 0um 0um parent 116.410um 4.105um
    identify XMS1
    box values 116.410um 3.325um 116.710um 3.925um
    paint metal1
    box values 116.460um 3.425um 116.660um 3.625um
    paint via1
    box values 136.850um 3.325um 137.150um 3.925um
    paint metal1
    box values 136.900um 3.425um 137.100um 3.625um
    paint via1
    box values 116.780um 4.190um 136.780um 4.725um
    paint poly
    box values 116.780um 4.425um 136.780um 4.725um
    paint poly
    box values 126.630um 4.345um 126.930um 4.905um
    paint metal1
    box values 126.700um 4.495um 126.860um 4.655um
    paint pc
    box values 126.680um 4.665um 126.880um 4.865um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 138.550um 4.565um
    identify ntap_VDD_3
    box values 138.950um 3.815um 139.150um 4.015um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 140.950um 5.825um
    identify XMP3_1
    box values 140.950um 3.325um 141.250um 3.925um
    paint metal1
    box values 141.000um 3.425um 141.200um 3.625um
    paint via1
    box values 142.330um 3.325um 142.630um 3.925um
    paint metal1
    box values 142.380um 3.425um 142.580um 3.625um
    paint via1
    box values 141.290um 5.985um 142.290um 6.445um
    paint poly
    box values 141.290um 6.145um 142.290um 6.445um
    paint poly
    box values 141.640um 6.065um 141.940um 6.625um
    paint metal1
    box values 141.710um 6.215um 141.870um 6.375um
    paint pc
    box values 141.690um 6.385um 141.890um 6.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 144.150um 5.825um
    identify XMP3_2
    box values 144.150um 3.325um 144.450um 3.925um
    paint metal1
    box values 144.200um 3.425um 144.400um 3.625um
    paint via1
    box values 145.530um 3.325um 145.830um 3.925um
    paint metal1
    box values 145.580um 3.425um 145.780um 3.625um
    paint via1
    box values 144.490um 5.985um 145.490um 6.445um
    paint poly
    box values 144.490um 6.145um 145.490um 6.445um
    paint poly
    box values 144.840um 6.065um 145.140um 6.625um
    paint metal1
    box values 144.910um 6.215um 145.070um 6.375um
    paint pc
    box values 144.890um 6.385um 145.090um 6.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 147.350um 5.825um
    identify XMP3_3
    box values 147.350um 3.325um 147.650um 3.925um
    paint metal1
    box values 147.400um 3.425um 147.600um 3.625um
    paint via1
    box values 148.730um 3.325um 149.030um 3.925um
    paint metal1
    box values 148.780um 3.425um 148.980um 3.625um
    paint via1
    box values 147.690um 5.985um 148.690um 6.445um
    paint poly
    box values 147.690um 6.145um 148.690um 6.445um
    paint poly
    box values 148.040um 6.065um 148.340um 6.625um
    paint metal1
    box values 148.110um 6.215um 148.270um 6.375um
    paint pc
    box values 148.090um 6.385um 148.290um 6.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w1p76_l1_ng1 v child 0um 0um parent 150.550um 5.585um
    identify XMP4
    box values 150.550um 3.325um 150.850um 3.925um
    paint metal1
    box values 150.600um 3.425um 150.800um 3.625um
    paint via1
    box values 151.930um 3.325um 152.230um 3.925um
    paint metal1
    box values 151.980um 3.425um 152.180um 3.625um
    paint via1
    box values 150.890um 5.745um 151.890um 6.205um
    paint poly
    box values 150.890um 5.905um 151.890um 6.205um
    paint poly
    box values 151.240um 5.825um 151.540um 6.385um
    paint metal1
    box values 151.310um 5.975um 151.470um 6.135um
    paint pc
    box values 151.290um 6.145um 151.490um 6.345um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 153.630um 4.565um
    identify ntap_VDD_4
    box values 154.030um 3.815um 154.230um 4.015um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 156.030um 5.825um
    identify XMP6
    box values 156.030um 3.325um 156.330um 3.925um
    paint metal1
    box values 156.080um 3.425um 156.280um 3.625um
    paint via1
    box values 157.410um 3.325um 157.710um 3.925um
    paint metal1
    box values 157.460um 3.425um 157.660um 3.625um
    paint via1
    box values 156.370um 5.985um 157.370um 6.445um
    paint poly
    box values 156.370um 6.145um 157.370um 6.445um
    paint poly
    box values 156.720um 6.065um 157.020um 6.625um
    paint metal1
    box values 156.790um 6.215um 156.950um 6.375um
    paint pc
    box values 156.770um 6.385um 156.970um 6.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 159.230um 5.825um
    identify XMP7
    box values 159.230um 3.325um 159.530um 3.925um
    paint metal1
    box values 159.280um 3.425um 159.480um 3.625um
    paint via1
    box values 160.610um 3.325um 160.910um 3.925um
    paint metal1
    box values 160.660um 3.425um 160.860um 3.625um
    paint via1
    box values 159.570um 5.985um 160.570um 6.445um
    paint poly
    box values 159.570um 6.145um 160.570um 6.445um
    paint poly
    box values 159.920um 6.065um 160.220um 6.625um
    paint metal1
    box values 159.990um 6.215um 160.150um 6.375um
    paint pc
    box values 159.970um 6.385um 160.170um 6.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 162.310um 4.565um
    identify ntap_VDD_5
    box values 162.710um 3.815um 162.910um 4.015um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 164.710um 18.825um
    identify XMP5_1
    box values 164.710um 3.325um 165.010um 3.925um
    paint metal1
    box values 164.760um 3.425um 164.960um 3.625um
    paint via1
    box values 166.090um 3.325um 166.390um 3.925um
    paint metal1
    box values 166.140um 3.425um 166.340um 3.625um
    paint via1
    box values 167.470um 3.325um 167.770um 3.925um
    paint metal1
    box values 167.520um 3.425um 167.720um 3.625um
    paint via1
    box values 168.850um 3.325um 169.150um 3.925um
    paint metal1
    box values 168.900um 3.425um 169.100um 3.625um
    paint via1
    box values 170.230um 3.325um 170.530um 3.925um
    paint metal1
    box values 170.280um 3.425um 170.480um 3.625um
    paint via1
    box values 165.050um 18.985um 166.050um 19.445um
    paint poly
    box values 166.430um 18.985um 167.430um 19.445um
    paint poly
    box values 167.810um 18.985um 168.810um 19.445um
    paint poly
    box values 169.190um 18.985um 170.190um 19.445um
    paint poly
    box values 165.050um 19.145um 170.190um 19.445um
    paint poly
    box values 167.470um 19.065um 167.770um 19.625um
    paint metal1
    box values 167.540um 19.215um 167.700um 19.375um
    paint pc
    box values 167.520um 19.385um 167.720um 19.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 171.930um 4.565um
    identify ntap_VDD_6
    box values 172.330um 3.815um 172.530um 4.015um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 174.330um 18.825um
    identify XMP5_2
    box values 174.330um 3.325um 174.630um 3.925um
    paint metal1
    box values 174.380um 3.425um 174.580um 3.625um
    paint via1
    box values 175.710um 3.325um 176.010um 3.925um
    paint metal1
    box values 175.760um 3.425um 175.960um 3.625um
    paint via1
    box values 177.090um 3.325um 177.390um 3.925um
    paint metal1
    box values 177.140um 3.425um 177.340um 3.625um
    paint via1
    box values 178.470um 3.325um 178.770um 3.925um
    paint metal1
    box values 178.520um 3.425um 178.720um 3.625um
    paint via1
    box values 179.850um 3.325um 180.150um 3.925um
    paint metal1
    box values 179.900um 3.425um 180.100um 3.625um
    paint via1
    box values 174.670um 18.985um 175.670um 19.445um
    paint poly
    box values 176.050um 18.985um 177.050um 19.445um
    paint poly
    box values 177.430um 18.985um 178.430um 19.445um
    paint poly
    box values 178.810um 18.985um 179.810um 19.445um
    paint poly
    box values 174.670um 19.145um 179.810um 19.445um
    paint poly
    box values 177.090um 19.065um 177.390um 19.625um
    paint metal1
    box values 177.160um 19.215um 177.320um 19.375um
    paint pc
    box values 177.140um 19.385um 177.340um 19.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 181.550um 4.565um
    identify ntap_VDD_7
    box values 181.950um 3.815um 182.150um 4.015um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 183.950um 18.825um
    identify XMP5_3
    box values 183.950um 3.325um 184.250um 3.925um
    paint metal1
    box values 184.000um 3.425um 184.200um 3.625um
    paint via1
    box values 185.330um 3.325um 185.630um 3.925um
    paint metal1
    box values 185.380um 3.425um 185.580um 3.625um
    paint via1
    box values 186.710um 3.325um 187.010um 3.925um
    paint metal1
    box values 186.760um 3.425um 186.960um 3.625um
    paint via1
    box values 188.090um 3.325um 188.390um 3.925um
    paint metal1
    box values 188.140um 3.425um 188.340um 3.625um
    paint via1
    box values 189.470um 3.325um 189.770um 3.925um
    paint metal1
    box values 189.520um 3.425um 189.720um 3.625um
    paint via1
    box values 184.290um 18.985um 185.290um 19.445um
    paint poly
    box values 185.670um 18.985um 186.670um 19.445um
    paint poly
    box values 187.050um 18.985um 188.050um 19.445um
    paint poly
    box values 188.430um 18.985um 189.430um 19.445um
    paint poly
    box values 184.290um 19.145um 189.430um 19.445um
    paint poly
    box values 186.710um 19.065um 187.010um 19.625um
    paint metal1
    box values 186.780um 19.215um 186.940um 19.375um
    paint pc
    box values 186.760um 19.385um 186.960um 19.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 191.170um 4.565um
    identify ntap_VDD_8
    box values 191.570um 3.815um 191.770um 4.015um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 193.570um 18.825um
    identify XMP5_4
    box values 193.570um 3.325um 193.870um 3.925um
    paint metal1
    box values 193.620um 3.425um 193.820um 3.625um
    paint via1
    box values 194.950um 3.325um 195.250um 3.925um
    paint metal1
    box values 195.000um 3.425um 195.200um 3.625um
    paint via1
    box values 196.330um 3.325um 196.630um 3.925um
    paint metal1
    box values 196.380um 3.425um 196.580um 3.625um
    paint via1
    box values 197.710um 3.325um 198.010um 3.925um
    paint metal1
    box values 197.760um 3.425um 197.960um 3.625um
    paint via1
    box values 199.090um 3.325um 199.390um 3.925um
    paint metal1
    box values 199.140um 3.425um 199.340um 3.625um
    paint via1
    box values 193.910um 18.985um 194.910um 19.445um
    paint poly
    box values 195.290um 18.985um 196.290um 19.445um
    paint poly
    box values 196.670um 18.985um 197.670um 19.445um
    paint poly
    box values 198.050um 18.985um 199.050um 19.445um
    paint poly
    box values 193.910um 19.145um 199.050um 19.445um
    paint poly
    box values 196.330um 19.065um 196.630um 19.625um
    paint metal1
    box values 196.400um 19.215um 196.560um 19.375um
    paint pc
    box values 196.380um 19.385um 196.580um 19.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w40_l0p2_ng2 v child 0um 0um parent 200.910um 23.825um
    identify XMP8
    box values 200.910um 3.325um 201.210um 3.925um
    paint metal1
    box values 200.960um 3.425um 201.160um 3.625um
    paint via1
    box values 201.490um 3.325um 201.790um 3.925um
    paint metal1
    box values 201.540um 3.425um 201.740um 3.625um
    paint via1
    box values 202.070um 3.325um 202.370um 3.925um
    paint metal1
    box values 202.120um 3.425um 202.320um 3.625um
    paint via1
    box values 201.250um 23.985um 201.450um 24.445um
    paint poly
    box values 201.830um 23.985um 202.030um 24.445um
    paint poly
    box values 201.250um 24.145um 202.030um 24.445um
    paint poly
    box values 201.490um 24.065um 201.790um 24.625um
    paint metal1
    box values 201.560um 24.215um 201.720um 24.375um
    paint pc
    box values 201.540um 24.385um 201.740um 24.585um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 203.770um 4.565um
    identify ntap_VDD_9
    box values 204.170um 3.815um 204.370um 4.015um
    paint via1
    box values 105.090um 3.325um 205.010um 24.985um
    paint nwell

    # core_bias stubs and tracks
    box values 27.250um -24.585um 252.170um -24.185um
    paint metal3
    box values 241.970um -25.385um 316.120um -24.985um
    paint metal3
    box values 256.370um -24.585um 314.520um -24.185um
    paint metal3
    box values 285.890um -26.185um 318.520um -25.785um
    paint metal3
    box values 295.490um -26.985um 312.920um -26.585um
    paint metal3
    box values 300.650um -27.785um 319.320um -27.385um
    paint metal3
    box values 27.250um -15.475um 310.590um -15.075um
    paint metal3
    box values 29.430um -14.675um 319.320um -14.275um
    paint metal3
    box values 241.345um -13.875um 316.120um -13.475um
    paint metal3
    box values 257.060um -13.075um 314.520um -12.675um
    paint metal3
    box values 258.260um -12.275um 317.720um -11.875um
    paint metal3
    box values 259.640um -11.475um 315.320um -11.075um
    paint metal3
    box values 284.000um -10.675um 318.520um -10.275um
    paint metal3
    box values 289.160um -9.875um 305.100um -9.475um
    paint metal3
    box values 296.180um -9.075um 316.920um -8.675um
    paint metal3
    box values 301.340um -8.275um 313.720um -7.875um
    paint metal3
    box values 308.360um -9.875um 312.920um -9.475um
    paint metal3
    box values 27.250um 2.125um 288.570um 2.525um
    paint metal3
    box values 29.430um 1.325um 317.720um 1.725um
    paint metal3
    box values 91.450um 0.525um 316.120um 0.925um
    paint metal3
    box values 102.010um -0.275um 319.320um 0.125um
    paint metal3
    box values 105.480um -1.075um 263.370um -0.675um
    paint metal3
    box values 108.910um -1.875um 314.520um -1.475um
    paint metal3
    box values 112.110um -2.675um 315.320um -2.275um
    paint metal3
    box values 136.650um -3.475um 318.520um -3.075um
    paint metal3
    box values 157.210um -4.275um 316.920um -3.875um
    paint metal3
    box values 160.410um -5.075um 313.720um -4.675um
    paint metal3
    box values 165.890um -5.875um 202.570um -5.475um
    paint metal3
    box values 201.290um -6.675um 312.920um -6.275um
    paint metal3
    box values 27.250um 25.785um 127.130um 26.185um
    paint metal3
    box values 108.220um 26.585um 315.320um 26.985um
    paint metal3
    box values 156.520um 25.785um 316.920um 26.185um
    paint metal3
    box values 201.290um 27.385um 313.720um 27.785um
    paint metal3
    box values 29.630um -23.085um 29.930um -14.275um
    paint metal2
    box values 29.680um -14.575um 29.880um -14.375um
    paint via2
    box values 230.190um -23.085um 230.490um -15.075um
    paint metal2
    box values 230.240um -15.375um 230.440um -15.175um
    paint via2
    box values 234.045um -18.405um 234.345um -15.075um
    paint metal2
    box values 234.095um -15.375um 234.295um -15.175um
    paint via2
    box values 235.170um -19.555um 235.470um -15.075um
    paint metal2
    box values 235.220um -15.375um 235.420um -15.175um
    paint via2
    box values 234.670um -24.585um 234.970um -21.555um
    paint metal2
    box values 234.720um -24.485um 234.920um -24.285um
    paint via2
    box values 236.670um -24.585um 236.970um -22.785um
    paint metal2
    box values 236.720um -24.485um 236.920um -24.285um
    paint via2
    box values 241.545um -18.405um 241.845um -13.475um
    paint metal2
    box values 241.595um -13.775um 241.795um -13.575um
    paint via2
    box values 242.670um -19.555um 242.970um -15.075um
    paint metal2
    box values 242.720um -15.375um 242.920um -15.175um
    paint via2
    box values 242.170um -25.385um 242.470um -21.555um
    paint metal2
    box values 242.220um -25.285um 242.420um -25.085um
    paint via2
    box values 244.170um -24.585um 244.470um -22.785um
    paint metal2
    box values 244.220um -24.485um 244.420um -24.285um
    paint via2
    box values 249.045um -18.405um 249.345um -15.075um
    paint metal2
    box values 249.095um -15.375um 249.295um -15.175um
    paint via2
    box values 250.170um -19.555um 250.470um -15.075um
    paint metal2
    box values 250.220um -15.375um 250.420um -15.175um
    paint via2
    box values 249.670um -24.585um 249.970um -21.555um
    paint metal2
    box values 249.720um -24.485um 249.920um -24.285um
    paint via2
    box values 251.670um -24.585um 251.970um -22.785um
    paint metal2
    box values 251.720um -24.485um 251.920um -24.285um
    paint via2
    box values 254.350um -22.855um 254.650um -15.075um
    paint metal2
    box values 254.400um -15.375um 254.600um -15.175um
    paint via2
    box values 255.880um -18.385um 256.180um -15.075um
    paint metal2
    box values 255.930um -15.375um 256.130um -15.175um
    paint via2
    box values 257.260um -18.385um 257.560um -12.675um
    paint metal2
    box values 257.310um -12.975um 257.510um -12.775um
    paint via2
    box values 256.570um -24.585um 256.870um -23.045um
    paint metal2
    box values 256.620um -24.485um 256.820um -24.285um
    paint via2
    box values 258.460um -18.385um 258.760um -11.875um
    paint metal2
    box values 258.510um -12.175um 258.710um -11.975um
    paint via2
    box values 259.840um -18.385um 260.140um -11.075um
    paint metal2
    box values 259.890um -11.375um 260.090um -11.175um
    paint via2
    box values 259.150um -24.585um 259.450um -23.045um
    paint metal2
    box values 259.200um -24.485um 259.400um -24.285um
    paint via2
    box values 261.040um -18.385um 261.340um -11.875um
    paint metal2
    box values 261.090um -12.175um 261.290um -11.975um
    paint via2
    box values 262.420um -18.385um 262.720um -11.075um
    paint metal2
    box values 262.470um -11.375um 262.670um -11.175um
    paint via2
    box values 261.730um -24.585um 262.030um -23.045um
    paint metal2
    box values 261.780um -24.485um 261.980um -24.285um
    paint via2
    box values 263.620um -18.385um 263.920um -11.875um
    paint metal2
    box values 263.670um -12.175um 263.870um -11.975um
    paint via2
    box values 265.000um -18.385um 265.300um -11.075um
    paint metal2
    box values 265.050um -11.375um 265.250um -11.175um
    paint via2
    box values 264.310um -24.585um 264.610um -23.045um
    paint metal2
    box values 264.360um -24.485um 264.560um -24.285um
    paint via2
    box values 266.530um -22.855um 266.830um -15.075um
    paint metal2
    box values 266.580um -15.375um 266.780um -15.175um
    paint via2
    box values 268.060um -18.385um 268.360um -11.875um
    paint metal2
    box values 268.110um -12.175um 268.310um -11.975um
    paint via2
    box values 269.440um -18.385um 269.740um -11.075um
    paint metal2
    box values 269.490um -11.375um 269.690um -11.175um
    paint via2
    box values 268.750um -24.585um 269.050um -23.045um
    paint metal2
    box values 268.800um -24.485um 269.000um -24.285um
    paint via2
    box values 270.640um -18.385um 270.940um -11.875um
    paint metal2
    box values 270.690um -12.175um 270.890um -11.975um
    paint via2
    box values 272.020um -18.385um 272.320um -11.075um
    paint metal2
    box values 272.070um -11.375um 272.270um -11.175um
    paint via2
    box values 271.330um -24.585um 271.630um -23.045um
    paint metal2
    box values 271.380um -24.485um 271.580um -24.285um
    paint via2
    box values 273.220um -18.385um 273.520um -11.875um
    paint metal2
    box values 273.270um -12.175um 273.470um -11.975um
    paint via2
    box values 274.600um -18.385um 274.900um -11.075um
    paint metal2
    box values 274.650um -11.375um 274.850um -11.175um
    paint via2
    box values 273.910um -24.585um 274.210um -23.045um
    paint metal2
    box values 273.960um -24.485um 274.160um -24.285um
    paint via2
    box values 275.800um -18.385um 276.100um -11.875um
    paint metal2
    box values 275.850um -12.175um 276.050um -11.975um
    paint via2
    box values 277.180um -18.385um 277.480um -11.075um
    paint metal2
    box values 277.230um -11.375um 277.430um -11.175um
    paint via2
    box values 276.490um -24.585um 276.790um -23.045um
    paint metal2
    box values 276.540um -24.485um 276.740um -24.285um
    paint via2
    box values 278.710um -22.855um 279.010um -15.075um
    paint metal2
    box values 278.760um -15.375um 278.960um -15.175um
    paint via2
    box values 280.240um -18.385um 280.540um -11.875um
    paint metal2
    box values 280.290um -12.175um 280.490um -11.975um
    paint via2
    box values 281.620um -18.385um 281.920um -11.075um
    paint metal2
    box values 281.670um -11.375um 281.870um -11.175um
    paint via2
    box values 280.930um -24.585um 281.230um -23.045um
    paint metal2
    box values 280.980um -24.485um 281.180um -24.285um
    paint via2
    box values 282.820um -18.385um 283.120um -15.075um
    paint metal2
    box values 282.870um -15.375um 283.070um -15.175um
    paint via2
    box values 284.200um -18.385um 284.500um -10.275um
    paint metal2
    box values 284.250um -10.575um 284.450um -10.375um
    paint via2
    box values 283.510um -24.585um 283.810um -23.045um
    paint metal2
    box values 283.560um -24.485um 283.760um -24.285um
    paint via2
    box values 285.400um -21.885um 285.700um -12.675um
    paint metal2
    box values 285.450um -12.975um 285.650um -12.775um
    paint via2
    box values 286.780um -21.885um 287.080um -11.075um
    paint metal2
    box values 286.830um -11.375um 287.030um -11.175um
    paint via2
    box values 286.090um -26.185um 286.390um -23.045um
    paint metal2
    box values 286.140um -26.085um 286.340um -25.885um
    paint via2
    box values 287.980um -18.385um 288.280um -15.075um
    paint metal2
    box values 288.030um -15.375um 288.230um -15.175um
    paint via2
    box values 289.360um -18.385um 289.660um -9.475um
    paint metal2
    box values 289.410um -9.775um 289.610um -9.575um
    paint via2
    box values 288.670um -24.585um 288.970um -23.045um
    paint metal2
    box values 288.720um -24.485um 288.920um -24.285um
    paint via2
    box values 290.890um -22.855um 291.190um -15.075um
    paint metal2
    box values 290.940um -15.375um 291.140um -15.175um
    paint via2
    box values 292.420um -18.385um 292.720um -15.075um
    paint metal2
    box values 292.470um -15.375um 292.670um -15.175um
    paint via2
    box values 293.800um -18.385um 294.100um -9.475um
    paint metal2
    box values 293.850um -9.775um 294.050um -9.575um
    paint via2
    box values 293.110um -24.585um 293.410um -23.045um
    paint metal2
    box values 293.160um -24.485um 293.360um -24.285um
    paint via2
    box values 295.000um -18.385um 295.300um -9.475um
    paint metal2
    box values 295.050um -9.775um 295.250um -9.575um
    paint via2
    box values 296.380um -18.385um 296.680um -8.675um
    paint metal2
    box values 296.430um -8.975um 296.630um -8.775um
    paint via2
    box values 295.690um -26.985um 295.990um -23.045um
    paint metal2
    box values 295.740um -26.885um 295.940um -26.685um
    paint via2
    box values 297.580um -18.385um 297.880um -9.475um
    paint metal2
    box values 297.630um -9.775um 297.830um -9.575um
    paint via2
    box values 298.960um -18.385um 299.260um -8.675um
    paint metal2
    box values 299.010um -8.975um 299.210um -8.775um
    paint via2
    box values 298.270um -26.985um 298.570um -23.045um
    paint metal2
    box values 298.320um -26.885um 298.520um -26.685um
    paint via2
    box values 300.160um -18.385um 300.460um -9.475um
    paint metal2
    box values 300.210um -9.775um 300.410um -9.575um
    paint via2
    box values 301.540um -18.385um 301.840um -7.875um
    paint metal2
    box values 301.590um -8.175um 301.790um -7.975um
    paint via2
    box values 300.850um -27.785um 301.150um -23.045um
    paint metal2
    box values 300.900um -27.685um 301.100um -27.485um
    paint via2
    box values 303.070um -22.855um 303.370um -15.075um
    paint metal2
    box values 303.120um -15.375um 303.320um -15.175um
    paint via2
    box values 304.600um -18.385um 304.900um -9.475um
    paint metal2
    box values 304.650um -9.775um 304.850um -9.575um
    paint via2
    box values 305.980um -18.385um 306.280um -7.875um
    paint metal2
    box values 306.030um -8.175um 306.230um -7.975um
    paint via2
    box values 305.290um -27.785um 305.590um -23.045um
    paint metal2
    box values 305.340um -27.685um 305.540um -27.485um
    paint via2
    box values 307.180um -18.385um 307.480um -15.075um
    paint metal2
    box values 307.230um -15.375um 307.430um -15.175um
    paint via2
    box values 308.560um -18.385um 308.860um -9.475um
    paint metal2
    box values 308.610um -9.775um 308.810um -9.575um
    paint via2
    box values 307.870um -24.585um 308.170um -23.045um
    paint metal2
    box values 307.920um -24.485um 308.120um -24.285um
    paint via2
    box values 310.090um -22.855um 310.390um -15.075um
    paint metal2
    box values 310.140um -15.375um 310.340um -15.175um
    paint via2
    box values 29.630um 1.325um 29.930um 3.925um
    paint metal2
    box values 29.680um 1.425um 29.880um 1.625um
    paint via2
    box values 90.190um 2.125um 90.490um 3.925um
    paint metal2
    box values 90.240um 2.225um 90.440um 2.425um
    paint via2
    box values 91.650um 0.525um 91.950um 3.925um
    paint metal2
    box values 91.700um 0.625um 91.900um 0.825um
    paint via2
    box values 102.210um -0.275um 102.510um 3.925um
    paint metal2
    box values 102.260um -0.175um 102.460um 0.025um
    paint via2
    box values 105.680um -1.075um 105.980um 4.065um
    paint metal2
    box values 105.730um -0.975um 105.930um -0.775um
    paint via2
    box values 107.730um -1.075um 108.030um 3.675um
    paint metal2
    box values 107.780um -0.975um 107.980um -0.775um
    paint via2
    box values 109.110um -1.875um 109.410um 3.675um
    paint metal2
    box values 109.160um -1.775um 109.360um -1.575um
    paint via2
    box values 108.420um 6.335um 108.720um 26.985um
    paint metal2
    box values 108.470um 26.685um 108.670um 26.885um
    paint via2
    box values 110.930um -1.075um 111.230um 3.675um
    paint metal2
    box values 110.980um -0.975um 111.180um -0.775um
    paint via2
    box values 112.310um -2.675um 112.610um 3.675um
    paint metal2
    box values 112.360um -2.575um 112.560um -2.375um
    paint via2
    box values 111.620um 6.335um 111.920um 26.985um
    paint metal2
    box values 111.670um 26.685um 111.870um 26.885um
    paint via2
    box values 114.360um -1.075um 114.660um 4.065um
    paint metal2
    box values 114.410um -0.975um 114.610um -0.775um
    paint via2
    box values 116.410um -1.075um 116.710um 3.675um
    paint metal2
    box values 116.460um -0.975um 116.660um -0.775um
    paint via2
    box values 136.850um -3.475um 137.150um 3.675um
    paint metal2
    box values 136.900um -3.375um 137.100um -3.175um
    paint via2
    box values 126.630um 4.615um 126.930um 26.185um
    paint metal2
    box values 126.680um 25.885um 126.880um 26.085um
    paint via2
    box values 138.900um -1.075um 139.200um 4.065um
    paint metal2
    box values 138.950um -0.975um 139.150um -0.775um
    paint via2
    box values 140.950um -1.075um 141.250um 3.675um
    paint metal2
    box values 141.000um -0.975um 141.200um -0.775um
    paint via2
    box values 142.330um 0.525um 142.630um 3.675um
    paint metal2
    box values 142.380um 0.625um 142.580um 0.825um
    paint via2
    box values 141.640um 6.335um 141.940um 26.985um
    paint metal2
    box values 141.690um 26.685um 141.890um 26.885um
    paint via2
    box values 144.150um -1.075um 144.450um 3.675um
    paint metal2
    box values 144.200um -0.975um 144.400um -0.775um
    paint via2
    box values 145.530um 0.525um 145.830um 3.675um
    paint metal2
    box values 145.580um 0.625um 145.780um 0.825um
    paint via2
    box values 144.840um 6.335um 145.140um 26.985um
    paint metal2
    box values 144.890um 26.685um 145.090um 26.885um
    paint via2
    box values 147.350um -1.075um 147.650um 3.675um
    paint metal2
    box values 147.400um -0.975um 147.600um -0.775um
    paint via2
    box values 148.730um 0.525um 149.030um 3.675um
    paint metal2
    box values 148.780um 0.625um 148.980um 0.825um
    paint via2
    box values 148.040um 6.335um 148.340um 26.985um
    paint metal2
    box values 148.090um 26.685um 148.290um 26.885um
    paint via2
    box values 150.550um -1.075um 150.850um 3.675um
    paint metal2
    box values 150.600um -0.975um 150.800um -0.775um
    paint via2
    box values 151.930um -0.275um 152.230um 3.675um
    paint metal2
    box values 151.980um -0.175um 152.180um 0.025um
    paint via2
    box values 151.240um 6.095um 151.540um 26.985um
    paint metal2
    box values 151.290um 26.685um 151.490um 26.885um
    paint via2
    box values 153.980um -1.075um 154.280um 4.065um
    paint metal2
    box values 154.030um -0.975um 154.230um -0.775um
    paint via2
    box values 156.030um -1.075um 156.330um 3.675um
    paint metal2
    box values 156.080um -0.975um 156.280um -0.775um
    paint via2
    box values 157.410um -4.275um 157.710um 3.675um
    paint metal2
    box values 157.460um -4.175um 157.660um -3.975um
    paint via2
    box values 156.720um 6.335um 157.020um 26.185um
    paint metal2
    box values 156.770um 25.885um 156.970um 26.085um
    paint via2
    box values 159.230um -1.075um 159.530um 3.675um
    paint metal2
    box values 159.280um -0.975um 159.480um -0.775um
    paint via2
    box values 160.610um -5.075um 160.910um 3.675um
    paint metal2
    box values 160.660um -4.975um 160.860um -4.775um
    paint via2
    box values 159.920um 6.335um 160.220um 26.185um
    paint metal2
    box values 159.970um 25.885um 160.170um 26.085um
    paint via2
    box values 162.660um -1.075um 162.960um 4.065um
    paint metal2
    box values 162.710um -0.975um 162.910um -0.775um
    paint via2
    box values 164.710um -1.075um 165.010um 3.675um
    paint metal2
    box values 164.760um -0.975um 164.960um -0.775um
    paint via2
    box values 166.090um -5.875um 166.390um 3.675um
    paint metal2
    box values 166.140um -5.775um 166.340um -5.575um
    paint via2
    box values 167.470um -1.075um 167.770um 3.675um
    paint metal2
    box values 167.520um -0.975um 167.720um -0.775um
    paint via2
    box values 168.850um -5.875um 169.150um 3.675um
    paint metal2
    box values 168.900um -5.775um 169.100um -5.575um
    paint via2
    box values 170.230um -1.075um 170.530um 3.675um
    paint metal2
    box values 170.280um -0.975um 170.480um -0.775um
    paint via2
    box values 167.470um 19.335um 167.770um 26.985um
    paint metal2
    box values 167.520um 26.685um 167.720um 26.885um
    paint via2
    box values 172.280um -1.075um 172.580um 4.065um
    paint metal2
    box values 172.330um -0.975um 172.530um -0.775um
    paint via2
    box values 174.330um -1.075um 174.630um 3.675um
    paint metal2
    box values 174.380um -0.975um 174.580um -0.775um
    paint via2
    box values 175.710um -5.875um 176.010um 3.675um
    paint metal2
    box values 175.760um -5.775um 175.960um -5.575um
    paint via2
    box values 177.090um -1.075um 177.390um 3.675um
    paint metal2
    box values 177.140um -0.975um 177.340um -0.775um
    paint via2
    box values 178.470um -5.875um 178.770um 3.675um
    paint metal2
    box values 178.520um -5.775um 178.720um -5.575um
    paint via2
    box values 179.850um -1.075um 180.150um 3.675um
    paint metal2
    box values 179.900um -0.975um 180.100um -0.775um
    paint via2
    box values 177.090um 19.335um 177.390um 26.985um
    paint metal2
    box values 177.140um 26.685um 177.340um 26.885um
    paint via2
    box values 181.900um -1.075um 182.200um 4.065um
    paint metal2
    box values 181.950um -0.975um 182.150um -0.775um
    paint via2
    box values 183.950um -1.075um 184.250um 3.675um
    paint metal2
    box values 184.000um -0.975um 184.200um -0.775um
    paint via2
    box values 185.330um -5.875um 185.630um 3.675um
    paint metal2
    box values 185.380um -5.775um 185.580um -5.575um
    paint via2
    box values 186.710um -1.075um 187.010um 3.675um
    paint metal2
    box values 186.760um -0.975um 186.960um -0.775um
    paint via2
    box values 188.090um -5.875um 188.390um 3.675um
    paint metal2
    box values 188.140um -5.775um 188.340um -5.575um
    paint via2
    box values 189.470um -1.075um 189.770um 3.675um
    paint metal2
    box values 189.520um -0.975um 189.720um -0.775um
    paint via2
    box values 186.710um 19.335um 187.010um 26.985um
    paint metal2
    box values 186.760um 26.685um 186.960um 26.885um
    paint via2
    box values 191.520um -1.075um 191.820um 4.065um
    paint metal2
    box values 191.570um -0.975um 191.770um -0.775um
    paint via2
    box values 193.570um -1.075um 193.870um 3.675um
    paint metal2
    box values 193.620um -0.975um 193.820um -0.775um
    paint via2
    box values 194.950um -5.875um 195.250um 3.675um
    paint metal2
    box values 195.000um -5.775um 195.200um -5.575um
    paint via2
    box values 196.330um -1.075um 196.630um 3.675um
    paint metal2
    box values 196.380um -0.975um 196.580um -0.775um
    paint via2
    box values 197.710um -5.875um 198.010um 3.675um
    paint metal2
    box values 197.760um -5.775um 197.960um -5.575um
    paint via2
    box values 199.090um -1.075um 199.390um 3.675um
    paint metal2
    box values 199.140um -0.975um 199.340um -0.775um
    paint via2
    box values 196.330um 19.335um 196.630um 26.985um
    paint metal2
    box values 196.380um 26.685um 196.580um 26.885um
    paint via2
    box values 200.910um -5.875um 201.210um 3.675um
    paint metal2
    box values 200.960um -5.775um 201.160um -5.575um
    paint via2
    box values 201.490um -6.675um 201.790um 3.675um
    paint metal2
    box values 201.540um -6.575um 201.740um -6.375um
    paint via2
    box values 202.070um -5.875um 202.370um 3.675um
    paint metal2
    box values 202.120um -5.775um 202.320um -5.575um
    paint via2
    box values 201.490um 24.335um 201.790um 27.785um
    paint metal2
    box values 201.540um 27.485um 201.740um 27.685um
    paint via2
    box values 204.120um -1.075um 204.420um 4.065um
    paint metal2
    box values 204.170um -0.975um 204.370um -0.775um
    paint via2

    # jumpers
    box values 312.470um -26.885um 312.670um -26.685um
    paint via2
    box values 312.470um -9.775um 312.670um -9.575um
    paint via2
    box values 312.470um -6.575um 312.670um -6.375um
    paint via2
    box values 312.420um -26.985um 312.720um -6.275um
    paint metal2
    box values 313.270um -8.175um 313.470um -7.975um
    paint via2
    box values 313.270um -4.975um 313.470um -4.775um
    paint via2
    box values 313.270um 27.485um 313.470um 27.685um
    paint via2
    box values 313.220um -8.275um 313.520um 27.785um
    paint metal2
    box values 314.070um -24.485um 314.270um -24.285um
    paint via2
    box values 314.070um -12.975um 314.270um -12.775um
    paint via2
    box values 314.070um -1.775um 314.270um -1.575um
    paint via2
    box values 314.020um -24.585um 314.320um -1.475um
    paint metal2
    box values 314.870um -11.375um 315.070um -11.175um
    paint via2
    box values 314.870um -2.575um 315.070um -2.375um
    paint via2
    box values 314.870um 26.685um 315.070um 26.885um
    paint via2
    box values 314.820um -11.475um 315.120um 26.985um
    paint metal2
    box values 315.670um -25.285um 315.870um -25.085um
    paint via2
    box values 315.670um -13.775um 315.870um -13.575um
    paint via2
    box values 315.670um 0.625um 315.870um 0.825um
    paint via2
    box values 315.620um -25.385um 315.920um 0.925um
    paint metal2
    box values 316.470um -8.975um 316.670um -8.775um
    paint via2
    box values 316.470um -4.175um 316.670um -3.975um
    paint via2
    box values 316.470um 25.885um 316.670um 26.085um
    paint via2
    box values 316.420um -9.075um 316.720um 26.185um
    paint metal2
    box values 317.270um -12.175um 317.470um -11.975um
    paint via2
    box values 317.270um 1.425um 317.470um 1.625um
    paint via2
    box values 317.220um -12.275um 317.520um 1.725um
    paint metal2
    box values 318.070um -26.085um 318.270um -25.885um
    paint via2
    box values 318.070um -10.575um 318.270um -10.375um
    paint via2
    box values 318.070um -3.375um 318.270um -3.175um
    paint via2
    box values 318.020um -26.185um 318.320um -3.075um
    paint metal2
    box values 318.870um -27.685um 319.070um -27.485um
    paint via2
    box values 318.870um -14.575um 319.070um -14.375um
    paint via2
    box values 318.870um -0.175um 319.070um 0.025um
    paint via2
    box values 318.820um -27.785um 319.120um 0.125um
    paint metal2

    # substrate tap bar, VSS
    box values 27.450um -28.185um 28.050um 28.185um
    paint psd
    box values 27.450um -28.185um 28.050um 28.185um
    paint metal1
    box values 27.520um -28.115um 27.980um 28.115um
    paint psc
    box values 27.450um -24.585um 28.050um -24.185um
    paint metal2
    box values 27.650um -24.485um 27.850um -24.285um
    paint via1
    box values 27.650um -24.485um 27.850um -24.285um
    paint via2
    box values 27.450um -15.475um 28.050um -15.075um
    paint metal2
    box values 27.650um -15.375um 27.850um -15.175um
    paint via1
    box values 27.650um -15.375um 27.850um -15.175um
    paint via2
    box values 27.450um 2.125um 28.050um 2.525um
    paint metal2
    box values 27.650um 2.225um 27.850um 2.425um
    paint via1
    box values 27.650um 2.225um 27.850um 2.425um
    paint via2
    box values 27.450um 25.785um 28.050um 26.185um
    paint metal2
    box values 27.650um 25.885um 27.850um 26.085um
    paint via1
    box values 27.650um 25.885um 27.850um 26.085um
    paint via2

    # capacitors
    box values 0um 0um 0um 0um
    getcell cmim_w20_l20 child 0um 0um parent 263.970um -27.185um
    identify XCC
    box values 260.470um -9.585um 266.470um -7.785um
    paint metal6
    box values 260.870um -9.185um 261.870um -8.185um
    paint metal5
    box values 261.060um -8.995um 261.680um -8.375um
    paint via5
    box values 261.070um -8.985um 261.670um -4.575um
    paint metal4
    box values 261.270um -8.785um 261.470um -8.585um
    paint via4
    box values 261.270um -4.975um 261.470um -4.775um
    paint via3
    box values 262.370um -9.085um 263.470um -8.285um
    paint metal5
    box values 262.570um -8.985um 263.170um -0.575um
    paint metal4
    box values 262.770um -8.785um 262.970um -8.585um
    paint via4
    box values 262.770um -0.975um 262.970um -0.775um
    paint via3
    box values 0um 0um 0um 0um
    getcell cmim_w30_l30 child 0um 0um parent 289.170um -27.185um
    identify XCD
    box values 285.670um -7.375um 291.670um -5.575um
    paint metal6
    box values 286.070um -6.975um 287.070um -5.975um
    paint metal5
    box values 286.260um -6.785um 286.880um -6.165um
    paint via5
    box values 286.270um -6.775um 286.870um -6.175um
    paint metal4
    box values 286.470um -6.575um 286.670um -6.375um
    paint via4
    box values 286.470um -6.575um 286.670um -6.375um
    paint via3
    box values 287.570um 0.915um 288.670um 1.715um
    paint metal5
    box values 287.770um 1.015um 288.370um 2.625um
    paint metal4
    box values 287.970um 1.215um 288.170um 1.415um
    paint via4
    box values 287.970um 2.225um 288.170um 2.425um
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
    box values -11.675um 0.500um -11.075um 0.900um
    label LOP c metal3
    port make 3
    box values -11.675um -0.900um -11.075um -0.500um
    label LOM c metal3
    port make 4
    box values 201.590um -6.675um 202.190um -6.275um
    label VBIAS c metal3
    port make 7
    box values 105.780um -1.075um 106.380um -0.675um
    label VDD c metal3
    port make 8
    box values -0.500um 6.410um 0.500um 6.910um
    label VSS c metal1
    port make 9

    # outline and views
    box values -28.050um -28.385um 320.370um 28.385um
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
