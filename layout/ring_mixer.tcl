# made by bin/sizer views spec/ring_mixer.sizes
drc off
gds readonly true
gds flatten false

# Magic goes on after a failed command and ends with status 0, so every step runs inside one catch
proc draw {} {
    foreach kind {npn13G2_nx10 rppd_w0p5_l200 npn13G2_nx1 ptap1_1u nmos_w4_l1_ng1 nmos_w0p5_l1_ng1 rppd_w0p5_l60 rppd_w0p5_l10 ntap1_1u pmos_w2_l1_ng1 pmos_w0p15_l20_ng1 pmos_w1p76_l1_ng1 pmos_w100_l1_ng20 pmos_w40_l0p2_ng8 cmim_w20_l20 cmim_w30_l30} {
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
    # XR2 body 30.060 -15.685 230.060 -15.185 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l200 90 child 0um 0um parent 30.060um -15.185um
    identify XR2
    box values 29.680um -15.535um 29.880um -15.335um
    paint via1
    box values 230.240um -15.535um 230.440um -15.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 234.820um -12.555um
    identify XQD1
    box values 233.895um -11.535um 234.495um -10.355um
    paint metal1
    box values 234.095um -10.855um 234.295um -10.655um
    paint via1
    box values 234.670um -14.455um 234.970um -13.575um
    paint metal1
    box values 234.720um -14.305um 234.920um -14.105um
    paint via1
    box values 231.670um -15.685um 237.970um -15.185um
    paint psd
    box values 231.670um -15.685um 237.970um -15.185um
    paint metal1
    box values 231.740um -15.615um 237.900um -15.255um
    paint psc
    box values 236.720um -15.535um 236.920um -15.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 242.320um -12.555um
    identify XQR
    box values 241.395um -11.535um 241.995um -10.355um
    paint metal1
    box values 241.595um -10.855um 241.795um -10.655um
    paint via1
    box values 242.170um -14.455um 242.470um -13.575um
    paint metal1
    box values 242.220um -14.305um 242.420um -14.105um
    paint via1
    box values 239.170um -15.685um 245.470um -15.185um
    paint psd
    box values 239.170um -15.685um 245.470um -15.185um
    paint metal1
    box values 239.240um -15.615um 245.400um -15.255um
    paint psc
    box values 244.220um -15.535um 244.420um -15.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 249.820um -12.555um
    identify XQD2
    box values 248.895um -11.535um 249.495um -10.355um
    paint metal1
    box values 249.095um -10.855um 249.295um -10.655um
    paint via1
    box values 249.670um -14.455um 249.970um -13.575um
    paint metal1
    box values 249.720um -14.305um 249.920um -14.105um
    paint via1
    box values 246.670um -15.685um 252.970um -15.185um
    paint psd
    box values 246.670um -15.685um 252.970um -15.185um
    paint metal1
    box values 246.740um -15.615um 252.900um -15.255um
    paint psc
    box values 251.720um -15.535um 251.920um -15.335um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 254.000um -15.855um
    identify ptap_1
    box values 254.400um -15.305um 254.600um -15.105um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 255.880um -15.035um
    identify XMN1
    box values 255.880um -11.135um 256.180um -10.535um
    paint metal1
    box values 255.930um -10.835um 256.130um -10.635um
    paint via1
    box values 257.260um -11.135um 257.560um -10.535um
    paint metal1
    box values 257.310um -10.835um 257.510um -10.635um
    paint via1
    box values 256.220um -15.655um 257.220um -15.195um
    paint poly
    box values 256.220um -15.655um 257.220um -15.355um
    paint poly
    box values 256.570um -15.835um 256.870um -15.275um
    paint metal1
    box values 256.640um -15.585um 256.800um -15.425um
    paint pc
    box values 256.620um -15.795um 256.820um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 258.460um -15.035um
    identify XMN2_1
    box values 258.460um -11.135um 258.760um -10.535um
    paint metal1
    box values 258.510um -10.835um 258.710um -10.635um
    paint via1
    box values 259.840um -11.135um 260.140um -10.535um
    paint metal1
    box values 259.890um -10.835um 260.090um -10.635um
    paint via1
    box values 258.800um -15.655um 259.800um -15.195um
    paint poly
    box values 258.800um -15.655um 259.800um -15.355um
    paint poly
    box values 259.150um -15.835um 259.450um -15.275um
    paint metal1
    box values 259.220um -15.585um 259.380um -15.425um
    paint pc
    box values 259.200um -15.795um 259.400um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 261.040um -15.035um
    identify XMN2_2
    box values 261.040um -11.135um 261.340um -10.535um
    paint metal1
    box values 261.090um -10.835um 261.290um -10.635um
    paint via1
    box values 262.420um -11.135um 262.720um -10.535um
    paint metal1
    box values 262.470um -10.835um 262.670um -10.635um
    paint via1
    box values 261.380um -15.655um 262.380um -15.195um
    paint poly
    box values 261.380um -15.655um 262.380um -15.355um
    paint poly
    box values 261.730um -15.835um 262.030um -15.275um
    paint metal1
    box values 261.800um -15.585um 261.960um -15.425um
    paint pc
    box values 261.780um -15.795um 261.980um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 263.620um -15.035um
    identify XMN2_3
    box values 263.620um -11.135um 263.920um -10.535um
    paint metal1
    box values 263.670um -10.835um 263.870um -10.635um
    paint via1
    box values 265.000um -11.135um 265.300um -10.535um
    paint metal1
    box values 265.050um -10.835um 265.250um -10.635um
    paint via1
    box values 263.960um -15.655um 264.960um -15.195um
    paint poly
    box values 263.960um -15.655um 264.960um -15.355um
    paint poly
    box values 264.310um -15.835um 264.610um -15.275um
    paint metal1
    box values 264.380um -15.585um 264.540um -15.425um
    paint pc
    box values 264.360um -15.795um 264.560um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 266.180um -15.855um
    identify ptap_2
    box values 266.580um -15.305um 266.780um -15.105um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 268.060um -15.035um
    identify XMN2_4
    box values 268.060um -11.135um 268.360um -10.535um
    paint metal1
    box values 268.110um -10.835um 268.310um -10.635um
    paint via1
    box values 269.440um -11.135um 269.740um -10.535um
    paint metal1
    box values 269.490um -10.835um 269.690um -10.635um
    paint via1
    box values 268.400um -15.655um 269.400um -15.195um
    paint poly
    box values 268.400um -15.655um 269.400um -15.355um
    paint poly
    box values 268.750um -15.835um 269.050um -15.275um
    paint metal1
    box values 268.820um -15.585um 268.980um -15.425um
    paint pc
    box values 268.800um -15.795um 269.000um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 270.640um -15.035um
    identify XMN2_5
    box values 270.640um -11.135um 270.940um -10.535um
    paint metal1
    box values 270.690um -10.835um 270.890um -10.635um
    paint via1
    box values 272.020um -11.135um 272.320um -10.535um
    paint metal1
    box values 272.070um -10.835um 272.270um -10.635um
    paint via1
    box values 270.980um -15.655um 271.980um -15.195um
    paint poly
    box values 270.980um -15.655um 271.980um -15.355um
    paint poly
    box values 271.330um -15.835um 271.630um -15.275um
    paint metal1
    box values 271.400um -15.585um 271.560um -15.425um
    paint pc
    box values 271.380um -15.795um 271.580um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 273.220um -15.035um
    identify XMN2_6
    box values 273.220um -11.135um 273.520um -10.535um
    paint metal1
    box values 273.270um -10.835um 273.470um -10.635um
    paint via1
    box values 274.600um -11.135um 274.900um -10.535um
    paint metal1
    box values 274.650um -10.835um 274.850um -10.635um
    paint via1
    box values 273.560um -15.655um 274.560um -15.195um
    paint poly
    box values 273.560um -15.655um 274.560um -15.355um
    paint poly
    box values 273.910um -15.835um 274.210um -15.275um
    paint metal1
    box values 273.980um -15.585um 274.140um -15.425um
    paint pc
    box values 273.960um -15.795um 274.160um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 275.800um -15.035um
    identify XMN2_7
    box values 275.800um -11.135um 276.100um -10.535um
    paint metal1
    box values 275.850um -10.835um 276.050um -10.635um
    paint via1
    box values 277.180um -11.135um 277.480um -10.535um
    paint metal1
    box values 277.230um -10.835um 277.430um -10.635um
    paint via1
    box values 276.140um -15.655um 277.140um -15.195um
    paint poly
    box values 276.140um -15.655um 277.140um -15.355um
    paint poly
    box values 276.490um -15.835um 276.790um -15.275um
    paint metal1
    box values 276.560um -15.585um 276.720um -15.425um
    paint pc
    box values 276.540um -15.795um 276.740um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 278.360um -15.855um
    identify ptap_3
    box values 278.760um -15.305um 278.960um -15.105um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 280.240um -15.035um
    identify XMN2_8
    box values 280.240um -11.135um 280.540um -10.535um
    paint metal1
    box values 280.290um -10.835um 280.490um -10.635um
    paint via1
    box values 281.620um -11.135um 281.920um -10.535um
    paint metal1
    box values 281.670um -10.835um 281.870um -10.635um
    paint via1
    box values 280.580um -15.655um 281.580um -15.195um
    paint poly
    box values 280.580um -15.655um 281.580um -15.355um
    paint poly
    box values 280.930um -15.835um 281.230um -15.275um
    paint metal1
    box values 281.000um -15.585um 281.160um -15.425um
    paint pc
    box values 280.980um -15.795um 281.180um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 282.820um -15.035um
    identify XMS2
    box values 282.820um -11.135um 283.120um -10.535um
    paint metal1
    box values 282.870um -10.835um 283.070um -10.635um
    paint via1
    box values 284.200um -11.135um 284.500um -10.535um
    paint metal1
    box values 284.250um -10.835um 284.450um -10.635um
    paint via1
    box values 283.160um -15.655um 284.160um -15.195um
    paint poly
    box values 283.160um -15.655um 284.160um -15.355um
    paint poly
    box values 283.510um -15.835um 283.810um -15.275um
    paint metal1
    box values 283.580um -15.585um 283.740um -15.425um
    paint pc
    box values 283.560um -15.795um 283.760um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w0p5_l1_ng1 child 0um 0um parent 285.400um -15.035um
    identify XMS3
    box values 285.400um -14.635um 285.700um -14.035um
    paint metal1
    box values 285.450um -14.335um 285.650um -14.135um
    paint via1
    box values 286.780um -14.635um 287.080um -14.035um
    paint metal1
    box values 286.830um -14.335um 287.030um -14.135um
    paint via1
    box values 285.740um -15.655um 286.740um -15.195um
    paint poly
    box values 285.740um -15.655um 286.740um -15.355um
    paint poly
    box values 286.090um -15.835um 286.390um -15.275um
    paint metal1
    box values 286.160um -15.585um 286.320um -15.425um
    paint pc
    box values 286.140um -15.795um 286.340um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 287.980um -15.035um
    identify XMN3_1
    box values 287.980um -11.135um 288.280um -10.535um
    paint metal1
    box values 288.030um -10.835um 288.230um -10.635um
    paint via1
    box values 289.360um -11.135um 289.660um -10.535um
    paint metal1
    box values 289.410um -10.835um 289.610um -10.635um
    paint via1
    box values 288.320um -15.655um 289.320um -15.195um
    paint poly
    box values 288.320um -15.655um 289.320um -15.355um
    paint poly
    box values 288.670um -15.835um 288.970um -15.275um
    paint metal1
    box values 288.740um -15.585um 288.900um -15.425um
    paint pc
    box values 288.720um -15.795um 288.920um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 290.540um -15.855um
    identify ptap_4
    box values 290.940um -15.305um 291.140um -15.105um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 292.420um -15.035um
    identify XMN3_2
    box values 292.420um -11.135um 292.720um -10.535um
    paint metal1
    box values 292.470um -10.835um 292.670um -10.635um
    paint via1
    box values 293.800um -11.135um 294.100um -10.535um
    paint metal1
    box values 293.850um -10.835um 294.050um -10.635um
    paint via1
    box values 292.760um -15.655um 293.760um -15.195um
    paint poly
    box values 292.760um -15.655um 293.760um -15.355um
    paint poly
    box values 293.110um -15.835um 293.410um -15.275um
    paint metal1
    box values 293.180um -15.585um 293.340um -15.425um
    paint pc
    box values 293.160um -15.795um 293.360um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 295.000um -15.035um
    identify XMN4_1
    box values 295.000um -11.135um 295.300um -10.535um
    paint metal1
    box values 295.050um -10.835um 295.250um -10.635um
    paint via1
    box values 296.380um -11.135um 296.680um -10.535um
    paint metal1
    box values 296.430um -10.835um 296.630um -10.635um
    paint via1
    box values 295.340um -15.655um 296.340um -15.195um
    paint poly
    box values 295.340um -15.655um 296.340um -15.355um
    paint poly
    box values 295.690um -15.835um 295.990um -15.275um
    paint metal1
    box values 295.760um -15.585um 295.920um -15.425um
    paint pc
    box values 295.740um -15.795um 295.940um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 297.580um -15.035um
    identify XMN4_2
    box values 297.580um -11.135um 297.880um -10.535um
    paint metal1
    box values 297.630um -10.835um 297.830um -10.635um
    paint via1
    box values 298.960um -11.135um 299.260um -10.535um
    paint metal1
    box values 299.010um -10.835um 299.210um -10.635um
    paint via1
    box values 297.920um -15.655um 298.920um -15.195um
    paint poly
    box values 297.920um -15.655um 298.920um -15.355um
    paint poly
    box values 298.270um -15.835um 298.570um -15.275um
    paint metal1
    box values 298.340um -15.585um 298.500um -15.425um
    paint pc
    box values 298.320um -15.795um 298.520um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 300.160um -15.035um
    identify XMN5_1
    box values 300.160um -11.135um 300.460um -10.535um
    paint metal1
    box values 300.210um -10.835um 300.410um -10.635um
    paint via1
    box values 301.540um -11.135um 301.840um -10.535um
    paint metal1
    box values 301.590um -10.835um 301.790um -10.635um
    paint via1
    box values 300.500um -15.655um 301.500um -15.195um
    paint poly
    box values 300.500um -15.655um 301.500um -15.355um
    paint poly
    box values 300.850um -15.835um 301.150um -15.275um
    paint metal1
    box values 300.920um -15.585um 301.080um -15.425um
    paint pc
    box values 300.900um -15.795um 301.100um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 302.720um -15.855um
    identify ptap_5
    box values 303.120um -15.305um 303.320um -15.105um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 304.600um -15.035um
    identify XMN5_2
    box values 304.600um -11.135um 304.900um -10.535um
    paint metal1
    box values 304.650um -10.835um 304.850um -10.635um
    paint via1
    box values 305.980um -11.135um 306.280um -10.535um
    paint metal1
    box values 306.030um -10.835um 306.230um -10.635um
    paint via1
    box values 304.940um -15.655um 305.940um -15.195um
    paint poly
    box values 304.940um -15.655um 305.940um -15.355um
    paint poly
    box values 305.290um -15.835um 305.590um -15.275um
    paint metal1
    box values 305.360um -15.585um 305.520um -15.425um
    paint pc
    box values 305.340um -15.795um 305.540um -15.595um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 307.160um -15.855um
    identify ptap_6
    box values 307.560um -15.305um 307.760um -15.105um
    paint via1
    # XRS body 30.060 11.025 90.060 11.525 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l60 90 child 0um 0um parent 30.060um 11.525um
    identify XRS
    box values 29.680um 11.175um 29.880um 11.375um
    paint via1
    box values 90.240um 11.175um 90.440um 11.375um
    paint via1
    # XR1 body 92.080 11.025 102.080 11.525 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l10 90 child 0um 0um parent 92.080um 11.525um
    identify XR1
    box values 91.700um 11.175um 91.900um 11.375um
    paint via1
    box values 102.260um 11.175um 102.460um 11.375um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 105.330um 12.065um
    identify ntap_VDD_1
    box values 105.730um 11.315um 105.930um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 107.730um 13.325um
    identify XMP1
    box values 107.730um 10.825um 108.030um 11.425um
    paint metal1
    box values 107.780um 10.925um 107.980um 11.125um
    paint via1
    box values 109.110um 10.825um 109.410um 11.425um
    paint metal1
    box values 109.160um 10.925um 109.360um 11.125um
    paint via1
    box values 108.070um 13.485um 109.070um 13.945um
    paint poly
    box values 108.070um 13.645um 109.070um 13.945um
    paint poly
    box values 108.420um 13.565um 108.720um 14.125um
    paint metal1
    box values 108.490um 13.715um 108.650um 13.875um
    paint pc
    box values 108.470um 13.885um 108.670um 14.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 110.930um 13.325um
    identify XMP2
    box values 110.930um 10.825um 111.230um 11.425um
    paint metal1
    box values 110.980um 10.925um 111.180um 11.125um
    paint via1
    box values 112.310um 10.825um 112.610um 11.425um
    paint metal1
    box values 112.360um 10.925um 112.560um 11.125um
    paint via1
    box values 111.270um 13.485um 112.270um 13.945um
    paint poly
    box values 111.270um 13.645um 112.270um 13.945um
    paint poly
    box values 111.620um 13.565um 111.920um 14.125um
    paint metal1
    box values 111.690um 13.715um 111.850um 13.875um
    paint pc
    box values 111.670um 13.885um 111.870um 14.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 114.010um 12.065um
    identify ntap_VDD_2
    box values 114.410um 11.315um 114.610um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w0p15_l20_ng1 v child 0um 0um parent 116.410um 11.605um
    identify XMS1
    box values 116.410um 10.825um 116.710um 11.425um
    paint metal1
    box values 116.460um 10.925um 116.660um 11.125um
    paint via1
    box values 136.850um 10.825um 137.150um 11.425um
    paint metal1
    box values 136.900um 10.925um 137.100um 11.125um
    paint via1
    box values 116.780um 11.690um 136.780um 12.225um
    paint poly
    box values 116.780um 11.925um 136.780um 12.225um
    paint poly
    box values 126.630um 11.845um 126.930um 12.405um
    paint metal1
    box values 126.700um 11.995um 126.860um 12.155um
    paint pc
    box values 126.680um 12.165um 126.880um 12.365um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 138.550um 12.065um
    identify ntap_VDD_3
    box values 138.950um 11.315um 139.150um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 140.950um 13.325um
    identify XMP3_1
    box values 140.950um 10.825um 141.250um 11.425um
    paint metal1
    box values 141.000um 10.925um 141.200um 11.125um
    paint via1
    box values 142.330um 10.825um 142.630um 11.425um
    paint metal1
    box values 142.380um 10.925um 142.580um 11.125um
    paint via1
    box values 141.290um 13.485um 142.290um 13.945um
    paint poly
    box values 141.290um 13.645um 142.290um 13.945um
    paint poly
    box values 141.640um 13.565um 141.940um 14.125um
    paint metal1
    box values 141.710um 13.715um 141.870um 13.875um
    paint pc
    box values 141.690um 13.885um 141.890um 14.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 144.150um 13.325um
    identify XMP3_2
    box values 144.150um 10.825um 144.450um 11.425um
    paint metal1
    box values 144.200um 10.925um 144.400um 11.125um
    paint via1
    box values 145.530um 10.825um 145.830um 11.425um
    paint metal1
    box values 145.580um 10.925um 145.780um 11.125um
    paint via1
    box values 144.490um 13.485um 145.490um 13.945um
    paint poly
    box values 144.490um 13.645um 145.490um 13.945um
    paint poly
    box values 144.840um 13.565um 145.140um 14.125um
    paint metal1
    box values 144.910um 13.715um 145.070um 13.875um
    paint pc
    box values 144.890um 13.885um 145.090um 14.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 147.350um 13.325um
    identify XMP3_3
    box values 147.350um 10.825um 147.650um 11.425um
    paint metal1
    box values 147.400um 10.925um 147.600um 11.125um
    paint via1
    box values 148.730um 10.825um 149.030um 11.425um
    paint metal1
    box values 148.780um 10.925um 148.980um 11.125um
    paint via1
    box values 147.690um 13.485um 148.690um 13.945um
    paint poly
    box values 147.690um 13.645um 148.690um 13.945um
    paint poly
    box values 148.040um 13.565um 148.340um 14.125um
    paint metal1
    box values 148.110um 13.715um 148.270um 13.875um
    paint pc
    box values 148.090um 13.885um 148.290um 14.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w1p76_l1_ng1 v child 0um 0um parent 150.550um 13.085um
    identify XMP4
    box values 150.550um 10.825um 150.850um 11.425um
    paint metal1
    box values 150.600um 10.925um 150.800um 11.125um
    paint via1
    box values 151.930um 10.825um 152.230um 11.425um
    paint metal1
    box values 151.980um 10.925um 152.180um 11.125um
    paint via1
    box values 150.890um 13.245um 151.890um 13.705um
    paint poly
    box values 150.890um 13.405um 151.890um 13.705um
    paint poly
    box values 151.240um 13.325um 151.540um 13.885um
    paint metal1
    box values 151.310um 13.475um 151.470um 13.635um
    paint pc
    box values 151.290um 13.645um 151.490um 13.845um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 153.630um 12.065um
    identify ntap_VDD_4
    box values 154.030um 11.315um 154.230um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 156.030um 13.325um
    identify XMP6
    box values 156.030um 10.825um 156.330um 11.425um
    paint metal1
    box values 156.080um 10.925um 156.280um 11.125um
    paint via1
    box values 157.410um 10.825um 157.710um 11.425um
    paint metal1
    box values 157.460um 10.925um 157.660um 11.125um
    paint via1
    box values 156.370um 13.485um 157.370um 13.945um
    paint poly
    box values 156.370um 13.645um 157.370um 13.945um
    paint poly
    box values 156.720um 13.565um 157.020um 14.125um
    paint metal1
    box values 156.790um 13.715um 156.950um 13.875um
    paint pc
    box values 156.770um 13.885um 156.970um 14.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 159.230um 13.325um
    identify XMP7
    box values 159.230um 10.825um 159.530um 11.425um
    paint metal1
    box values 159.280um 10.925um 159.480um 11.125um
    paint via1
    box values 160.610um 10.825um 160.910um 11.425um
    paint metal1
    box values 160.660um 10.925um 160.860um 11.125um
    paint via1
    box values 159.570um 13.485um 160.570um 13.945um
    paint poly
    box values 159.570um 13.645um 160.570um 13.945um
    paint poly
    box values 159.920um 13.565um 160.220um 14.125um
    paint metal1
    box values 159.990um 13.715um 160.150um 13.875um
    paint pc
    box values 159.970um 13.885um 160.170um 14.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 162.310um 12.065um
    identify ntap_VDD_5
    box values 162.710um 11.315um 162.910um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w100_l1_ng20 v child 0um 0um parent 164.710um 16.325um
    identify XMP5_1
    box values 164.710um 10.825um 165.010um 11.425um
    paint metal1
    box values 164.760um 10.925um 164.960um 11.125um
    paint via1
    box values 166.090um 10.825um 166.390um 11.425um
    paint metal1
    box values 166.140um 10.925um 166.340um 11.125um
    paint via1
    box values 167.470um 10.825um 167.770um 11.425um
    paint metal1
    box values 167.520um 10.925um 167.720um 11.125um
    paint via1
    box values 168.850um 10.825um 169.150um 11.425um
    paint metal1
    box values 168.900um 10.925um 169.100um 11.125um
    paint via1
    box values 170.230um 10.825um 170.530um 11.425um
    paint metal1
    box values 170.280um 10.925um 170.480um 11.125um
    paint via1
    box values 171.610um 10.825um 171.910um 11.425um
    paint metal1
    box values 171.660um 10.925um 171.860um 11.125um
    paint via1
    box values 172.990um 10.825um 173.290um 11.425um
    paint metal1
    box values 173.040um 10.925um 173.240um 11.125um
    paint via1
    box values 174.370um 10.825um 174.670um 11.425um
    paint metal1
    box values 174.420um 10.925um 174.620um 11.125um
    paint via1
    box values 175.750um 10.825um 176.050um 11.425um
    paint metal1
    box values 175.800um 10.925um 176.000um 11.125um
    paint via1
    box values 177.130um 10.825um 177.430um 11.425um
    paint metal1
    box values 177.180um 10.925um 177.380um 11.125um
    paint via1
    box values 178.510um 10.825um 178.810um 11.425um
    paint metal1
    box values 178.560um 10.925um 178.760um 11.125um
    paint via1
    box values 179.890um 10.825um 180.190um 11.425um
    paint metal1
    box values 179.940um 10.925um 180.140um 11.125um
    paint via1
    box values 181.270um 10.825um 181.570um 11.425um
    paint metal1
    box values 181.320um 10.925um 181.520um 11.125um
    paint via1
    box values 182.650um 10.825um 182.950um 11.425um
    paint metal1
    box values 182.700um 10.925um 182.900um 11.125um
    paint via1
    box values 184.030um 10.825um 184.330um 11.425um
    paint metal1
    box values 184.080um 10.925um 184.280um 11.125um
    paint via1
    box values 185.410um 10.825um 185.710um 11.425um
    paint metal1
    box values 185.460um 10.925um 185.660um 11.125um
    paint via1
    box values 186.790um 10.825um 187.090um 11.425um
    paint metal1
    box values 186.840um 10.925um 187.040um 11.125um
    paint via1
    box values 188.170um 10.825um 188.470um 11.425um
    paint metal1
    box values 188.220um 10.925um 188.420um 11.125um
    paint via1
    box values 189.550um 10.825um 189.850um 11.425um
    paint metal1
    box values 189.600um 10.925um 189.800um 11.125um
    paint via1
    box values 190.930um 10.825um 191.230um 11.425um
    paint metal1
    box values 190.980um 10.925um 191.180um 11.125um
    paint via1
    box values 192.310um 10.825um 192.610um 11.425um
    paint metal1
    box values 192.360um 10.925um 192.560um 11.125um
    paint via1
    box values 165.050um 16.485um 166.050um 16.945um
    paint poly
    box values 166.430um 16.485um 167.430um 16.945um
    paint poly
    box values 167.810um 16.485um 168.810um 16.945um
    paint poly
    box values 169.190um 16.485um 170.190um 16.945um
    paint poly
    box values 170.570um 16.485um 171.570um 16.945um
    paint poly
    box values 171.950um 16.485um 172.950um 16.945um
    paint poly
    box values 173.330um 16.485um 174.330um 16.945um
    paint poly
    box values 174.710um 16.485um 175.710um 16.945um
    paint poly
    box values 176.090um 16.485um 177.090um 16.945um
    paint poly
    box values 177.470um 16.485um 178.470um 16.945um
    paint poly
    box values 178.850um 16.485um 179.850um 16.945um
    paint poly
    box values 180.230um 16.485um 181.230um 16.945um
    paint poly
    box values 181.610um 16.485um 182.610um 16.945um
    paint poly
    box values 182.990um 16.485um 183.990um 16.945um
    paint poly
    box values 184.370um 16.485um 185.370um 16.945um
    paint poly
    box values 185.750um 16.485um 186.750um 16.945um
    paint poly
    box values 187.130um 16.485um 188.130um 16.945um
    paint poly
    box values 188.510um 16.485um 189.510um 16.945um
    paint poly
    box values 189.890um 16.485um 190.890um 16.945um
    paint poly
    box values 191.270um 16.485um 192.270um 16.945um
    paint poly
    box values 165.050um 16.645um 192.270um 16.945um
    paint poly
    box values 178.510um 16.565um 178.810um 17.125um
    paint metal1
    box values 178.580um 16.715um 178.740um 16.875um
    paint pc
    box values 178.560um 16.885um 178.760um 17.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 194.010um 12.065um
    identify ntap_VDD_6
    box values 194.410um 11.315um 194.610um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w100_l1_ng20 v child 0um 0um parent 196.410um 16.325um
    identify XMP5_2
    box values 196.410um 10.825um 196.710um 11.425um
    paint metal1
    box values 196.460um 10.925um 196.660um 11.125um
    paint via1
    box values 197.790um 10.825um 198.090um 11.425um
    paint metal1
    box values 197.840um 10.925um 198.040um 11.125um
    paint via1
    box values 199.170um 10.825um 199.470um 11.425um
    paint metal1
    box values 199.220um 10.925um 199.420um 11.125um
    paint via1
    box values 200.550um 10.825um 200.850um 11.425um
    paint metal1
    box values 200.600um 10.925um 200.800um 11.125um
    paint via1
    box values 201.930um 10.825um 202.230um 11.425um
    paint metal1
    box values 201.980um 10.925um 202.180um 11.125um
    paint via1
    box values 203.310um 10.825um 203.610um 11.425um
    paint metal1
    box values 203.360um 10.925um 203.560um 11.125um
    paint via1
    box values 204.690um 10.825um 204.990um 11.425um
    paint metal1
    box values 204.740um 10.925um 204.940um 11.125um
    paint via1
    box values 206.070um 10.825um 206.370um 11.425um
    paint metal1
    box values 206.120um 10.925um 206.320um 11.125um
    paint via1
    box values 207.450um 10.825um 207.750um 11.425um
    paint metal1
    box values 207.500um 10.925um 207.700um 11.125um
    paint via1
    box values 208.830um 10.825um 209.130um 11.425um
    paint metal1
    box values 208.880um 10.925um 209.080um 11.125um
    paint via1
    box values 210.210um 10.825um 210.510um 11.425um
    paint metal1
    box values 210.260um 10.925um 210.460um 11.125um
    paint via1
    box values 211.590um 10.825um 211.890um 11.425um
    paint metal1
    box values 211.640um 10.925um 211.840um 11.125um
    paint via1
    box values 212.970um 10.825um 213.270um 11.425um
    paint metal1
    box values 213.020um 10.925um 213.220um 11.125um
    paint via1
    box values 214.350um 10.825um 214.650um 11.425um
    paint metal1
    box values 214.400um 10.925um 214.600um 11.125um
    paint via1
    box values 215.730um 10.825um 216.030um 11.425um
    paint metal1
    box values 215.780um 10.925um 215.980um 11.125um
    paint via1
    box values 217.110um 10.825um 217.410um 11.425um
    paint metal1
    box values 217.160um 10.925um 217.360um 11.125um
    paint via1
    box values 218.490um 10.825um 218.790um 11.425um
    paint metal1
    box values 218.540um 10.925um 218.740um 11.125um
    paint via1
    box values 219.870um 10.825um 220.170um 11.425um
    paint metal1
    box values 219.920um 10.925um 220.120um 11.125um
    paint via1
    box values 221.250um 10.825um 221.550um 11.425um
    paint metal1
    box values 221.300um 10.925um 221.500um 11.125um
    paint via1
    box values 222.630um 10.825um 222.930um 11.425um
    paint metal1
    box values 222.680um 10.925um 222.880um 11.125um
    paint via1
    box values 224.010um 10.825um 224.310um 11.425um
    paint metal1
    box values 224.060um 10.925um 224.260um 11.125um
    paint via1
    box values 196.750um 16.485um 197.750um 16.945um
    paint poly
    box values 198.130um 16.485um 199.130um 16.945um
    paint poly
    box values 199.510um 16.485um 200.510um 16.945um
    paint poly
    box values 200.890um 16.485um 201.890um 16.945um
    paint poly
    box values 202.270um 16.485um 203.270um 16.945um
    paint poly
    box values 203.650um 16.485um 204.650um 16.945um
    paint poly
    box values 205.030um 16.485um 206.030um 16.945um
    paint poly
    box values 206.410um 16.485um 207.410um 16.945um
    paint poly
    box values 207.790um 16.485um 208.790um 16.945um
    paint poly
    box values 209.170um 16.485um 210.170um 16.945um
    paint poly
    box values 210.550um 16.485um 211.550um 16.945um
    paint poly
    box values 211.930um 16.485um 212.930um 16.945um
    paint poly
    box values 213.310um 16.485um 214.310um 16.945um
    paint poly
    box values 214.690um 16.485um 215.690um 16.945um
    paint poly
    box values 216.070um 16.485um 217.070um 16.945um
    paint poly
    box values 217.450um 16.485um 218.450um 16.945um
    paint poly
    box values 218.830um 16.485um 219.830um 16.945um
    paint poly
    box values 220.210um 16.485um 221.210um 16.945um
    paint poly
    box values 221.590um 16.485um 222.590um 16.945um
    paint poly
    box values 222.970um 16.485um 223.970um 16.945um
    paint poly
    box values 196.750um 16.645um 223.970um 16.945um
    paint poly
    box values 210.210um 16.565um 210.510um 17.125um
    paint metal1
    box values 210.280um 16.715um 210.440um 16.875um
    paint pc
    box values 210.260um 16.885um 210.460um 17.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 225.710um 12.065um
    identify ntap_VDD_7
    box values 226.110um 11.315um 226.310um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w100_l1_ng20 v child 0um 0um parent 228.110um 16.325um
    identify XMP5_3
    box values 228.110um 10.825um 228.410um 11.425um
    paint metal1
    box values 228.160um 10.925um 228.360um 11.125um
    paint via1
    box values 229.490um 10.825um 229.790um 11.425um
    paint metal1
    box values 229.540um 10.925um 229.740um 11.125um
    paint via1
    box values 230.870um 10.825um 231.170um 11.425um
    paint metal1
    box values 230.920um 10.925um 231.120um 11.125um
    paint via1
    box values 232.250um 10.825um 232.550um 11.425um
    paint metal1
    box values 232.300um 10.925um 232.500um 11.125um
    paint via1
    box values 233.630um 10.825um 233.930um 11.425um
    paint metal1
    box values 233.680um 10.925um 233.880um 11.125um
    paint via1
    box values 235.010um 10.825um 235.310um 11.425um
    paint metal1
    box values 235.060um 10.925um 235.260um 11.125um
    paint via1
    box values 236.390um 10.825um 236.690um 11.425um
    paint metal1
    box values 236.440um 10.925um 236.640um 11.125um
    paint via1
    box values 237.770um 10.825um 238.070um 11.425um
    paint metal1
    box values 237.820um 10.925um 238.020um 11.125um
    paint via1
    box values 239.150um 10.825um 239.450um 11.425um
    paint metal1
    box values 239.200um 10.925um 239.400um 11.125um
    paint via1
    box values 240.530um 10.825um 240.830um 11.425um
    paint metal1
    box values 240.580um 10.925um 240.780um 11.125um
    paint via1
    box values 241.910um 10.825um 242.210um 11.425um
    paint metal1
    box values 241.960um 10.925um 242.160um 11.125um
    paint via1
    box values 243.290um 10.825um 243.590um 11.425um
    paint metal1
    box values 243.340um 10.925um 243.540um 11.125um
    paint via1
    box values 244.670um 10.825um 244.970um 11.425um
    paint metal1
    box values 244.720um 10.925um 244.920um 11.125um
    paint via1
    box values 246.050um 10.825um 246.350um 11.425um
    paint metal1
    box values 246.100um 10.925um 246.300um 11.125um
    paint via1
    box values 247.430um 10.825um 247.730um 11.425um
    paint metal1
    box values 247.480um 10.925um 247.680um 11.125um
    paint via1
    box values 248.810um 10.825um 249.110um 11.425um
    paint metal1
    box values 248.860um 10.925um 249.060um 11.125um
    paint via1
    box values 250.190um 10.825um 250.490um 11.425um
    paint metal1
    box values 250.240um 10.925um 250.440um 11.125um
    paint via1
    box values 251.570um 10.825um 251.870um 11.425um
    paint metal1
    box values 251.620um 10.925um 251.820um 11.125um
    paint via1
    box values 252.950um 10.825um 253.250um 11.425um
    paint metal1
    box values 253.000um 10.925um 253.200um 11.125um
    paint via1
    box values 254.330um 10.825um 254.630um 11.425um
    paint metal1
    box values 254.380um 10.925um 254.580um 11.125um
    paint via1
    box values 255.710um 10.825um 256.010um 11.425um
    paint metal1
    box values 255.760um 10.925um 255.960um 11.125um
    paint via1
    box values 228.450um 16.485um 229.450um 16.945um
    paint poly
    box values 229.830um 16.485um 230.830um 16.945um
    paint poly
    box values 231.210um 16.485um 232.210um 16.945um
    paint poly
    box values 232.590um 16.485um 233.590um 16.945um
    paint poly
    box values 233.970um 16.485um 234.970um 16.945um
    paint poly
    box values 235.350um 16.485um 236.350um 16.945um
    paint poly
    box values 236.730um 16.485um 237.730um 16.945um
    paint poly
    box values 238.110um 16.485um 239.110um 16.945um
    paint poly
    box values 239.490um 16.485um 240.490um 16.945um
    paint poly
    box values 240.870um 16.485um 241.870um 16.945um
    paint poly
    box values 242.250um 16.485um 243.250um 16.945um
    paint poly
    box values 243.630um 16.485um 244.630um 16.945um
    paint poly
    box values 245.010um 16.485um 246.010um 16.945um
    paint poly
    box values 246.390um 16.485um 247.390um 16.945um
    paint poly
    box values 247.770um 16.485um 248.770um 16.945um
    paint poly
    box values 249.150um 16.485um 250.150um 16.945um
    paint poly
    box values 250.530um 16.485um 251.530um 16.945um
    paint poly
    box values 251.910um 16.485um 252.910um 16.945um
    paint poly
    box values 253.290um 16.485um 254.290um 16.945um
    paint poly
    box values 254.670um 16.485um 255.670um 16.945um
    paint poly
    box values 228.450um 16.645um 255.670um 16.945um
    paint poly
    box values 241.910um 16.565um 242.210um 17.125um
    paint metal1
    box values 241.980um 16.715um 242.140um 16.875um
    paint pc
    box values 241.960um 16.885um 242.160um 17.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 257.410um 12.065um
    identify ntap_VDD_8
    box values 257.810um 11.315um 258.010um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w100_l1_ng20 v child 0um 0um parent 259.810um 16.325um
    identify XMP5_4
    box values 259.810um 10.825um 260.110um 11.425um
    paint metal1
    box values 259.860um 10.925um 260.060um 11.125um
    paint via1
    box values 261.190um 10.825um 261.490um 11.425um
    paint metal1
    box values 261.240um 10.925um 261.440um 11.125um
    paint via1
    box values 262.570um 10.825um 262.870um 11.425um
    paint metal1
    box values 262.620um 10.925um 262.820um 11.125um
    paint via1
    box values 263.950um 10.825um 264.250um 11.425um
    paint metal1
    box values 264.000um 10.925um 264.200um 11.125um
    paint via1
    box values 265.330um 10.825um 265.630um 11.425um
    paint metal1
    box values 265.380um 10.925um 265.580um 11.125um
    paint via1
    box values 266.710um 10.825um 267.010um 11.425um
    paint metal1
    box values 266.760um 10.925um 266.960um 11.125um
    paint via1
    box values 268.090um 10.825um 268.390um 11.425um
    paint metal1
    box values 268.140um 10.925um 268.340um 11.125um
    paint via1
    box values 269.470um 10.825um 269.770um 11.425um
    paint metal1
    box values 269.520um 10.925um 269.720um 11.125um
    paint via1
    box values 270.850um 10.825um 271.150um 11.425um
    paint metal1
    box values 270.900um 10.925um 271.100um 11.125um
    paint via1
    box values 272.230um 10.825um 272.530um 11.425um
    paint metal1
    box values 272.280um 10.925um 272.480um 11.125um
    paint via1
    box values 273.610um 10.825um 273.910um 11.425um
    paint metal1
    box values 273.660um 10.925um 273.860um 11.125um
    paint via1
    box values 274.990um 10.825um 275.290um 11.425um
    paint metal1
    box values 275.040um 10.925um 275.240um 11.125um
    paint via1
    box values 276.370um 10.825um 276.670um 11.425um
    paint metal1
    box values 276.420um 10.925um 276.620um 11.125um
    paint via1
    box values 277.750um 10.825um 278.050um 11.425um
    paint metal1
    box values 277.800um 10.925um 278.000um 11.125um
    paint via1
    box values 279.130um 10.825um 279.430um 11.425um
    paint metal1
    box values 279.180um 10.925um 279.380um 11.125um
    paint via1
    box values 280.510um 10.825um 280.810um 11.425um
    paint metal1
    box values 280.560um 10.925um 280.760um 11.125um
    paint via1
    box values 281.890um 10.825um 282.190um 11.425um
    paint metal1
    box values 281.940um 10.925um 282.140um 11.125um
    paint via1
    box values 283.270um 10.825um 283.570um 11.425um
    paint metal1
    box values 283.320um 10.925um 283.520um 11.125um
    paint via1
    box values 284.650um 10.825um 284.950um 11.425um
    paint metal1
    box values 284.700um 10.925um 284.900um 11.125um
    paint via1
    box values 286.030um 10.825um 286.330um 11.425um
    paint metal1
    box values 286.080um 10.925um 286.280um 11.125um
    paint via1
    box values 287.410um 10.825um 287.710um 11.425um
    paint metal1
    box values 287.460um 10.925um 287.660um 11.125um
    paint via1
    box values 260.150um 16.485um 261.150um 16.945um
    paint poly
    box values 261.530um 16.485um 262.530um 16.945um
    paint poly
    box values 262.910um 16.485um 263.910um 16.945um
    paint poly
    box values 264.290um 16.485um 265.290um 16.945um
    paint poly
    box values 265.670um 16.485um 266.670um 16.945um
    paint poly
    box values 267.050um 16.485um 268.050um 16.945um
    paint poly
    box values 268.430um 16.485um 269.430um 16.945um
    paint poly
    box values 269.810um 16.485um 270.810um 16.945um
    paint poly
    box values 271.190um 16.485um 272.190um 16.945um
    paint poly
    box values 272.570um 16.485um 273.570um 16.945um
    paint poly
    box values 273.950um 16.485um 274.950um 16.945um
    paint poly
    box values 275.330um 16.485um 276.330um 16.945um
    paint poly
    box values 276.710um 16.485um 277.710um 16.945um
    paint poly
    box values 278.090um 16.485um 279.090um 16.945um
    paint poly
    box values 279.470um 16.485um 280.470um 16.945um
    paint poly
    box values 280.850um 16.485um 281.850um 16.945um
    paint poly
    box values 282.230um 16.485um 283.230um 16.945um
    paint poly
    box values 283.610um 16.485um 284.610um 16.945um
    paint poly
    box values 284.990um 16.485um 285.990um 16.945um
    paint poly
    box values 286.370um 16.485um 287.370um 16.945um
    paint poly
    box values 260.150um 16.645um 287.370um 16.945um
    paint poly
    box values 273.610um 16.565um 273.910um 17.125um
    paint metal1
    box values 273.680um 16.715um 273.840um 16.875um
    paint pc
    box values 273.660um 16.885um 273.860um 17.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 289.110um 12.065um
    identify ntap_VDD_9
    box values 289.510um 11.315um 289.710um 11.515um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w40_l0p2_ng8 v child 0um 0um parent 291.510um 16.325um
    identify XMP8
    box values 291.510um 10.825um 291.810um 11.425um
    paint metal1
    box values 291.560um 10.925um 291.760um 11.125um
    paint via1
    box values 292.090um 10.825um 292.390um 11.425um
    paint metal1
    box values 292.140um 10.925um 292.340um 11.125um
    paint via1
    box values 292.670um 10.825um 292.970um 11.425um
    paint metal1
    box values 292.720um 10.925um 292.920um 11.125um
    paint via1
    box values 293.250um 10.825um 293.550um 11.425um
    paint metal1
    box values 293.300um 10.925um 293.500um 11.125um
    paint via1
    box values 293.830um 10.825um 294.130um 11.425um
    paint metal1
    box values 293.880um 10.925um 294.080um 11.125um
    paint via1
    box values 294.410um 10.825um 294.710um 11.425um
    paint metal1
    box values 294.460um 10.925um 294.660um 11.125um
    paint via1
    box values 294.990um 10.825um 295.290um 11.425um
    paint metal1
    box values 295.040um 10.925um 295.240um 11.125um
    paint via1
    box values 295.570um 10.825um 295.870um 11.425um
    paint metal1
    box values 295.620um 10.925um 295.820um 11.125um
    paint via1
    box values 296.150um 10.825um 296.450um 11.425um
    paint metal1
    box values 296.200um 10.925um 296.400um 11.125um
    paint via1
    box values 291.850um 16.485um 292.050um 16.945um
    paint poly
    box values 292.430um 16.485um 292.630um 16.945um
    paint poly
    box values 293.010um 16.485um 293.210um 16.945um
    paint poly
    box values 293.590um 16.485um 293.790um 16.945um
    paint poly
    box values 294.170um 16.485um 294.370um 16.945um
    paint poly
    box values 294.750um 16.485um 294.950um 16.945um
    paint poly
    box values 295.330um 16.485um 295.530um 16.945um
    paint poly
    box values 295.910um 16.485um 296.110um 16.945um
    paint poly
    box values 291.850um 16.645um 296.110um 16.945um
    paint poly
    box values 293.830um 16.565um 294.130um 17.125um
    paint metal1
    box values 293.900um 16.715um 294.060um 16.875um
    paint pc
    box values 293.880um 16.885um 294.080um 17.085um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 297.850um 12.065um
    identify ntap_VDD_10
    box values 298.250um 11.315um 298.450um 11.515um
    paint via1
    box values 105.090um 10.825um 299.090um 17.485um
    paint nwell

    # core_bias stubs and tracks
    box values 27.250um -17.085um 252.170um -16.685um
    paint metal3
    box values 241.970um -17.885um 313.540um -17.485um
    paint metal3
    box values 256.370um -17.085um 311.940um -16.685um
    paint metal3
    box values 285.890um -18.685um 315.940um -18.285um
    paint metal3
    box values 295.490um -19.485um 310.340um -19.085um
    paint metal3
    box values 300.650um -20.285um 316.740um -19.885um
    paint metal3
    box values 27.250um -7.975um 308.010um -7.575um
    paint metal3
    box values 29.430um -7.175um 316.740um -6.775um
    paint metal3
    box values 241.345um -6.375um 313.540um -5.975um
    paint metal3
    box values 257.060um -5.575um 311.940um -5.175um
    paint metal3
    box values 258.260um -4.775um 315.140um -4.375um
    paint metal3
    box values 259.640um -3.975um 312.740um -3.575um
    paint metal3
    box values 284.000um -3.175um 315.940um -2.775um
    paint metal3
    box values 289.160um -2.375um 305.100um -1.975um
    paint metal3
    box values 296.180um -1.575um 314.340um -1.175um
    paint metal3
    box values 301.340um -0.775um 311.140um -0.375um
    paint metal3
    box values 27.250um 9.625um 285.990um 10.025um
    paint metal3
    box values 29.430um 8.825um 315.140um 9.225um
    paint metal3
    box values 91.450um 8.025um 313.540um 8.425um
    paint metal3
    box values 102.010um 7.225um 316.740um 7.625um
    paint metal3
    box values 105.480um 6.425um 298.700um 6.825um
    paint metal3
    box values 108.910um 5.625um 311.940um 6.025um
    paint metal3
    box values 112.110um 4.825um 312.740um 5.225um
    paint metal3
    box values 136.650um 4.025um 315.940um 4.425um
    paint metal3
    box values 157.210um 3.225um 314.340um 3.625um
    paint metal3
    box values 160.410um 2.425um 311.140um 2.825um
    paint metal3
    box values 165.890um 1.625um 296.650um 2.025um
    paint metal3
    box values 283.490um 0.825um 310.340um 1.225um
    paint metal3
    box values 27.250um 18.285um 127.130um 18.685um
    paint metal3
    box values 108.220um 19.085um 312.740um 19.485um
    paint metal3
    box values 156.520um 18.285um 314.340um 18.685um
    paint metal3
    box values 293.630um 19.885um 311.140um 20.285um
    paint metal3
    box values 29.630um -15.585um 29.930um -6.775um
    paint metal2
    box values 29.680um -7.075um 29.880um -6.875um
    paint via2
    box values 230.190um -15.585um 230.490um -7.575um
    paint metal2
    box values 230.240um -7.875um 230.440um -7.675um
    paint via2
    box values 234.045um -10.905um 234.345um -7.575um
    paint metal2
    box values 234.095um -7.875um 234.295um -7.675um
    paint via2
    box values 235.170um -12.055um 235.470um -7.575um
    paint metal2
    box values 235.220um -7.875um 235.420um -7.675um
    paint via2
    box values 234.670um -17.085um 234.970um -14.055um
    paint metal2
    box values 234.720um -16.985um 234.920um -16.785um
    paint via2
    box values 236.670um -17.085um 236.970um -15.285um
    paint metal2
    box values 236.720um -16.985um 236.920um -16.785um
    paint via2
    box values 241.545um -10.905um 241.845um -5.975um
    paint metal2
    box values 241.595um -6.275um 241.795um -6.075um
    paint via2
    box values 242.670um -12.055um 242.970um -7.575um
    paint metal2
    box values 242.720um -7.875um 242.920um -7.675um
    paint via2
    box values 242.170um -17.885um 242.470um -14.055um
    paint metal2
    box values 242.220um -17.785um 242.420um -17.585um
    paint via2
    box values 244.170um -17.085um 244.470um -15.285um
    paint metal2
    box values 244.220um -16.985um 244.420um -16.785um
    paint via2
    box values 249.045um -10.905um 249.345um -7.575um
    paint metal2
    box values 249.095um -7.875um 249.295um -7.675um
    paint via2
    box values 250.170um -12.055um 250.470um -7.575um
    paint metal2
    box values 250.220um -7.875um 250.420um -7.675um
    paint via2
    box values 249.670um -17.085um 249.970um -14.055um
    paint metal2
    box values 249.720um -16.985um 249.920um -16.785um
    paint via2
    box values 251.670um -17.085um 251.970um -15.285um
    paint metal2
    box values 251.720um -16.985um 251.920um -16.785um
    paint via2
    box values 254.350um -15.355um 254.650um -7.575um
    paint metal2
    box values 254.400um -7.875um 254.600um -7.675um
    paint via2
    box values 255.880um -10.885um 256.180um -7.575um
    paint metal2
    box values 255.930um -7.875um 256.130um -7.675um
    paint via2
    box values 257.260um -10.885um 257.560um -5.175um
    paint metal2
    box values 257.310um -5.475um 257.510um -5.275um
    paint via2
    box values 256.570um -17.085um 256.870um -15.545um
    paint metal2
    box values 256.620um -16.985um 256.820um -16.785um
    paint via2
    box values 258.460um -10.885um 258.760um -4.375um
    paint metal2
    box values 258.510um -4.675um 258.710um -4.475um
    paint via2
    box values 259.840um -10.885um 260.140um -3.575um
    paint metal2
    box values 259.890um -3.875um 260.090um -3.675um
    paint via2
    box values 259.150um -17.085um 259.450um -15.545um
    paint metal2
    box values 259.200um -16.985um 259.400um -16.785um
    paint via2
    box values 261.040um -10.885um 261.340um -4.375um
    paint metal2
    box values 261.090um -4.675um 261.290um -4.475um
    paint via2
    box values 262.420um -10.885um 262.720um -3.575um
    paint metal2
    box values 262.470um -3.875um 262.670um -3.675um
    paint via2
    box values 261.730um -17.085um 262.030um -15.545um
    paint metal2
    box values 261.780um -16.985um 261.980um -16.785um
    paint via2
    box values 263.620um -10.885um 263.920um -4.375um
    paint metal2
    box values 263.670um -4.675um 263.870um -4.475um
    paint via2
    box values 265.000um -10.885um 265.300um -3.575um
    paint metal2
    box values 265.050um -3.875um 265.250um -3.675um
    paint via2
    box values 264.310um -17.085um 264.610um -15.545um
    paint metal2
    box values 264.360um -16.985um 264.560um -16.785um
    paint via2
    box values 266.530um -15.355um 266.830um -7.575um
    paint metal2
    box values 266.580um -7.875um 266.780um -7.675um
    paint via2
    box values 268.060um -10.885um 268.360um -4.375um
    paint metal2
    box values 268.110um -4.675um 268.310um -4.475um
    paint via2
    box values 269.440um -10.885um 269.740um -3.575um
    paint metal2
    box values 269.490um -3.875um 269.690um -3.675um
    paint via2
    box values 268.750um -17.085um 269.050um -15.545um
    paint metal2
    box values 268.800um -16.985um 269.000um -16.785um
    paint via2
    box values 270.640um -10.885um 270.940um -4.375um
    paint metal2
    box values 270.690um -4.675um 270.890um -4.475um
    paint via2
    box values 272.020um -10.885um 272.320um -3.575um
    paint metal2
    box values 272.070um -3.875um 272.270um -3.675um
    paint via2
    box values 271.330um -17.085um 271.630um -15.545um
    paint metal2
    box values 271.380um -16.985um 271.580um -16.785um
    paint via2
    box values 273.220um -10.885um 273.520um -4.375um
    paint metal2
    box values 273.270um -4.675um 273.470um -4.475um
    paint via2
    box values 274.600um -10.885um 274.900um -3.575um
    paint metal2
    box values 274.650um -3.875um 274.850um -3.675um
    paint via2
    box values 273.910um -17.085um 274.210um -15.545um
    paint metal2
    box values 273.960um -16.985um 274.160um -16.785um
    paint via2
    box values 275.800um -10.885um 276.100um -4.375um
    paint metal2
    box values 275.850um -4.675um 276.050um -4.475um
    paint via2
    box values 277.180um -10.885um 277.480um -3.575um
    paint metal2
    box values 277.230um -3.875um 277.430um -3.675um
    paint via2
    box values 276.490um -17.085um 276.790um -15.545um
    paint metal2
    box values 276.540um -16.985um 276.740um -16.785um
    paint via2
    box values 278.710um -15.355um 279.010um -7.575um
    paint metal2
    box values 278.760um -7.875um 278.960um -7.675um
    paint via2
    box values 280.240um -10.885um 280.540um -4.375um
    paint metal2
    box values 280.290um -4.675um 280.490um -4.475um
    paint via2
    box values 281.620um -10.885um 281.920um -3.575um
    paint metal2
    box values 281.670um -3.875um 281.870um -3.675um
    paint via2
    box values 280.930um -17.085um 281.230um -15.545um
    paint metal2
    box values 280.980um -16.985um 281.180um -16.785um
    paint via2
    box values 282.820um -10.885um 283.120um -7.575um
    paint metal2
    box values 282.870um -7.875um 283.070um -7.675um
    paint via2
    box values 284.200um -10.885um 284.500um -2.775um
    paint metal2
    box values 284.250um -3.075um 284.450um -2.875um
    paint via2
    box values 283.510um -17.085um 283.810um -15.545um
    paint metal2
    box values 283.560um -16.985um 283.760um -16.785um
    paint via2
    box values 285.400um -14.385um 285.700um -5.175um
    paint metal2
    box values 285.450um -5.475um 285.650um -5.275um
    paint via2
    box values 286.780um -14.385um 287.080um -3.575um
    paint metal2
    box values 286.830um -3.875um 287.030um -3.675um
    paint via2
    box values 286.090um -18.685um 286.390um -15.545um
    paint metal2
    box values 286.140um -18.585um 286.340um -18.385um
    paint via2
    box values 287.980um -10.885um 288.280um -7.575um
    paint metal2
    box values 288.030um -7.875um 288.230um -7.675um
    paint via2
    box values 289.360um -10.885um 289.660um -1.975um
    paint metal2
    box values 289.410um -2.275um 289.610um -2.075um
    paint via2
    box values 288.670um -17.085um 288.970um -15.545um
    paint metal2
    box values 288.720um -16.985um 288.920um -16.785um
    paint via2
    box values 290.890um -15.355um 291.190um -7.575um
    paint metal2
    box values 290.940um -7.875um 291.140um -7.675um
    paint via2
    box values 292.420um -10.885um 292.720um -7.575um
    paint metal2
    box values 292.470um -7.875um 292.670um -7.675um
    paint via2
    box values 293.800um -10.885um 294.100um -1.975um
    paint metal2
    box values 293.850um -2.275um 294.050um -2.075um
    paint via2
    box values 293.110um -17.085um 293.410um -15.545um
    paint metal2
    box values 293.160um -16.985um 293.360um -16.785um
    paint via2
    box values 295.000um -10.885um 295.300um -1.975um
    paint metal2
    box values 295.050um -2.275um 295.250um -2.075um
    paint via2
    box values 296.380um -10.885um 296.680um -1.175um
    paint metal2
    box values 296.430um -1.475um 296.630um -1.275um
    paint via2
    box values 295.690um -19.485um 295.990um -15.545um
    paint metal2
    box values 295.740um -19.385um 295.940um -19.185um
    paint via2
    box values 297.580um -10.885um 297.880um -1.975um
    paint metal2
    box values 297.630um -2.275um 297.830um -2.075um
    paint via2
    box values 298.960um -10.885um 299.260um -1.175um
    paint metal2
    box values 299.010um -1.475um 299.210um -1.275um
    paint via2
    box values 298.270um -19.485um 298.570um -15.545um
    paint metal2
    box values 298.320um -19.385um 298.520um -19.185um
    paint via2
    box values 300.160um -10.885um 300.460um -1.975um
    paint metal2
    box values 300.210um -2.275um 300.410um -2.075um
    paint via2
    box values 301.540um -10.885um 301.840um -0.375um
    paint metal2
    box values 301.590um -0.675um 301.790um -0.475um
    paint via2
    box values 300.850um -20.285um 301.150um -15.545um
    paint metal2
    box values 300.900um -20.185um 301.100um -19.985um
    paint via2
    box values 303.070um -15.355um 303.370um -7.575um
    paint metal2
    box values 303.120um -7.875um 303.320um -7.675um
    paint via2
    box values 304.600um -10.885um 304.900um -1.975um
    paint metal2
    box values 304.650um -2.275um 304.850um -2.075um
    paint via2
    box values 305.980um -10.885um 306.280um -0.375um
    paint metal2
    box values 306.030um -0.675um 306.230um -0.475um
    paint via2
    box values 305.290um -20.285um 305.590um -15.545um
    paint metal2
    box values 305.340um -20.185um 305.540um -19.985um
    paint via2
    box values 307.510um -15.355um 307.810um -7.575um
    paint metal2
    box values 307.560um -7.875um 307.760um -7.675um
    paint via2
    box values 29.630um 8.825um 29.930um 11.425um
    paint metal2
    box values 29.680um 8.925um 29.880um 9.125um
    paint via2
    box values 90.190um 9.625um 90.490um 11.425um
    paint metal2
    box values 90.240um 9.725um 90.440um 9.925um
    paint via2
    box values 91.650um 8.025um 91.950um 11.425um
    paint metal2
    box values 91.700um 8.125um 91.900um 8.325um
    paint via2
    box values 102.210um 7.225um 102.510um 11.425um
    paint metal2
    box values 102.260um 7.325um 102.460um 7.525um
    paint via2
    box values 105.680um 6.425um 105.980um 11.565um
    paint metal2
    box values 105.730um 6.525um 105.930um 6.725um
    paint via2
    box values 107.730um 6.425um 108.030um 11.175um
    paint metal2
    box values 107.780um 6.525um 107.980um 6.725um
    paint via2
    box values 109.110um 5.625um 109.410um 11.175um
    paint metal2
    box values 109.160um 5.725um 109.360um 5.925um
    paint via2
    box values 108.420um 13.835um 108.720um 19.485um
    paint metal2
    box values 108.470um 19.185um 108.670um 19.385um
    paint via2
    box values 110.930um 6.425um 111.230um 11.175um
    paint metal2
    box values 110.980um 6.525um 111.180um 6.725um
    paint via2
    box values 112.310um 4.825um 112.610um 11.175um
    paint metal2
    box values 112.360um 4.925um 112.560um 5.125um
    paint via2
    box values 111.620um 13.835um 111.920um 19.485um
    paint metal2
    box values 111.670um 19.185um 111.870um 19.385um
    paint via2
    box values 114.360um 6.425um 114.660um 11.565um
    paint metal2
    box values 114.410um 6.525um 114.610um 6.725um
    paint via2
    box values 116.410um 6.425um 116.710um 11.175um
    paint metal2
    box values 116.460um 6.525um 116.660um 6.725um
    paint via2
    box values 136.850um 4.025um 137.150um 11.175um
    paint metal2
    box values 136.900um 4.125um 137.100um 4.325um
    paint via2
    box values 126.630um 12.115um 126.930um 18.685um
    paint metal2
    box values 126.680um 18.385um 126.880um 18.585um
    paint via2
    box values 138.900um 6.425um 139.200um 11.565um
    paint metal2
    box values 138.950um 6.525um 139.150um 6.725um
    paint via2
    box values 140.950um 6.425um 141.250um 11.175um
    paint metal2
    box values 141.000um 6.525um 141.200um 6.725um
    paint via2
    box values 142.330um 8.025um 142.630um 11.175um
    paint metal2
    box values 142.380um 8.125um 142.580um 8.325um
    paint via2
    box values 141.640um 13.835um 141.940um 19.485um
    paint metal2
    box values 141.690um 19.185um 141.890um 19.385um
    paint via2
    box values 144.150um 6.425um 144.450um 11.175um
    paint metal2
    box values 144.200um 6.525um 144.400um 6.725um
    paint via2
    box values 145.530um 8.025um 145.830um 11.175um
    paint metal2
    box values 145.580um 8.125um 145.780um 8.325um
    paint via2
    box values 144.840um 13.835um 145.140um 19.485um
    paint metal2
    box values 144.890um 19.185um 145.090um 19.385um
    paint via2
    box values 147.350um 6.425um 147.650um 11.175um
    paint metal2
    box values 147.400um 6.525um 147.600um 6.725um
    paint via2
    box values 148.730um 8.025um 149.030um 11.175um
    paint metal2
    box values 148.780um 8.125um 148.980um 8.325um
    paint via2
    box values 148.040um 13.835um 148.340um 19.485um
    paint metal2
    box values 148.090um 19.185um 148.290um 19.385um
    paint via2
    box values 150.550um 6.425um 150.850um 11.175um
    paint metal2
    box values 150.600um 6.525um 150.800um 6.725um
    paint via2
    box values 151.930um 7.225um 152.230um 11.175um
    paint metal2
    box values 151.980um 7.325um 152.180um 7.525um
    paint via2
    box values 151.240um 13.595um 151.540um 19.485um
    paint metal2
    box values 151.290um 19.185um 151.490um 19.385um
    paint via2
    box values 153.980um 6.425um 154.280um 11.565um
    paint metal2
    box values 154.030um 6.525um 154.230um 6.725um
    paint via2
    box values 156.030um 6.425um 156.330um 11.175um
    paint metal2
    box values 156.080um 6.525um 156.280um 6.725um
    paint via2
    box values 157.410um 3.225um 157.710um 11.175um
    paint metal2
    box values 157.460um 3.325um 157.660um 3.525um
    paint via2
    box values 156.720um 13.835um 157.020um 18.685um
    paint metal2
    box values 156.770um 18.385um 156.970um 18.585um
    paint via2
    box values 159.230um 6.425um 159.530um 11.175um
    paint metal2
    box values 159.280um 6.525um 159.480um 6.725um
    paint via2
    box values 160.610um 2.425um 160.910um 11.175um
    paint metal2
    box values 160.660um 2.525um 160.860um 2.725um
    paint via2
    box values 159.920um 13.835um 160.220um 18.685um
    paint metal2
    box values 159.970um 18.385um 160.170um 18.585um
    paint via2
    box values 162.660um 6.425um 162.960um 11.565um
    paint metal2
    box values 162.710um 6.525um 162.910um 6.725um
    paint via2
    box values 164.710um 6.425um 165.010um 11.175um
    paint metal2
    box values 164.760um 6.525um 164.960um 6.725um
    paint via2
    box values 166.090um 1.625um 166.390um 11.175um
    paint metal2
    box values 166.140um 1.725um 166.340um 1.925um
    paint via2
    box values 167.470um 6.425um 167.770um 11.175um
    paint metal2
    box values 167.520um 6.525um 167.720um 6.725um
    paint via2
    box values 168.850um 1.625um 169.150um 11.175um
    paint metal2
    box values 168.900um 1.725um 169.100um 1.925um
    paint via2
    box values 170.230um 6.425um 170.530um 11.175um
    paint metal2
    box values 170.280um 6.525um 170.480um 6.725um
    paint via2
    box values 171.610um 1.625um 171.910um 11.175um
    paint metal2
    box values 171.660um 1.725um 171.860um 1.925um
    paint via2
    box values 172.990um 6.425um 173.290um 11.175um
    paint metal2
    box values 173.040um 6.525um 173.240um 6.725um
    paint via2
    box values 174.370um 1.625um 174.670um 11.175um
    paint metal2
    box values 174.420um 1.725um 174.620um 1.925um
    paint via2
    box values 175.750um 6.425um 176.050um 11.175um
    paint metal2
    box values 175.800um 6.525um 176.000um 6.725um
    paint via2
    box values 177.130um 1.625um 177.430um 11.175um
    paint metal2
    box values 177.180um 1.725um 177.380um 1.925um
    paint via2
    box values 178.510um 6.425um 178.810um 11.175um
    paint metal2
    box values 178.560um 6.525um 178.760um 6.725um
    paint via2
    box values 179.890um 1.625um 180.190um 11.175um
    paint metal2
    box values 179.940um 1.725um 180.140um 1.925um
    paint via2
    box values 181.270um 6.425um 181.570um 11.175um
    paint metal2
    box values 181.320um 6.525um 181.520um 6.725um
    paint via2
    box values 182.650um 1.625um 182.950um 11.175um
    paint metal2
    box values 182.700um 1.725um 182.900um 1.925um
    paint via2
    box values 184.030um 6.425um 184.330um 11.175um
    paint metal2
    box values 184.080um 6.525um 184.280um 6.725um
    paint via2
    box values 185.410um 1.625um 185.710um 11.175um
    paint metal2
    box values 185.460um 1.725um 185.660um 1.925um
    paint via2
    box values 186.790um 6.425um 187.090um 11.175um
    paint metal2
    box values 186.840um 6.525um 187.040um 6.725um
    paint via2
    box values 188.170um 1.625um 188.470um 11.175um
    paint metal2
    box values 188.220um 1.725um 188.420um 1.925um
    paint via2
    box values 189.550um 6.425um 189.850um 11.175um
    paint metal2
    box values 189.600um 6.525um 189.800um 6.725um
    paint via2
    box values 190.930um 1.625um 191.230um 11.175um
    paint metal2
    box values 190.980um 1.725um 191.180um 1.925um
    paint via2
    box values 192.310um 6.425um 192.610um 11.175um
    paint metal2
    box values 192.360um 6.525um 192.560um 6.725um
    paint via2
    box values 178.510um 16.835um 178.810um 19.485um
    paint metal2
    box values 178.560um 19.185um 178.760um 19.385um
    paint via2
    box values 194.360um 6.425um 194.660um 11.565um
    paint metal2
    box values 194.410um 6.525um 194.610um 6.725um
    paint via2
    box values 196.410um 6.425um 196.710um 11.175um
    paint metal2
    box values 196.460um 6.525um 196.660um 6.725um
    paint via2
    box values 197.790um 1.625um 198.090um 11.175um
    paint metal2
    box values 197.840um 1.725um 198.040um 1.925um
    paint via2
    box values 199.170um 6.425um 199.470um 11.175um
    paint metal2
    box values 199.220um 6.525um 199.420um 6.725um
    paint via2
    box values 200.550um 1.625um 200.850um 11.175um
    paint metal2
    box values 200.600um 1.725um 200.800um 1.925um
    paint via2
    box values 201.930um 6.425um 202.230um 11.175um
    paint metal2
    box values 201.980um 6.525um 202.180um 6.725um
    paint via2
    box values 203.310um 1.625um 203.610um 11.175um
    paint metal2
    box values 203.360um 1.725um 203.560um 1.925um
    paint via2
    box values 204.690um 6.425um 204.990um 11.175um
    paint metal2
    box values 204.740um 6.525um 204.940um 6.725um
    paint via2
    box values 206.070um 1.625um 206.370um 11.175um
    paint metal2
    box values 206.120um 1.725um 206.320um 1.925um
    paint via2
    box values 207.450um 6.425um 207.750um 11.175um
    paint metal2
    box values 207.500um 6.525um 207.700um 6.725um
    paint via2
    box values 208.830um 1.625um 209.130um 11.175um
    paint metal2
    box values 208.880um 1.725um 209.080um 1.925um
    paint via2
    box values 210.210um 6.425um 210.510um 11.175um
    paint metal2
    box values 210.260um 6.525um 210.460um 6.725um
    paint via2
    box values 211.590um 1.625um 211.890um 11.175um
    paint metal2
    box values 211.640um 1.725um 211.840um 1.925um
    paint via2
    box values 212.970um 6.425um 213.270um 11.175um
    paint metal2
    box values 213.020um 6.525um 213.220um 6.725um
    paint via2
    box values 214.350um 1.625um 214.650um 11.175um
    paint metal2
    box values 214.400um 1.725um 214.600um 1.925um
    paint via2
    box values 215.730um 6.425um 216.030um 11.175um
    paint metal2
    box values 215.780um 6.525um 215.980um 6.725um
    paint via2
    box values 217.110um 1.625um 217.410um 11.175um
    paint metal2
    box values 217.160um 1.725um 217.360um 1.925um
    paint via2
    box values 218.490um 6.425um 218.790um 11.175um
    paint metal2
    box values 218.540um 6.525um 218.740um 6.725um
    paint via2
    box values 219.870um 1.625um 220.170um 11.175um
    paint metal2
    box values 219.920um 1.725um 220.120um 1.925um
    paint via2
    box values 221.250um 6.425um 221.550um 11.175um
    paint metal2
    box values 221.300um 6.525um 221.500um 6.725um
    paint via2
    box values 222.630um 1.625um 222.930um 11.175um
    paint metal2
    box values 222.680um 1.725um 222.880um 1.925um
    paint via2
    box values 224.010um 6.425um 224.310um 11.175um
    paint metal2
    box values 224.060um 6.525um 224.260um 6.725um
    paint via2
    box values 210.210um 16.835um 210.510um 19.485um
    paint metal2
    box values 210.260um 19.185um 210.460um 19.385um
    paint via2
    box values 226.060um 6.425um 226.360um 11.565um
    paint metal2
    box values 226.110um 6.525um 226.310um 6.725um
    paint via2
    box values 228.110um 6.425um 228.410um 11.175um
    paint metal2
    box values 228.160um 6.525um 228.360um 6.725um
    paint via2
    box values 229.490um 1.625um 229.790um 11.175um
    paint metal2
    box values 229.540um 1.725um 229.740um 1.925um
    paint via2
    box values 230.870um 6.425um 231.170um 11.175um
    paint metal2
    box values 230.920um 6.525um 231.120um 6.725um
    paint via2
    box values 232.250um 1.625um 232.550um 11.175um
    paint metal2
    box values 232.300um 1.725um 232.500um 1.925um
    paint via2
    box values 233.630um 6.425um 233.930um 11.175um
    paint metal2
    box values 233.680um 6.525um 233.880um 6.725um
    paint via2
    box values 235.010um 1.625um 235.310um 11.175um
    paint metal2
    box values 235.060um 1.725um 235.260um 1.925um
    paint via2
    box values 236.390um 6.425um 236.690um 11.175um
    paint metal2
    box values 236.440um 6.525um 236.640um 6.725um
    paint via2
    box values 237.770um 1.625um 238.070um 11.175um
    paint metal2
    box values 237.820um 1.725um 238.020um 1.925um
    paint via2
    box values 239.150um 6.425um 239.450um 11.175um
    paint metal2
    box values 239.200um 6.525um 239.400um 6.725um
    paint via2
    box values 240.530um 1.625um 240.830um 11.175um
    paint metal2
    box values 240.580um 1.725um 240.780um 1.925um
    paint via2
    box values 241.910um 6.425um 242.210um 11.175um
    paint metal2
    box values 241.960um 6.525um 242.160um 6.725um
    paint via2
    box values 243.290um 1.625um 243.590um 11.175um
    paint metal2
    box values 243.340um 1.725um 243.540um 1.925um
    paint via2
    box values 244.670um 6.425um 244.970um 11.175um
    paint metal2
    box values 244.720um 6.525um 244.920um 6.725um
    paint via2
    box values 246.050um 1.625um 246.350um 11.175um
    paint metal2
    box values 246.100um 1.725um 246.300um 1.925um
    paint via2
    box values 247.430um 6.425um 247.730um 11.175um
    paint metal2
    box values 247.480um 6.525um 247.680um 6.725um
    paint via2
    box values 248.810um 1.625um 249.110um 11.175um
    paint metal2
    box values 248.860um 1.725um 249.060um 1.925um
    paint via2
    box values 250.190um 6.425um 250.490um 11.175um
    paint metal2
    box values 250.240um 6.525um 250.440um 6.725um
    paint via2
    box values 251.570um 1.625um 251.870um 11.175um
    paint metal2
    box values 251.620um 1.725um 251.820um 1.925um
    paint via2
    box values 252.950um 6.425um 253.250um 11.175um
    paint metal2
    box values 253.000um 6.525um 253.200um 6.725um
    paint via2
    box values 254.330um 1.625um 254.630um 11.175um
    paint metal2
    box values 254.380um 1.725um 254.580um 1.925um
    paint via2
    box values 255.710um 6.425um 256.010um 11.175um
    paint metal2
    box values 255.760um 6.525um 255.960um 6.725um
    paint via2
    box values 241.910um 16.835um 242.210um 19.485um
    paint metal2
    box values 241.960um 19.185um 242.160um 19.385um
    paint via2
    box values 257.760um 6.425um 258.060um 11.565um
    paint metal2
    box values 257.810um 6.525um 258.010um 6.725um
    paint via2
    box values 259.810um 6.425um 260.110um 11.175um
    paint metal2
    box values 259.860um 6.525um 260.060um 6.725um
    paint via2
    box values 261.190um 1.625um 261.490um 11.175um
    paint metal2
    box values 261.240um 1.725um 261.440um 1.925um
    paint via2
    box values 262.570um 6.425um 262.870um 11.175um
    paint metal2
    box values 262.620um 6.525um 262.820um 6.725um
    paint via2
    box values 263.950um 1.625um 264.250um 11.175um
    paint metal2
    box values 264.000um 1.725um 264.200um 1.925um
    paint via2
    box values 265.330um 6.425um 265.630um 11.175um
    paint metal2
    box values 265.380um 6.525um 265.580um 6.725um
    paint via2
    box values 266.710um 1.625um 267.010um 11.175um
    paint metal2
    box values 266.760um 1.725um 266.960um 1.925um
    paint via2
    box values 268.090um 6.425um 268.390um 11.175um
    paint metal2
    box values 268.140um 6.525um 268.340um 6.725um
    paint via2
    box values 269.470um 1.625um 269.770um 11.175um
    paint metal2
    box values 269.520um 1.725um 269.720um 1.925um
    paint via2
    box values 270.850um 6.425um 271.150um 11.175um
    paint metal2
    box values 270.900um 6.525um 271.100um 6.725um
    paint via2
    box values 272.230um 1.625um 272.530um 11.175um
    paint metal2
    box values 272.280um 1.725um 272.480um 1.925um
    paint via2
    box values 273.610um 6.425um 273.910um 11.175um
    paint metal2
    box values 273.660um 6.525um 273.860um 6.725um
    paint via2
    box values 274.990um 1.625um 275.290um 11.175um
    paint metal2
    box values 275.040um 1.725um 275.240um 1.925um
    paint via2
    box values 276.370um 6.425um 276.670um 11.175um
    paint metal2
    box values 276.420um 6.525um 276.620um 6.725um
    paint via2
    box values 277.750um 1.625um 278.050um 11.175um
    paint metal2
    box values 277.800um 1.725um 278.000um 1.925um
    paint via2
    box values 279.130um 6.425um 279.430um 11.175um
    paint metal2
    box values 279.180um 6.525um 279.380um 6.725um
    paint via2
    box values 280.510um 1.625um 280.810um 11.175um
    paint metal2
    box values 280.560um 1.725um 280.760um 1.925um
    paint via2
    box values 281.890um 6.425um 282.190um 11.175um
    paint metal2
    box values 281.940um 6.525um 282.140um 6.725um
    paint via2
    box values 283.270um 1.625um 283.570um 11.175um
    paint metal2
    box values 283.320um 1.725um 283.520um 1.925um
    paint via2
    box values 284.650um 6.425um 284.950um 11.175um
    paint metal2
    box values 284.700um 6.525um 284.900um 6.725um
    paint via2
    box values 286.030um 1.625um 286.330um 11.175um
    paint metal2
    box values 286.080um 1.725um 286.280um 1.925um
    paint via2
    box values 287.410um 6.425um 287.710um 11.175um
    paint metal2
    box values 287.460um 6.525um 287.660um 6.725um
    paint via2
    box values 273.610um 16.835um 273.910um 19.485um
    paint metal2
    box values 273.660um 19.185um 273.860um 19.385um
    paint via2
    box values 289.460um 6.425um 289.760um 11.565um
    paint metal2
    box values 289.510um 6.525um 289.710um 6.725um
    paint via2
    box values 291.510um 1.625um 291.810um 11.175um
    paint metal2
    box values 291.560um 1.725um 291.760um 1.925um
    paint via2
    box values 292.090um 0.825um 292.390um 11.175um
    paint metal2
    box values 292.140um 0.925um 292.340um 1.125um
    paint via2
    box values 292.670um 1.625um 292.970um 11.175um
    paint metal2
    box values 292.720um 1.725um 292.920um 1.925um
    paint via2
    box values 293.250um 0.825um 293.550um 11.175um
    paint metal2
    box values 293.300um 0.925um 293.500um 1.125um
    paint via2
    box values 293.830um 1.625um 294.130um 11.175um
    paint metal2
    box values 293.880um 1.725um 294.080um 1.925um
    paint via2
    box values 294.410um 0.825um 294.710um 11.175um
    paint metal2
    box values 294.460um 0.925um 294.660um 1.125um
    paint via2
    box values 294.990um 1.625um 295.290um 11.175um
    paint metal2
    box values 295.040um 1.725um 295.240um 1.925um
    paint via2
    box values 295.570um 0.825um 295.870um 11.175um
    paint metal2
    box values 295.620um 0.925um 295.820um 1.125um
    paint via2
    box values 296.150um 1.625um 296.450um 11.175um
    paint metal2
    box values 296.200um 1.725um 296.400um 1.925um
    paint via2
    box values 293.830um 16.835um 294.130um 20.285um
    paint metal2
    box values 293.880um 19.985um 294.080um 20.185um
    paint via2
    box values 298.200um 6.425um 298.500um 11.565um
    paint metal2
    box values 298.250um 6.525um 298.450um 6.725um
    paint via2

    # jumpers
    box values 309.890um -19.385um 310.090um -19.185um
    paint via2
    box values 309.890um 0.925um 310.090um 1.125um
    paint via2
    box values 309.840um -19.485um 310.140um 1.225um
    paint metal2
    box values 310.690um -0.675um 310.890um -0.475um
    paint via2
    box values 310.690um 2.525um 310.890um 2.725um
    paint via2
    box values 310.690um 19.985um 310.890um 20.185um
    paint via2
    box values 310.640um -0.775um 310.940um 20.285um
    paint metal2
    box values 311.490um -16.985um 311.690um -16.785um
    paint via2
    box values 311.490um -5.475um 311.690um -5.275um
    paint via2
    box values 311.490um 5.725um 311.690um 5.925um
    paint via2
    box values 311.440um -17.085um 311.740um 6.025um
    paint metal2
    box values 312.290um -3.875um 312.490um -3.675um
    paint via2
    box values 312.290um 4.925um 312.490um 5.125um
    paint via2
    box values 312.290um 19.185um 312.490um 19.385um
    paint via2
    box values 312.240um -3.975um 312.540um 19.485um
    paint metal2
    box values 313.090um -17.785um 313.290um -17.585um
    paint via2
    box values 313.090um -6.275um 313.290um -6.075um
    paint via2
    box values 313.090um 8.125um 313.290um 8.325um
    paint via2
    box values 313.040um -17.885um 313.340um 8.425um
    paint metal2
    box values 313.890um -1.475um 314.090um -1.275um
    paint via2
    box values 313.890um 3.325um 314.090um 3.525um
    paint via2
    box values 313.890um 18.385um 314.090um 18.585um
    paint via2
    box values 313.840um -1.575um 314.140um 18.685um
    paint metal2
    box values 314.690um -4.675um 314.890um -4.475um
    paint via2
    box values 314.690um 8.925um 314.890um 9.125um
    paint via2
    box values 314.640um -4.775um 314.940um 9.225um
    paint metal2
    box values 315.490um -18.585um 315.690um -18.385um
    paint via2
    box values 315.490um -3.075um 315.690um -2.875um
    paint via2
    box values 315.490um 4.125um 315.690um 4.325um
    paint via2
    box values 315.440um -18.685um 315.740um 4.425um
    paint metal2
    box values 316.290um -20.185um 316.490um -19.985um
    paint via2
    box values 316.290um -7.075um 316.490um -6.875um
    paint via2
    box values 316.290um 7.325um 316.490um 7.525um
    paint via2
    box values 316.240um -20.285um 316.540um 7.625um
    paint metal2

    # substrate tap bar, VSS
    box values 27.450um -20.685um 28.050um 20.685um
    paint psd
    box values 27.450um -20.685um 28.050um 20.685um
    paint metal1
    box values 27.520um -20.615um 27.980um 20.615um
    paint psc
    box values 27.450um -17.085um 28.050um -16.685um
    paint metal2
    box values 27.650um -16.985um 27.850um -16.785um
    paint via1
    box values 27.650um -16.985um 27.850um -16.785um
    paint via2
    box values 27.450um -7.975um 28.050um -7.575um
    paint metal2
    box values 27.650um -7.875um 27.850um -7.675um
    paint via1
    box values 27.650um -7.875um 27.850um -7.675um
    paint via2
    box values 27.450um 9.625um 28.050um 10.025um
    paint metal2
    box values 27.650um 9.725um 27.850um 9.925um
    paint via1
    box values 27.650um 9.725um 27.850um 9.925um
    paint via2
    box values 27.450um 18.285um 28.050um 18.685um
    paint metal2
    box values 27.650um 18.385um 27.850um 18.585um
    paint via1
    box values 27.650um 18.385um 27.850um 18.585um
    paint via2

    # capacitors
    box values 0um 0um 0um 0um
    getcell cmim_w20_l20 child 0um 0um parent 261.390um -19.685um
    identify XCC
    box values 257.890um -2.085um 263.890um -0.285um
    paint metal6
    box values 258.290um -1.685um 259.290um -0.685um
    paint metal5
    box values 258.480um -1.495um 259.100um -0.875um
    paint via5
    box values 258.490um -1.485um 259.090um 2.925um
    paint metal4
    box values 258.690um -1.285um 258.890um -1.085um
    paint via4
    box values 258.690um 2.525um 258.890um 2.725um
    paint via3
    box values 259.790um -1.585um 260.890um -0.785um
    paint metal5
    box values 259.990um -1.485um 260.590um 6.925um
    paint metal4
    box values 260.190um -1.285um 260.390um -1.085um
    paint via4
    box values 260.190um 6.525um 260.390um 6.725um
    paint via3
    box values 0um 0um 0um 0um
    getcell cmim_w30_l30 child 0um 0um parent 286.590um -19.685um
    identify XCD
    box values 283.090um 0.125um 289.090um 1.925um
    paint metal6
    box values 283.490um 0.525um 284.490um 1.525um
    paint metal5
    box values 283.680um 0.715um 284.300um 1.335um
    paint via5
    box values 283.690um 0.725um 284.290um 1.325um
    paint metal4
    box values 283.890um 0.925um 284.090um 1.125um
    paint via4
    box values 283.890um 0.925um 284.090um 1.125um
    paint via3
    box values 284.990um 8.415um 286.090um 9.215um
    paint metal5
    box values 285.190um 8.515um 285.790um 10.125um
    paint metal4
    box values 285.390um 8.715um 285.590um 8.915um
    paint via4
    box values 285.390um 9.725um 285.590um 9.925um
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
    box values 283.790um 0.825um 284.390um 1.225um
    label VBIAS c metal3
    port make 7
    box values 105.780um 6.425um 106.380um 6.825um
    label VDD c metal3
    port make 8
    box values -0.500um 6.410um 0.500um 6.910um
    label VSS c metal1
    port make 9

    # outline and views
    box values -28.050um -20.885um 317.790um 20.885um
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
