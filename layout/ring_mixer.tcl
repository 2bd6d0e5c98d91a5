# made by bin/sizer views spec/ring_mixer.sizes
drc off
gds readonly true
gds flatten false

# Magic goes on after a failed command and ends with status 0, so every step runs inside one catch
proc draw {} {
    foreach kind {npn13G2_nx10 rppd_w0p5_l60 rppd_w0p5_l50 npn13G2_nx1 ptap1_1u nmos_w4_l1_ng1 nmos_w0p5_l1_ng1 rppd_w0p5_l20 rppd_w0p5_l10 ntap1_1u pmos_w2_l1_ng1 pmos_w0p15_l20_ng1 pmos_w1p76_l1_ng1 pmos_w60_l1_ng4 pmos_w40_l0p2_ng2 cmim_w25_l25 cmim_w30_l30} {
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
    # XRS body 30.060 -23.985 90.060 -23.485 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l60 90 child 0um 0um parent 30.060um -23.485um
    identify XRS
    box values 29.680um -23.835um 29.880um -23.635um
    paint via1
    box values 90.240um -23.835um 90.440um -23.635um
    paint via1
    # XR2_2 body 92.080 -23.985 142.080 -23.485 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 92.080um -23.485um
    identify XR2_2
    box values 91.700um -23.835um 91.900um -23.635um
    paint via1
    box values 142.260um -23.835um 142.460um -23.635um
    paint via1
    # XR2_4 body 144.100 -23.985 194.100 -23.485 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 144.100um -23.485um
    identify XR2_4
    box values 143.720um -23.835um 143.920um -23.635um
    paint via1
    box values 194.280um -23.835um 194.480um -23.635um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 198.860um -20.855um
    identify XQD1
    box values 197.935um -19.835um 198.535um -18.655um
    paint metal1
    box values 198.135um -19.155um 198.335um -18.955um
    paint via1
    box values 198.710um -22.755um 199.010um -21.875um
    paint metal1
    box values 198.760um -22.605um 198.960um -22.405um
    paint via1
    box values 195.710um -23.985um 202.010um -23.485um
    paint psd
    box values 195.710um -23.985um 202.010um -23.485um
    paint metal1
    box values 195.780um -23.915um 201.940um -23.555um
    paint psc
    box values 200.760um -23.835um 200.960um -23.635um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 206.360um -20.855um
    identify XQR
    box values 205.435um -19.835um 206.035um -18.655um
    paint metal1
    box values 205.635um -19.155um 205.835um -18.955um
    paint via1
    box values 206.210um -22.755um 206.510um -21.875um
    paint metal1
    box values 206.260um -22.605um 206.460um -22.405um
    paint via1
    box values 203.210um -23.985um 209.510um -23.485um
    paint psd
    box values 203.210um -23.985um 209.510um -23.485um
    paint metal1
    box values 203.280um -23.915um 209.440um -23.555um
    paint psc
    box values 208.260um -23.835um 208.460um -23.635um
    paint via1
    box values 0um 0um 0um 0um
    getcell npn13G2_nx1 child 0um 0um parent 213.860um -20.855um
    identify XQD2
    box values 212.935um -19.835um 213.535um -18.655um
    paint metal1
    box values 213.135um -19.155um 213.335um -18.955um
    paint via1
    box values 213.710um -22.755um 214.010um -21.875um
    paint metal1
    box values 213.760um -22.605um 213.960um -22.405um
    paint via1
    box values 210.710um -23.985um 217.010um -23.485um
    paint psd
    box values 210.710um -23.985um 217.010um -23.485um
    paint metal1
    box values 210.780um -23.915um 216.940um -23.555um
    paint psc
    box values 215.760um -23.835um 215.960um -23.635um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 218.040um -24.155um
    identify ptap_1
    box values 218.440um -23.605um 218.640um -23.405um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 219.920um -23.335um
    identify XMN1
    box values 219.920um -19.435um 220.220um -18.835um
    paint metal1
    box values 219.970um -19.135um 220.170um -18.935um
    paint via1
    box values 221.300um -19.435um 221.600um -18.835um
    paint metal1
    box values 221.350um -19.135um 221.550um -18.935um
    paint via1
    box values 220.260um -23.955um 221.260um -23.495um
    paint poly
    box values 220.260um -23.955um 221.260um -23.655um
    paint poly
    box values 220.610um -24.135um 220.910um -23.575um
    paint metal1
    box values 220.680um -23.885um 220.840um -23.725um
    paint pc
    box values 220.660um -24.095um 220.860um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 222.500um -23.335um
    identify XMN2_1
    box values 222.500um -19.435um 222.800um -18.835um
    paint metal1
    box values 222.550um -19.135um 222.750um -18.935um
    paint via1
    box values 223.880um -19.435um 224.180um -18.835um
    paint metal1
    box values 223.930um -19.135um 224.130um -18.935um
    paint via1
    box values 222.840um -23.955um 223.840um -23.495um
    paint poly
    box values 222.840um -23.955um 223.840um -23.655um
    paint poly
    box values 223.190um -24.135um 223.490um -23.575um
    paint metal1
    box values 223.260um -23.885um 223.420um -23.725um
    paint pc
    box values 223.240um -24.095um 223.440um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 225.080um -23.335um
    identify XMN2_2
    box values 225.080um -19.435um 225.380um -18.835um
    paint metal1
    box values 225.130um -19.135um 225.330um -18.935um
    paint via1
    box values 226.460um -19.435um 226.760um -18.835um
    paint metal1
    box values 226.510um -19.135um 226.710um -18.935um
    paint via1
    box values 225.420um -23.955um 226.420um -23.495um
    paint poly
    box values 225.420um -23.955um 226.420um -23.655um
    paint poly
    box values 225.770um -24.135um 226.070um -23.575um
    paint metal1
    box values 225.840um -23.885um 226.000um -23.725um
    paint pc
    box values 225.820um -24.095um 226.020um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 227.660um -23.335um
    identify XMN2_3
    box values 227.660um -19.435um 227.960um -18.835um
    paint metal1
    box values 227.710um -19.135um 227.910um -18.935um
    paint via1
    box values 229.040um -19.435um 229.340um -18.835um
    paint metal1
    box values 229.090um -19.135um 229.290um -18.935um
    paint via1
    box values 228.000um -23.955um 229.000um -23.495um
    paint poly
    box values 228.000um -23.955um 229.000um -23.655um
    paint poly
    box values 228.350um -24.135um 228.650um -23.575um
    paint metal1
    box values 228.420um -23.885um 228.580um -23.725um
    paint pc
    box values 228.400um -24.095um 228.600um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 230.220um -24.155um
    identify ptap_2
    box values 230.620um -23.605um 230.820um -23.405um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 232.100um -23.335um
    identify XMN2_4
    box values 232.100um -19.435um 232.400um -18.835um
    paint metal1
    box values 232.150um -19.135um 232.350um -18.935um
    paint via1
    box values 233.480um -19.435um 233.780um -18.835um
    paint metal1
    box values 233.530um -19.135um 233.730um -18.935um
    paint via1
    box values 232.440um -23.955um 233.440um -23.495um
    paint poly
    box values 232.440um -23.955um 233.440um -23.655um
    paint poly
    box values 232.790um -24.135um 233.090um -23.575um
    paint metal1
    box values 232.860um -23.885um 233.020um -23.725um
    paint pc
    box values 232.840um -24.095um 233.040um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 234.680um -23.335um
    identify XMN2_5
    box values 234.680um -19.435um 234.980um -18.835um
    paint metal1
    box values 234.730um -19.135um 234.930um -18.935um
    paint via1
    box values 236.060um -19.435um 236.360um -18.835um
    paint metal1
    box values 236.110um -19.135um 236.310um -18.935um
    paint via1
    box values 235.020um -23.955um 236.020um -23.495um
    paint poly
    box values 235.020um -23.955um 236.020um -23.655um
    paint poly
    box values 235.370um -24.135um 235.670um -23.575um
    paint metal1
    box values 235.440um -23.885um 235.600um -23.725um
    paint pc
    box values 235.420um -24.095um 235.620um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 237.260um -23.335um
    identify XMN2_6
    box values 237.260um -19.435um 237.560um -18.835um
    paint metal1
    box values 237.310um -19.135um 237.510um -18.935um
    paint via1
    box values 238.640um -19.435um 238.940um -18.835um
    paint metal1
    box values 238.690um -19.135um 238.890um -18.935um
    paint via1
    box values 237.600um -23.955um 238.600um -23.495um
    paint poly
    box values 237.600um -23.955um 238.600um -23.655um
    paint poly
    box values 237.950um -24.135um 238.250um -23.575um
    paint metal1
    box values 238.020um -23.885um 238.180um -23.725um
    paint pc
    box values 238.000um -24.095um 238.200um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 239.840um -23.335um
    identify XMN2_7
    box values 239.840um -19.435um 240.140um -18.835um
    paint metal1
    box values 239.890um -19.135um 240.090um -18.935um
    paint via1
    box values 241.220um -19.435um 241.520um -18.835um
    paint metal1
    box values 241.270um -19.135um 241.470um -18.935um
    paint via1
    box values 240.180um -23.955um 241.180um -23.495um
    paint poly
    box values 240.180um -23.955um 241.180um -23.655um
    paint poly
    box values 240.530um -24.135um 240.830um -23.575um
    paint metal1
    box values 240.600um -23.885um 240.760um -23.725um
    paint pc
    box values 240.580um -24.095um 240.780um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 242.400um -24.155um
    identify ptap_3
    box values 242.800um -23.605um 243.000um -23.405um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 244.280um -23.335um
    identify XMN2_8
    box values 244.280um -19.435um 244.580um -18.835um
    paint metal1
    box values 244.330um -19.135um 244.530um -18.935um
    paint via1
    box values 245.660um -19.435um 245.960um -18.835um
    paint metal1
    box values 245.710um -19.135um 245.910um -18.935um
    paint via1
    box values 244.620um -23.955um 245.620um -23.495um
    paint poly
    box values 244.620um -23.955um 245.620um -23.655um
    paint poly
    box values 244.970um -24.135um 245.270um -23.575um
    paint metal1
    box values 245.040um -23.885um 245.200um -23.725um
    paint pc
    box values 245.020um -24.095um 245.220um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 246.860um -23.335um
    identify XMS2
    box values 246.860um -19.435um 247.160um -18.835um
    paint metal1
    box values 246.910um -19.135um 247.110um -18.935um
    paint via1
    box values 248.240um -19.435um 248.540um -18.835um
    paint metal1
    box values 248.290um -19.135um 248.490um -18.935um
    paint via1
    box values 247.200um -23.955um 248.200um -23.495um
    paint poly
    box values 247.200um -23.955um 248.200um -23.655um
    paint poly
    box values 247.550um -24.135um 247.850um -23.575um
    paint metal1
    box values 247.620um -23.885um 247.780um -23.725um
    paint pc
    box values 247.600um -24.095um 247.800um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w0p5_l1_ng1 child 0um 0um parent 249.440um -23.335um
    identify XMS3
    box values 249.440um -22.935um 249.740um -22.335um
    paint metal1
    box values 249.490um -22.635um 249.690um -22.435um
    paint via1
    box values 250.820um -22.935um 251.120um -22.335um
    paint metal1
    box values 250.870um -22.635um 251.070um -22.435um
    paint via1
    box values 249.780um -23.955um 250.780um -23.495um
    paint poly
    box values 249.780um -23.955um 250.780um -23.655um
    paint poly
    box values 250.130um -24.135um 250.430um -23.575um
    paint metal1
    box values 250.200um -23.885um 250.360um -23.725um
    paint pc
    box values 250.180um -24.095um 250.380um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 252.020um -23.335um
    identify XMN3_1
    box values 252.020um -19.435um 252.320um -18.835um
    paint metal1
    box values 252.070um -19.135um 252.270um -18.935um
    paint via1
    box values 253.400um -19.435um 253.700um -18.835um
    paint metal1
    box values 253.450um -19.135um 253.650um -18.935um
    paint via1
    box values 252.360um -23.955um 253.360um -23.495um
    paint poly
    box values 252.360um -23.955um 253.360um -23.655um
    paint poly
    box values 252.710um -24.135um 253.010um -23.575um
    paint metal1
    box values 252.780um -23.885um 252.940um -23.725um
    paint pc
    box values 252.760um -24.095um 252.960um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 254.580um -24.155um
    identify ptap_4
    box values 254.980um -23.605um 255.180um -23.405um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 256.460um -23.335um
    identify XMN3_2
    box values 256.460um -19.435um 256.760um -18.835um
    paint metal1
    box values 256.510um -19.135um 256.710um -18.935um
    paint via1
    box values 257.840um -19.435um 258.140um -18.835um
    paint metal1
    box values 257.890um -19.135um 258.090um -18.935um
    paint via1
    box values 256.800um -23.955um 257.800um -23.495um
    paint poly
    box values 256.800um -23.955um 257.800um -23.655um
    paint poly
    box values 257.150um -24.135um 257.450um -23.575um
    paint metal1
    box values 257.220um -23.885um 257.380um -23.725um
    paint pc
    box values 257.200um -24.095um 257.400um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 259.040um -23.335um
    identify XMN4_1
    box values 259.040um -19.435um 259.340um -18.835um
    paint metal1
    box values 259.090um -19.135um 259.290um -18.935um
    paint via1
    box values 260.420um -19.435um 260.720um -18.835um
    paint metal1
    box values 260.470um -19.135um 260.670um -18.935um
    paint via1
    box values 259.380um -23.955um 260.380um -23.495um
    paint poly
    box values 259.380um -23.955um 260.380um -23.655um
    paint poly
    box values 259.730um -24.135um 260.030um -23.575um
    paint metal1
    box values 259.800um -23.885um 259.960um -23.725um
    paint pc
    box values 259.780um -24.095um 259.980um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 261.620um -23.335um
    identify XMN4_2
    box values 261.620um -19.435um 261.920um -18.835um
    paint metal1
    box values 261.670um -19.135um 261.870um -18.935um
    paint via1
    box values 263.000um -19.435um 263.300um -18.835um
    paint metal1
    box values 263.050um -19.135um 263.250um -18.935um
    paint via1
    box values 261.960um -23.955um 262.960um -23.495um
    paint poly
    box values 261.960um -23.955um 262.960um -23.655um
    paint poly
    box values 262.310um -24.135um 262.610um -23.575um
    paint metal1
    box values 262.380um -23.885um 262.540um -23.725um
    paint pc
    box values 262.360um -24.095um 262.560um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 264.200um -23.335um
    identify XMN5_1
    box values 264.200um -19.435um 264.500um -18.835um
    paint metal1
    box values 264.250um -19.135um 264.450um -18.935um
    paint via1
    box values 265.580um -19.435um 265.880um -18.835um
    paint metal1
    box values 265.630um -19.135um 265.830um -18.935um
    paint via1
    box values 264.540um -23.955um 265.540um -23.495um
    paint poly
    box values 264.540um -23.955um 265.540um -23.655um
    paint poly
    box values 264.890um -24.135um 265.190um -23.575um
    paint metal1
    box values 264.960um -23.885um 265.120um -23.725um
    paint pc
    box values 264.940um -24.095um 265.140um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 266.760um -24.155um
    identify ptap_5
    box values 267.160um -23.605um 267.360um -23.405um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 268.640um -23.335um
    identify XMN5_2
    box values 268.640um -19.435um 268.940um -18.835um
    paint metal1
    box values 268.690um -19.135um 268.890um -18.935um
    paint via1
    box values 270.020um -19.435um 270.320um -18.835um
    paint metal1
    box values 270.070um -19.135um 270.270um -18.935um
    paint via1
    box values 268.980um -23.955um 269.980um -23.495um
    paint poly
    box values 268.980um -23.955um 269.980um -23.655um
    paint poly
    box values 269.330um -24.135um 269.630um -23.575um
    paint metal1
    box values 269.400um -23.885um 269.560um -23.725um
    paint pc
    box values 269.380um -24.095um 269.580um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 271.220um -23.335um
    identify XMN6_1
    box values 271.220um -19.435um 271.520um -18.835um
    paint metal1
    box values 271.270um -19.135um 271.470um -18.935um
    paint via1
    box values 272.600um -19.435um 272.900um -18.835um
    paint metal1
    box values 272.650um -19.135um 272.850um -18.935um
    paint via1
    box values 271.560um -23.955um 272.560um -23.495um
    paint poly
    box values 271.560um -23.955um 272.560um -23.655um
    paint poly
    box values 271.910um -24.135um 272.210um -23.575um
    paint metal1
    box values 271.980um -23.885um 272.140um -23.725um
    paint pc
    box values 271.960um -24.095um 272.160um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell nmos_w4_l1_ng1 child 0um 0um parent 273.800um -23.335um
    identify XMN6_2
    box values 273.800um -19.435um 274.100um -18.835um
    paint metal1
    box values 273.850um -19.135um 274.050um -18.935um
    paint via1
    box values 275.180um -19.435um 275.480um -18.835um
    paint metal1
    box values 275.230um -19.135um 275.430um -18.935um
    paint via1
    box values 274.140um -23.955um 275.140um -23.495um
    paint poly
    box values 274.140um -23.955um 275.140um -23.655um
    paint poly
    box values 274.490um -24.135um 274.790um -23.575um
    paint metal1
    box values 274.560um -23.885um 274.720um -23.725um
    paint pc
    box values 274.540um -24.095um 274.740um -23.895um
    paint via1
    box values 0um 0um 0um 0um
    getcell ptap1_1u child 0um 0um parent 276.360um -24.155um
    identify ptap_6
    box values 276.760um -23.605um 276.960um -23.405um
    paint via1
    # XR2_1 body 30.060 4.325 80.060 4.825 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 30.060um 4.825um
    identify XR2_1
    box values 29.680um 4.475um 29.880um 4.675um
    paint via1
    box values 80.240um 4.475um 80.440um 4.675um
    paint via1
    # XR2_3 body 82.080 4.325 132.080 4.825 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l50 90 child 0um 0um parent 82.080um 4.825um
    identify XR2_3
    box values 81.700um 4.475um 81.900um 4.675um
    paint via1
    box values 132.260um 4.475um 132.460um 4.675um
    paint via1
    # XRZ body 134.100 4.325 154.100 4.825 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l20 90 child 0um 0um parent 134.100um 4.825um
    identify XRZ
    box values 133.720um 4.475um 133.920um 4.675um
    paint via1
    box values 154.280um 4.475um 154.480um 4.675um
    paint via1
    # XR1 body 156.120 4.325 166.120 4.825 um, clear of metal
    box values 0um 0um 0um 0um
    getcell rppd_w0p5_l10 90 child 0um 0um parent 156.120um 4.825um
    identify XR1
    box values 155.740um 4.475um 155.940um 4.675um
    paint via1
    box values 166.300um 4.475um 166.500um 4.675um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 169.370um 5.365um
    identify ntap_VDD_1
    box values 169.770um 4.615um 169.970um 4.815um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 171.770um 6.625um
    identify XMP1
    box values 171.770um 4.125um 172.070um 4.725um
    paint metal1
    box values 171.820um 4.225um 172.020um 4.425um
    paint via1
    box values 173.150um 4.125um 173.450um 4.725um
    paint metal1
    box values 173.200um 4.225um 173.400um 4.425um
    paint via1
    box values 172.110um 6.785um 173.110um 7.245um
    paint poly
    box values 172.110um 6.945um 173.110um 7.245um
    paint poly
    box values 172.460um 6.865um 172.760um 7.425um
    paint metal1
    box values 172.530um 7.015um 172.690um 7.175um
    paint pc
    box values 172.510um 7.185um 172.710um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 174.970um 6.625um
    identify XMP2
    box values 174.970um 4.125um 175.270um 4.725um
    paint metal1
    box values 175.020um 4.225um 175.220um 4.425um
    paint via1
    box values 176.350um 4.125um 176.650um 4.725um
    paint metal1
    box values 176.400um 4.225um 176.600um 4.425um
    paint via1
    box values 175.310um 6.785um 176.310um 7.245um
    paint poly
    box values 175.310um 6.945um 176.310um 7.245um
    paint poly
    box values 175.660um 6.865um 175.960um 7.425um
    paint metal1
    box values 175.730um 7.015um 175.890um 7.175um
    paint pc
    box values 175.710um 7.185um 175.910um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 178.050um 5.365um
    identify ntap_VDD_2
    box values 178.450um 4.615um 178.650um 4.815um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w0p15_l20_ng1 v child 0um 0um parent 180.450um 4.905um
    identify XMS1
    box values 180.450um 4.125um 180.750um 4.725um
    paint metal1
    box values 180.500um 4.225um 180.700um 4.425um
    paint via1
    box values 200.890um 4.125um 201.190um 4.725um
    paint metal1
    box values 200.940um 4.225um 201.140um 4.425um
    paint via1
    box values 180.820um 4.990um 200.820um 5.525um
    paint poly
    box values 180.820um 5.225um 200.820um 5.525um
    paint poly
    box values 190.670um 5.145um 190.970um 5.705um
    paint metal1
    box values 190.740um 5.295um 190.900um 5.455um
    paint pc
    box values 190.720um 5.465um 190.920um 5.665um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 202.590um 5.365um
    identify ntap_VDD_3
    box values 202.990um 4.615um 203.190um 4.815um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 204.990um 6.625um
    identify XMP3_1
    box values 204.990um 4.125um 205.290um 4.725um
    paint metal1
    box values 205.040um 4.225um 205.240um 4.425um
    paint via1
    box values 206.370um 4.125um 206.670um 4.725um
    paint metal1
    box values 206.420um 4.225um 206.620um 4.425um
    paint via1
    box values 205.330um 6.785um 206.330um 7.245um
    paint poly
    box values 205.330um 6.945um 206.330um 7.245um
    paint poly
    box values 205.680um 6.865um 205.980um 7.425um
    paint metal1
    box values 205.750um 7.015um 205.910um 7.175um
    paint pc
    box values 205.730um 7.185um 205.930um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 208.190um 6.625um
    identify XMP3_2
    box values 208.190um 4.125um 208.490um 4.725um
    paint metal1
    box values 208.240um 4.225um 208.440um 4.425um
    paint via1
    box values 209.570um 4.125um 209.870um 4.725um
    paint metal1
    box values 209.620um 4.225um 209.820um 4.425um
    paint via1
    box values 208.530um 6.785um 209.530um 7.245um
    paint poly
    box values 208.530um 6.945um 209.530um 7.245um
    paint poly
    box values 208.880um 6.865um 209.180um 7.425um
    paint metal1
    box values 208.950um 7.015um 209.110um 7.175um
    paint pc
    box values 208.930um 7.185um 209.130um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 211.390um 6.625um
    identify XMP3_3
    box values 211.390um 4.125um 211.690um 4.725um
    paint metal1
    box values 211.440um 4.225um 211.640um 4.425um
    paint via1
    box values 212.770um 4.125um 213.070um 4.725um
    paint metal1
    box values 212.820um 4.225um 213.020um 4.425um
    paint via1
    box values 211.730um 6.785um 212.730um 7.245um
    paint poly
    box values 211.730um 6.945um 212.730um 7.245um
    paint poly
    box values 212.080um 6.865um 212.380um 7.425um
    paint metal1
    box values 212.150um 7.015um 212.310um 7.175um
    paint pc
    box values 212.130um 7.185um 212.330um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w1p76_l1_ng1 v child 0um 0um parent 214.590um 6.385um
    identify XMP4
    box values 214.590um 4.125um 214.890um 4.725um
    paint metal1
    box values 214.640um 4.225um 214.840um 4.425um
    paint via1
    box values 215.970um 4.125um 216.270um 4.725um
    paint metal1
    box values 216.020um 4.225um 216.220um 4.425um
    paint via1
    box values 214.930um 6.545um 215.930um 7.005um
    paint poly
    box values 214.930um 6.705um 215.930um 7.005um
    paint poly
    box values 215.280um 6.625um 215.580um 7.185um
    paint metal1
    box values 215.350um 6.775um 215.510um 6.935um
    paint pc
    box values 215.330um 6.945um 215.530um 7.145um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 217.670um 5.365um
    identify ntap_VDD_4
    box values 218.070um 4.615um 218.270um 4.815um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 220.070um 6.625um
    identify XMP6
    box values 220.070um 4.125um 220.370um 4.725um
    paint metal1
    box values 220.120um 4.225um 220.320um 4.425um
    paint via1
    box values 221.450um 4.125um 221.750um 4.725um
    paint metal1
    box values 221.500um 4.225um 221.700um 4.425um
    paint via1
    box values 220.410um 6.785um 221.410um 7.245um
    paint poly
    box values 220.410um 6.945um 221.410um 7.245um
    paint poly
    box values 220.760um 6.865um 221.060um 7.425um
    paint metal1
    box values 220.830um 7.015um 220.990um 7.175um
    paint pc
    box values 220.810um 7.185um 221.010um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w2_l1_ng1 v child 0um 0um parent 223.270um 6.625um
    identify XMP7
    box values 223.270um 4.125um 223.570um 4.725um
    paint metal1
    box values 223.320um 4.225um 223.520um 4.425um
    paint via1
    box values 224.650um 4.125um 224.950um 4.725um
    paint metal1
    box values 224.700um 4.225um 224.900um 4.425um
    paint via1
    box values 223.610um 6.785um 224.610um 7.245um
    paint poly
    box values 223.610um 6.945um 224.610um 7.245um
    paint poly
    box values 223.960um 6.865um 224.260um 7.425um
    paint metal1
    box values 224.030um 7.015um 224.190um 7.175um
    paint pc
    box values 224.010um 7.185um 224.210um 7.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 226.350um 5.365um
    identify ntap_VDD_5
    box values 226.750um 4.615um 226.950um 4.815um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 228.750um 19.625um
    identify XMP5_1
    box values 228.750um 4.125um 229.050um 4.725um
    paint metal1
    box values 228.800um 4.225um 229.000um 4.425um
    paint via1
    box values 230.130um 4.125um 230.430um 4.725um
    paint metal1
    box values 230.180um 4.225um 230.380um 4.425um
    paint via1
    box values 231.510um 4.125um 231.810um 4.725um
    paint metal1
    box values 231.560um 4.225um 231.760um 4.425um
    paint via1
    box values 232.890um 4.125um 233.190um 4.725um
    paint metal1
    box values 232.940um 4.225um 233.140um 4.425um
    paint via1
    box values 234.270um 4.125um 234.570um 4.725um
    paint metal1
    box values 234.320um 4.225um 234.520um 4.425um
    paint via1
    box values 229.090um 19.785um 230.090um 20.245um
    paint poly
    box values 230.470um 19.785um 231.470um 20.245um
    paint poly
    box values 231.850um 19.785um 232.850um 20.245um
    paint poly
    box values 233.230um 19.785um 234.230um 20.245um
    paint poly
    box values 229.090um 19.945um 234.230um 20.245um
    paint poly
    box values 231.510um 19.865um 231.810um 20.425um
    paint metal1
    box values 231.580um 20.015um 231.740um 20.175um
    paint pc
    box values 231.560um 20.185um 231.760um 20.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 235.970um 5.365um
    identify ntap_VDD_6
    box values 236.370um 4.615um 236.570um 4.815um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 238.370um 19.625um
    identify XMP5_2
    box values 238.370um 4.125um 238.670um 4.725um
    paint metal1
    box values 238.420um 4.225um 238.620um 4.425um
    paint via1
    box values 239.750um 4.125um 240.050um 4.725um
    paint metal1
    box values 239.800um 4.225um 240.000um 4.425um
    paint via1
    box values 241.130um 4.125um 241.430um 4.725um
    paint metal1
    box values 241.180um 4.225um 241.380um 4.425um
    paint via1
    box values 242.510um 4.125um 242.810um 4.725um
    paint metal1
    box values 242.560um 4.225um 242.760um 4.425um
    paint via1
    box values 243.890um 4.125um 244.190um 4.725um
    paint metal1
    box values 243.940um 4.225um 244.140um 4.425um
    paint via1
    box values 238.710um 19.785um 239.710um 20.245um
    paint poly
    box values 240.090um 19.785um 241.090um 20.245um
    paint poly
    box values 241.470um 19.785um 242.470um 20.245um
    paint poly
    box values 242.850um 19.785um 243.850um 20.245um
    paint poly
    box values 238.710um 19.945um 243.850um 20.245um
    paint poly
    box values 241.130um 19.865um 241.430um 20.425um
    paint metal1
    box values 241.200um 20.015um 241.360um 20.175um
    paint pc
    box values 241.180um 20.185um 241.380um 20.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 245.590um 5.365um
    identify ntap_VDD_7
    box values 245.990um 4.615um 246.190um 4.815um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 247.990um 19.625um
    identify XMP5_3
    box values 247.990um 4.125um 248.290um 4.725um
    paint metal1
    box values 248.040um 4.225um 248.240um 4.425um
    paint via1
    box values 249.370um 4.125um 249.670um 4.725um
    paint metal1
    box values 249.420um 4.225um 249.620um 4.425um
    paint via1
    box values 250.750um 4.125um 251.050um 4.725um
    paint metal1
    box values 250.800um 4.225um 251.000um 4.425um
    paint via1
    box values 252.130um 4.125um 252.430um 4.725um
    paint metal1
    box values 252.180um 4.225um 252.380um 4.425um
    paint via1
    box values 253.510um 4.125um 253.810um 4.725um
    paint metal1
    box values 253.560um 4.225um 253.760um 4.425um
    paint via1
    box values 248.330um 19.785um 249.330um 20.245um
    paint poly
    box values 249.710um 19.785um 250.710um 20.245um
    paint poly
    box values 251.090um 19.785um 252.090um 20.245um
    paint poly
    box values 252.470um 19.785um 253.470um 20.245um
    paint poly
    box values 248.330um 19.945um 253.470um 20.245um
    paint poly
    box values 250.750um 19.865um 251.050um 20.425um
    paint metal1
    box values 250.820um 20.015um 250.980um 20.175um
    paint pc
    box values 250.800um 20.185um 251.000um 20.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 255.210um 5.365um
    identify ntap_VDD_8
    box values 255.610um 4.615um 255.810um 4.815um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w60_l1_ng4 v child 0um 0um parent 257.610um 19.625um
    identify XMP5_4
    box values 257.610um 4.125um 257.910um 4.725um
    paint metal1
    box values 257.660um 4.225um 257.860um 4.425um
    paint via1
    box values 258.990um 4.125um 259.290um 4.725um
    paint metal1
    box values 259.040um 4.225um 259.240um 4.425um
    paint via1
    box values 260.370um 4.125um 260.670um 4.725um
    paint metal1
    box values 260.420um 4.225um 260.620um 4.425um
    paint via1
    box values 261.750um 4.125um 262.050um 4.725um
    paint metal1
    box values 261.800um 4.225um 262.000um 4.425um
    paint via1
    box values 263.130um 4.125um 263.430um 4.725um
    paint metal1
    box values 263.180um 4.225um 263.380um 4.425um
    paint via1
    box values 257.950um 19.785um 258.950um 20.245um
    paint poly
    box values 259.330um 19.785um 260.330um 20.245um
    paint poly
    box values 260.710um 19.785um 261.710um 20.245um
    paint poly
    box values 262.090um 19.785um 263.090um 20.245um
    paint poly
    box values 257.950um 19.945um 263.090um 20.245um
    paint poly
    box values 260.370um 19.865um 260.670um 20.425um
    paint metal1
    box values 260.440um 20.015um 260.600um 20.175um
    paint pc
    box values 260.420um 20.185um 260.620um 20.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell pmos_w40_l0p2_ng2 v child 0um 0um parent 264.950um 24.625um
    identify XMP8
    box values 264.950um 4.125um 265.250um 4.725um
    paint metal1
    box values 265.000um 4.225um 265.200um 4.425um
    paint via1
    box values 265.530um 4.125um 265.830um 4.725um
    paint metal1
    box values 265.580um 4.225um 265.780um 4.425um
    paint via1
    box values 266.110um 4.125um 266.410um 4.725um
    paint metal1
    box values 266.160um 4.225um 266.360um 4.425um
    paint via1
    box values 265.290um 24.785um 265.490um 25.245um
    paint poly
    box values 265.870um 24.785um 266.070um 25.245um
    paint poly
    box values 265.290um 24.945um 266.070um 25.245um
    paint poly
    box values 265.530um 24.865um 265.830um 25.425um
    paint metal1
    box values 265.600um 25.015um 265.760um 25.175um
    paint pc
    box values 265.580um 25.185um 265.780um 25.385um
    paint via1
    box values 0um 0um 0um 0um
    getcell ntap1_1u v child 0um 0um parent 267.810um 5.365um
    identify ntap_VDD_9
    box values 268.210um 4.615um 268.410um 4.815um
    paint via1
    box values 169.130um 4.125um 269.050um 25.785um
    paint nwell

    # core_bias stubs and tracks
    box values 27.250um -25.385um 216.210um -24.985um
    paint metal3
    box values 206.010um -26.185um 282.740um -25.785um
    paint metal3
    box values 220.410um -25.385um 281.140um -24.985um
    paint metal3
    box values 249.930um -26.985um 284.340um -26.585um
    paint metal3
    box values 259.530um -27.785um 279.540um -27.385um
    paint metal3
    box values 264.690um -28.585um 285.140um -28.185um
    paint metal3
    box values 27.250um -16.275um 277.210um -15.875um
    paint metal3
    box values 29.430um -15.475um 244.780um -15.075um
    paint metal3
    box values 91.450um -14.675um 285.940um -14.275um
    paint metal3
    box values 142.010um -13.875um 286.740um -13.475um
    paint metal3
    box values 143.470um -13.075um 287.540um -12.675um
    paint metal3
    box values 205.385um -12.275um 282.740um -11.875um
    paint metal3
    box values 221.100um -11.475um 281.140um -11.075um
    paint metal3
    box values 223.680um -10.675um 281.940um -10.275um
    paint metal3
    box values 248.040um -15.475um 284.340um -15.075um
    paint metal3
    box values 253.200um -9.875um 269.140um -9.475um
    paint metal3
    box values 260.220um -9.075um 283.540um -8.675um
    paint metal3
    box values 265.380um -8.275um 280.340um -7.875um
    paint metal3
    box values 272.400um -9.875um 279.540um -9.475um
    paint metal3
    box values 29.430um 2.925um 285.140um 3.325um
    paint metal3
    box values 79.990um 2.125um 285.940um 2.525um
    paint metal3
    box values 81.450um 1.325um 286.740um 1.725um
    paint metal3
    box values 132.010um 0.525um 287.540um 0.925um
    paint metal3
    box values 133.470um -0.275um 280.340um 0.125um
    paint metal3
    box values 154.030um -1.075um 225.090um -0.675um
    paint metal3
    box values 155.490um -1.875um 282.740um -1.475um
    paint metal3
    box values 169.520um -2.675um 268.660um -2.275um
    paint metal3
    box values 172.950um -3.475um 281.140um -3.075um
    paint metal3
    box values 176.150um -4.275um 281.940um -3.875um
    paint metal3
    box values 200.690um -5.075um 284.340um -4.675um
    paint metal3
    box values 221.250um -5.875um 283.540um -5.475um
    paint metal3
    box values 225.590um -1.075um 279.540um -0.675um
    paint metal3
    box values 229.930um -6.675um 266.610um -6.275um
    paint metal3
    box values 27.250um 26.585um 191.170um 26.985um
    paint metal3
    box values 172.260um 27.385um 281.940um 27.785um
    paint metal3
    box values 220.560um 26.585um 283.540um 26.985um
    paint metal3
    box values 265.330um 28.185um 280.340um 28.585um
    paint metal3
    box values 29.630um -23.885um 29.930um -15.075um
    paint metal2
    box values 29.680um -15.375um 29.880um -15.175um
    paint via2
    box values 90.190um -23.885um 90.490um -15.875um
    paint metal2
    box values 90.240um -16.175um 90.440um -15.975um
    paint via2
    box values 91.650um -23.885um 91.950um -14.275um
    paint metal2
    box values 91.700um -14.575um 91.900um -14.375um
    paint via2
    box values 142.210um -23.885um 142.510um -13.475um
    paint metal2
    box values 142.260um -13.775um 142.460um -13.575um
    paint via2
    box values 143.670um -23.885um 143.970um -12.675um
    paint metal2
    box values 143.720um -12.975um 143.920um -12.775um
    paint via2
    box values 194.230um -23.885um 194.530um -15.875um
    paint metal2
    box values 194.280um -16.175um 194.480um -15.975um
    paint via2
    box values 198.085um -19.205um 198.385um -15.875um
    paint metal2
    box values 198.135um -16.175um 198.335um -15.975um
    paint via2
    box values 199.210um -20.355um 199.510um -15.875um
    paint metal2
    box values 199.260um -16.175um 199.460um -15.975um
    paint via2
    box values 198.710um -25.385um 199.010um -22.355um
    paint metal2
    box values 198.760um -25.285um 198.960um -25.085um
    paint via2
    box values 200.710um -25.385um 201.010um -23.585um
    paint metal2
    box values 200.760um -25.285um 200.960um -25.085um
    paint via2
    box values 205.585um -19.205um 205.885um -11.875um
    paint metal2
    box values 205.635um -12.175um 205.835um -11.975um
    paint via2
    box values 206.710um -20.355um 207.010um -15.875um
    paint metal2
    box values 206.760um -16.175um 206.960um -15.975um
    paint via2
    box values 206.210um -26.185um 206.510um -22.355um
    paint metal2
    box values 206.260um -26.085um 206.460um -25.885um
    paint via2
    box values 208.210um -25.385um 208.510um -23.585um
    paint metal2
    box values 208.260um -25.285um 208.460um -25.085um
    paint via2
    box values 213.085um -19.205um 213.385um -15.875um
    paint metal2
    box values 213.135um -16.175um 213.335um -15.975um
    paint via2
    box values 214.210um -20.355um 214.510um -15.875um
    paint metal2
    box values 214.260um -16.175um 214.460um -15.975um
    paint via2
    box values 213.710um -25.385um 214.010um -22.355um
    paint metal2
    box values 213.760um -25.285um 213.960um -25.085um
    paint via2
    box values 215.710um -25.385um 216.010um -23.585um
    paint metal2
    box values 215.760um -25.285um 215.960um -25.085um
    paint via2
    box values 218.390um -23.655um 218.690um -15.875um
    paint metal2
    box values 218.440um -16.175um 218.640um -15.975um
    paint via2
    box values 219.920um -19.185um 220.220um -15.875um
    paint metal2
    box values 219.970um -16.175um 220.170um -15.975um
    paint via2
    box values 221.300um -19.185um 221.600um -11.075um
    paint metal2
    box values 221.350um -11.375um 221.550um -11.175um
    paint via2
    box values 220.610um -25.385um 220.910um -23.845um
    paint metal2
    box values 220.660um -25.285um 220.860um -25.085um
    paint via2
    box values 222.500um -19.185um 222.800um -15.075um
    paint metal2
    box values 222.550um -15.375um 222.750um -15.175um
    paint via2
    box values 223.880um -19.185um 224.180um -10.275um
    paint metal2
    box values 223.930um -10.575um 224.130um -10.375um
    paint via2
    box values 223.190um -25.385um 223.490um -23.845um
    paint metal2
    box values 223.240um -25.285um 223.440um -25.085um
    paint via2
    box values 225.080um -19.185um 225.380um -15.075um
    paint metal2
    box values 225.130um -15.375um 225.330um -15.175um
    paint via2
    box values 226.460um -19.185um 226.760um -10.275um
    paint metal2
    box values 226.510um -10.575um 226.710um -10.375um
    paint via2
    box values 225.770um -25.385um 226.070um -23.845um
    paint metal2
    box values 225.820um -25.285um 226.020um -25.085um
    paint via2
    box values 227.660um -19.185um 227.960um -15.075um
    paint metal2
    box values 227.710um -15.375um 227.910um -15.175um
    paint via2
    box values 229.040um -19.185um 229.340um -10.275um
    paint metal2
    box values 229.090um -10.575um 229.290um -10.375um
    paint via2
    box values 228.350um -25.385um 228.650um -23.845um
    paint metal2
    box values 228.400um -25.285um 228.600um -25.085um
    paint via2
    box values 230.570um -23.655um 230.870um -15.875um
    paint metal2
    box values 230.620um -16.175um 230.820um -15.975um
    paint via2
    box values 232.100um -19.185um 232.400um -15.075um
    paint metal2
    box values 232.150um -15.375um 232.350um -15.175um
    paint via2
    box values 233.480um -19.185um 233.780um -10.275um
    paint metal2
    box values 233.530um -10.575um 233.730um -10.375um
    paint via2
    box values 232.790um -25.385um 233.090um -23.845um
    paint metal2
    box values 232.840um -25.285um 233.040um -25.085um
    paint via2
    box values 234.680um -19.185um 234.980um -15.075um
    paint metal2
    box values 234.730um -15.375um 234.930um -15.175um
    paint via2
    box values 236.060um -19.185um 236.360um -10.275um
    paint metal2
    box values 236.110um -10.575um 236.310um -10.375um
    paint via2
    box values 235.370um -25.385um 235.670um -23.845um
    paint metal2
    box values 235.420um -25.285um 235.620um -25.085um
    paint via2
    box values 237.260um -19.185um 237.560um -15.075um
    paint metal2
    box values 237.310um -15.375um 237.510um -15.175um
    paint via2
    box values 238.640um -19.185um 238.940um -10.275um
    paint metal2
    box values 238.690um -10.575um 238.890um -10.375um
    paint via2
    box values 237.950um -25.385um 238.250um -23.845um
    paint metal2
    box values 238.000um -25.285um 238.200um -25.085um
    paint via2
    box values 239.840um -19.185um 240.140um -15.075um
    paint metal2
    box values 239.890um -15.375um 240.090um -15.175um
    paint via2
    box values 241.220um -19.185um 241.520um -10.275um
    paint metal2
    box values 241.270um -10.575um 241.470um -10.375um
    paint via2
    box values 240.530um -25.385um 240.830um -23.845um
    paint metal2
    box values 240.580um -25.285um 240.780um -25.085um
    paint via2
    box values 242.750um -23.655um 243.050um -15.875um
    paint metal2
    box values 242.800um -16.175um 243.000um -15.975um
    paint via2
    box values 244.280um -19.185um 244.580um -15.075um
    paint metal2
    box values 244.330um -15.375um 244.530um -15.175um
    paint via2
    box values 245.660um -19.185um 245.960um -10.275um
    paint metal2
    box values 245.710um -10.575um 245.910um -10.375um
    paint via2
    box values 244.970um -25.385um 245.270um -23.845um
    paint metal2
    box values 245.020um -25.285um 245.220um -25.085um
    paint via2
    box values 246.860um -19.185um 247.160um -15.875um
    paint metal2
    box values 246.910um -16.175um 247.110um -15.975um
    paint via2
    box values 248.240um -19.185um 248.540um -15.075um
    paint metal2
    box values 248.290um -15.375um 248.490um -15.175um
    paint via2
    box values 247.550um -25.385um 247.850um -23.845um
    paint metal2
    box values 247.600um -25.285um 247.800um -25.085um
    paint via2
    box values 249.440um -22.685um 249.740um -11.075um
    paint metal2
    box values 249.490um -11.375um 249.690um -11.175um
    paint via2
    box values 250.820um -22.685um 251.120um -10.275um
    paint metal2
    box values 250.870um -10.575um 251.070um -10.375um
    paint via2
    box values 250.130um -26.985um 250.430um -23.845um
    paint metal2
    box values 250.180um -26.885um 250.380um -26.685um
    paint via2
    box values 252.020um -19.185um 252.320um -15.875um
    paint metal2
    box values 252.070um -16.175um 252.270um -15.975um
    paint via2
    box values 253.400um -19.185um 253.700um -9.475um
    paint metal2
    box values 253.450um -9.775um 253.650um -9.575um
    paint via2
    box values 252.710um -25.385um 253.010um -23.845um
    paint metal2
    box values 252.760um -25.285um 252.960um -25.085um
    paint via2
    box values 254.930um -23.655um 255.230um -15.875um
    paint metal2
    box values 254.980um -16.175um 255.180um -15.975um
    paint via2
    box values 256.460um -19.185um 256.760um -15.875um
    paint metal2
    box values 256.510um -16.175um 256.710um -15.975um
    paint via2
    box values 257.840um -19.185um 258.140um -9.475um
    paint metal2
    box values 257.890um -9.775um 258.090um -9.575um
    paint via2
    box values 257.150um -25.385um 257.450um -23.845um
    paint metal2
    box values 257.200um -25.285um 257.400um -25.085um
    paint via2
    box values 259.040um -19.185um 259.340um -9.475um
    paint metal2
    box values 259.090um -9.775um 259.290um -9.575um
    paint via2
    box values 260.420um -19.185um 260.720um -8.675um
    paint metal2
    box values 260.470um -8.975um 260.670um -8.775um
    paint via2
    box values 259.730um -27.785um 260.030um -23.845um
    paint metal2
    box values 259.780um -27.685um 259.980um -27.485um
    paint via2
    box values 261.620um -19.185um 261.920um -9.475um
    paint metal2
    box values 261.670um -9.775um 261.870um -9.575um
    paint via2
    box values 263.000um -19.185um 263.300um -8.675um
    paint metal2
    box values 263.050um -8.975um 263.250um -8.775um
    paint via2
    box values 262.310um -27.785um 262.610um -23.845um
    paint metal2
    box values 262.360um -27.685um 262.560um -27.485um
    paint via2
    box values 264.200um -19.185um 264.500um -9.475um
    paint metal2
    box values 264.250um -9.775um 264.450um -9.575um
    paint via2
    box values 265.580um -19.185um 265.880um -7.875um
    paint metal2
    box values 265.630um -8.175um 265.830um -7.975um
    paint via2
    box values 264.890um -28.585um 265.190um -23.845um
    paint metal2
    box values 264.940um -28.485um 265.140um -28.285um
    paint via2
    box values 267.110um -23.655um 267.410um -15.875um
    paint metal2
    box values 267.160um -16.175um 267.360um -15.975um
    paint via2
    box values 268.640um -19.185um 268.940um -9.475um
    paint metal2
    box values 268.690um -9.775um 268.890um -9.575um
    paint via2
    box values 270.020um -19.185um 270.320um -7.875um
    paint metal2
    box values 270.070um -8.175um 270.270um -7.975um
    paint via2
    box values 269.330um -28.585um 269.630um -23.845um
    paint metal2
    box values 269.380um -28.485um 269.580um -28.285um
    paint via2
    box values 271.220um -19.185um 271.520um -15.875um
    paint metal2
    box values 271.270um -16.175um 271.470um -15.975um
    paint via2
    box values 272.600um -19.185um 272.900um -9.475um
    paint metal2
    box values 272.650um -9.775um 272.850um -9.575um
    paint via2
    box values 271.910um -25.385um 272.210um -23.845um
    paint metal2
    box values 271.960um -25.285um 272.160um -25.085um
    paint via2
    box values 273.800um -19.185um 274.100um -15.875um
    paint metal2
    box values 273.850um -16.175um 274.050um -15.975um
    paint via2
    box values 275.180um -19.185um 275.480um -9.475um
    paint metal2
    box values 275.230um -9.775um 275.430um -9.575um
    paint via2
    box values 274.490um -25.385um 274.790um -23.845um
    paint metal2
    box values 274.540um -25.285um 274.740um -25.085um
    paint via2
    box values 276.710um -23.655um 277.010um -15.875um
    paint metal2
    box values 276.760um -16.175um 276.960um -15.975um
    paint via2
    box values 29.630um 2.925um 29.930um 4.725um
    paint metal2
    box values 29.680um 3.025um 29.880um 3.225um
    paint via2
    box values 80.190um 2.125um 80.490um 4.725um
    paint metal2
    box values 80.240um 2.225um 80.440um 2.425um
    paint via2
    box values 81.650um 1.325um 81.950um 4.725um
    paint metal2
    box values 81.700um 1.425um 81.900um 1.625um
    paint via2
    box values 132.210um 0.525um 132.510um 4.725um
    paint metal2
    box values 132.260um 0.625um 132.460um 0.825um
    paint via2
    box values 133.670um -0.275um 133.970um 4.725um
    paint metal2
    box values 133.720um -0.175um 133.920um 0.025um
    paint via2
    box values 154.230um -1.075um 154.530um 4.725um
    paint metal2
    box values 154.280um -0.975um 154.480um -0.775um
    paint via2
    box values 155.690um -1.875um 155.990um 4.725um
    paint metal2
    box values 155.740um -1.775um 155.940um -1.575um
    paint via2
    box values 166.250um 2.925um 166.550um 4.725um
    paint metal2
    box values 166.300um 3.025um 166.500um 3.225um
    paint via2
    box values 169.720um -2.675um 170.020um 4.865um
    paint metal2
    box values 169.770um -2.575um 169.970um -2.375um
    paint via2
    box values 171.770um -2.675um 172.070um 4.475um
    paint metal2
    box values 171.820um -2.575um 172.020um -2.375um
    paint via2
    box values 173.150um -3.475um 173.450um 4.475um
    paint metal2
    box values 173.200um -3.375um 173.400um -3.175um
    paint via2
    box values 172.460um 7.135um 172.760um 27.785um
    paint metal2
    box values 172.510um 27.485um 172.710um 27.685um
    paint via2
    box values 174.970um -2.675um 175.270um 4.475um
    paint metal2
    box values 175.020um -2.575um 175.220um -2.375um
    paint via2
    box values 176.350um -4.275um 176.650um 4.475um
    paint metal2
    box values 176.400um -4.175um 176.600um -3.975um
    paint via2
    box values 175.660um 7.135um 175.960um 27.785um
    paint metal2
    box values 175.710um 27.485um 175.910um 27.685um
    paint via2
    box values 178.400um -2.675um 178.700um 4.865um
    paint metal2
    box values 178.450um -2.575um 178.650um -2.375um
    paint via2
    box values 180.450um -2.675um 180.750um 4.475um
    paint metal2
    box values 180.500um -2.575um 180.700um -2.375um
    paint via2
    box values 200.890um -5.075um 201.190um 4.475um
    paint metal2
    box values 200.940um -4.975um 201.140um -4.775um
    paint via2
    box values 190.670um 5.415um 190.970um 26.985um
    paint metal2
    box values 190.720um 26.685um 190.920um 26.885um
    paint via2
    box values 202.940um -2.675um 203.240um 4.865um
    paint metal2
    box values 202.990um -2.575um 203.190um -2.375um
    paint via2
    box values 204.990um -2.675um 205.290um 4.475um
    paint metal2
    box values 205.040um -2.575um 205.240um -2.375um
    paint via2
    box values 206.370um -1.875um 206.670um 4.475um
    paint metal2
    box values 206.420um -1.775um 206.620um -1.575um
    paint via2
    box values 205.680um 7.135um 205.980um 27.785um
    paint metal2
    box values 205.730um 27.485um 205.930um 27.685um
    paint via2
    box values 208.190um -2.675um 208.490um 4.475um
    paint metal2
    box values 208.240um -2.575um 208.440um -2.375um
    paint via2
    box values 209.570um -1.875um 209.870um 4.475um
    paint metal2
    box values 209.620um -1.775um 209.820um -1.575um
    paint via2
    box values 208.880um 7.135um 209.180um 27.785um
    paint metal2
    box values 208.930um 27.485um 209.130um 27.685um
    paint via2
    box values 211.390um -2.675um 211.690um 4.475um
    paint metal2
    box values 211.440um -2.575um 211.640um -2.375um
    paint via2
    box values 212.770um -1.875um 213.070um 4.475um
    paint metal2
    box values 212.820um -1.775um 213.020um -1.575um
    paint via2
    box values 212.080um 7.135um 212.380um 27.785um
    paint metal2
    box values 212.130um 27.485um 212.330um 27.685um
    paint via2
    box values 214.590um -2.675um 214.890um 4.475um
    paint metal2
    box values 214.640um -2.575um 214.840um -2.375um
    paint via2
    box values 215.970um 2.925um 216.270um 4.475um
    paint metal2
    box values 216.020um 3.025um 216.220um 3.225um
    paint via2
    box values 215.280um 6.895um 215.580um 27.785um
    paint metal2
    box values 215.330um 27.485um 215.530um 27.685um
    paint via2
    box values 218.020um -2.675um 218.320um 4.865um
    paint metal2
    box values 218.070um -2.575um 218.270um -2.375um
    paint via2
    box values 220.070um -2.675um 220.370um 4.475um
    paint metal2
    box values 220.120um -2.575um 220.320um -2.375um
    paint via2
    box values 221.450um -5.875um 221.750um 4.475um
    paint metal2
    box values 221.500um -5.775um 221.700um -5.575um
    paint via2
    box values 220.760um 7.135um 221.060um 26.985um
    paint metal2
    box values 220.810um 26.685um 221.010um 26.885um
    paint via2
    box values 223.270um -2.675um 223.570um 4.475um
    paint metal2
    box values 223.320um -2.575um 223.520um -2.375um
    paint via2
    box values 224.650um -0.275um 224.950um 4.475um
    paint metal2
    box values 224.700um -0.175um 224.900um 0.025um
    paint via2
    box values 223.960um 7.135um 224.260um 26.985um
    paint metal2
    box values 224.010um 26.685um 224.210um 26.885um
    paint via2
    box values 226.700um -2.675um 227.000um 4.865um
    paint metal2
    box values 226.750um -2.575um 226.950um -2.375um
    paint via2
    box values 228.750um -2.675um 229.050um 4.475um
    paint metal2
    box values 228.800um -2.575um 229.000um -2.375um
    paint via2
    box values 230.130um -6.675um 230.430um 4.475um
    paint metal2
    box values 230.180um -6.575um 230.380um -6.375um
    paint via2
    box values 231.510um -2.675um 231.810um 4.475um
    paint metal2
    box values 231.560um -2.575um 231.760um -2.375um
    paint via2
    box values 232.890um -6.675um 233.190um 4.475um
    paint metal2
    box values 232.940um -6.575um 233.140um -6.375um
    paint via2
    box values 234.270um -2.675um 234.570um 4.475um
    paint metal2
    box values 234.320um -2.575um 234.520um -2.375um
    paint via2
    box values 231.510um 20.135um 231.810um 27.785um
    paint metal2
    box values 231.560um 27.485um 231.760um 27.685um
    paint via2
    box values 236.320um -2.675um 236.620um 4.865um
    paint metal2
    box values 236.370um -2.575um 236.570um -2.375um
    paint via2
    box values 238.370um -2.675um 238.670um 4.475um
    paint metal2
    box values 238.420um -2.575um 238.620um -2.375um
    paint via2
    box values 239.750um -6.675um 240.050um 4.475um
    paint metal2
    box values 239.800um -6.575um 240.000um -6.375um
    paint via2
    box values 241.130um -2.675um 241.430um 4.475um
    paint metal2
    box values 241.180um -2.575um 241.380um -2.375um
    paint via2
    box values 242.510um -6.675um 242.810um 4.475um
    paint metal2
    box values 242.560um -6.575um 242.760um -6.375um
    paint via2
    box values 243.890um -2.675um 244.190um 4.475um
    paint metal2
    box values 243.940um -2.575um 244.140um -2.375um
    paint via2
    box values 241.130um 20.135um 241.430um 27.785um
    paint metal2
    box values 241.180um 27.485um 241.380um 27.685um
    paint via2
    box values 245.940um -2.675um 246.240um 4.865um
    paint metal2
    box values 245.990um -2.575um 246.190um -2.375um
    paint via2
    box values 247.990um -2.675um 248.290um 4.475um
    paint metal2
    box values 248.040um -2.575um 248.240um -2.375um
    paint via2
    box values 249.370um -6.675um 249.670um 4.475um
    paint metal2
    box values 249.420um -6.575um 249.620um -6.375um
    paint via2
    box values 250.750um -2.675um 251.050um 4.475um
    paint metal2
    box values 250.800um -2.575um 251.000um -2.375um
    paint via2
    box values 252.130um -6.675um 252.430um 4.475um
    paint metal2
    box values 252.180um -6.575um 252.380um -6.375um
    paint via2
    box values 253.510um -2.675um 253.810um 4.475um
    paint metal2
    box values 253.560um -2.575um 253.760um -2.375um
    paint via2
    box values 250.750um 20.135um 251.050um 27.785um
    paint metal2
    box values 250.800um 27.485um 251.000um 27.685um
    paint via2
    box values 255.560um -2.675um 255.860um 4.865um
    paint metal2
    box values 255.610um -2.575um 255.810um -2.375um
    paint via2
    box values 257.610um -2.675um 257.910um 4.475um
    paint metal2
    box values 257.660um -2.575um 257.860um -2.375um
    paint via2
    box values 258.990um -6.675um 259.290um 4.475um
    paint metal2
    box values 259.040um -6.575um 259.240um -6.375um
    paint via2
    box values 260.370um -2.675um 260.670um 4.475um
    paint metal2
    box values 260.420um -2.575um 260.620um -2.375um
    paint via2
    box values 261.750um -6.675um 262.050um 4.475um
    paint metal2
    box values 261.800um -6.575um 262.000um -6.375um
    paint via2
    box values 263.130um -2.675um 263.430um 4.475um
    paint metal2
    box values 263.180um -2.575um 263.380um -2.375um
    paint via2
    box values 260.370um 20.135um 260.670um 27.785um
    paint metal2
    box values 260.420um 27.485um 260.620um 27.685um
    paint via2
    box values 264.950um -6.675um 265.250um 4.475um
    paint metal2
    box values 265.000um -6.575um 265.200um -6.375um
    paint via2
    box values 265.530um -1.075um 265.830um 4.475um
    paint metal2
    box values 265.580um -0.975um 265.780um -0.775um
    paint via2
    box values 266.110um -6.675um 266.410um 4.475um
    paint metal2
    box values 266.160um -6.575um 266.360um -6.375um
    paint via2
    box values 265.530um 25.135um 265.830um 28.585um
    paint metal2
    box values 265.580um 28.285um 265.780um 28.485um
    paint via2
    box values 268.160um -2.675um 268.460um 4.865um
    paint metal2
    box values 268.210um -2.575um 268.410um -2.375um
    paint via2

    # jumpers
    box values 279.090um -27.685um 279.290um -27.485um
    paint via2
    box values 279.090um -9.775um 279.290um -9.575um
    paint via2
    box values 279.090um -0.975um 279.290um -0.775um
    paint via2
    box values 279.040um -27.785um 279.340um -0.675um
    paint metal2
    box values 279.890um -8.175um 280.090um -7.975um
    paint via2
    box values 279.890um -0.175um 280.090um 0.025um
    paint via2
    box values 279.890um 28.285um 280.090um 28.485um
    paint via2
    box values 279.840um -8.275um 280.140um 28.585um
    paint metal2
    box values 280.690um -25.285um 280.890um -25.085um
    paint via2
    box values 280.690um -11.375um 280.890um -11.175um
    paint via2
    box values 280.690um -3.375um 280.890um -3.175um
    paint via2
    box values 280.640um -25.385um 280.940um -3.075um
    paint metal2
    box values 281.490um -10.575um 281.690um -10.375um
    paint via2
    box values 281.490um -4.175um 281.690um -3.975um
    paint via2
    box values 281.490um 27.485um 281.690um 27.685um
    paint via2
    box values 281.440um -10.675um 281.740um 27.785um
    paint metal2
    box values 282.290um -26.085um 282.490um -25.885um
    paint via2
    box values 282.290um -12.175um 282.490um -11.975um
    paint via2
    box values 282.290um -1.775um 282.490um -1.575um
    paint via2
    box values 282.240um -26.185um 282.540um -1.475um
    paint metal2
    box values 283.090um -8.975um 283.290um -8.775um
    paint via2
    box values 283.090um -5.775um 283.290um -5.575um
    paint via2
    box values 283.090um 26.685um 283.290um 26.885um
    paint via2
    box values 283.040um -9.075um 283.340um 26.985um
    paint metal2
    box values 283.890um -26.885um 284.090um -26.685um
    paint via2
    box values 283.890um -15.375um 284.090um -15.175um
    paint via2
    box values 283.890um -4.975um 284.090um -4.775um
    paint via2
    box values 283.840um -26.985um 284.140um -4.675um
    paint metal2
    box values 284.690um -28.485um 284.890um -28.285um
    paint via2
    box values 284.690um 3.025um 284.890um 3.225um
    paint via2
    box values 284.640um -28.585um 284.940um 3.325um
    paint metal2
    box values 285.490um -14.575um 285.690um -14.375um
    paint via2
    box values 285.490um 2.225um 285.690um 2.425um
    paint via2
    box values 285.440um -14.675um 285.740um 2.525um
    paint metal2
    box values 286.290um -13.775um 286.490um -13.575um
    paint via2
    box values 286.290um 1.425um 286.490um 1.625um
    paint via2
    box values 286.240um -13.875um 286.540um 1.725um
    paint metal2
    box values 287.090um -12.975um 287.290um -12.775um
    paint via2
    box values 287.090um 0.625um 287.290um 0.825um
    paint via2
    box values 287.040um -13.075um 287.340um 0.925um
    paint metal2

    # substrate tap bar, VSS
    box values 27.450um -28.985um 28.050um 28.985um
    paint psd
    box values 27.450um -28.985um 28.050um 28.985um
    paint metal1
    box values 27.520um -28.915um 27.980um 28.915um
    paint psc
    box values 27.450um -25.385um 28.050um -24.985um
    paint metal2
    box values 27.650um -25.285um 27.850um -25.085um
    paint via1
    box values 27.650um -25.285um 27.850um -25.085um
    paint via2
    box values 27.450um -16.275um 28.050um -15.875um
    paint metal2
    box values 27.650um -16.175um 27.850um -15.975um
    paint via1
    box values 27.650um -16.175um 27.850um -15.975um
    paint via2
    box values 27.450um 26.585um 28.050um 26.985um
    paint metal2
    box values 27.650um 26.685um 27.850um 26.885um
    paint via1
    box values 27.650um 26.685um 27.850um 26.885um
    paint via2

    # capacitors
    box values 0um 0um 0um 0um
    getcell cmim_w25_l25 child 0um 0um parent 227.190um -27.985um
    identify XCC
    box values 223.690um -5.385um 229.690um -3.585um
    paint metal6
    box values 224.090um -4.985um 225.090um -3.985um
    paint metal5
    box values 224.280um -4.795um 224.900um -4.175um
    paint via5
    box values 224.290um -4.785um 224.890um -0.575um
    paint metal4
    box values 224.490um -4.585um 224.690um -4.385um
    paint via4
    box values 224.490um -0.975um 224.690um -0.775um
    paint via3
    box values 225.590um -4.885um 226.690um -4.085um
    paint metal5
    box values 225.790um -4.785um 226.390um -0.575um
    paint metal4
    box values 225.990um -4.585um 226.190um -4.385um
    paint via4
    box values 225.990um -0.975um 226.190um -0.775um
    paint via3
    box values 0um 0um 0um 0um
    getcell cmim_w30_l30 child 0um 0um parent 257.390um -27.985um
    identify XCD
    box values 253.890um -1.775um 259.890um 0.025um
    paint metal6
    box values 254.290um -1.375um 255.290um -0.375um
    paint metal5
    box values 254.480um -1.185um 255.100um -0.565um
    paint via5
    box values 254.490um -1.175um 255.090um -0.575um
    paint metal4
    box values 254.690um -0.975um 254.890um -0.775um
    paint via4
    box values 254.690um -0.975um 254.890um -0.775um
    paint via3
    box values 255.790um -16.475um 256.890um -15.675um
    paint metal5
    box values 255.990um -16.375um 256.590um -15.775um
    paint metal4
    box values 256.190um -16.175um 256.390um -15.975um
    paint via4
    box values 256.190um -16.175um 256.390um -15.975um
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
    box values 225.890um -1.075um 226.490um -0.675um
    label VBIAS c metal3
    port make 7
    box values 169.820um -2.675um 170.420um -2.275um
    label VDD c metal3
    port make 8
    box values -0.500um 6.410um 0.500um 6.910um
    label VSS c metal1
    port make 9

    # outline and views
    box values -28.050um -29.185um 288.590um 29.185um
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
