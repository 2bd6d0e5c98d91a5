# a limits file for a kit this machine does not hold
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "conversion_gain_ch1"
figure = "conv.cg_ch1_db"
min = -9.0
