# a limits file whose only corner leaves out its supply
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
name = "conversion_gain_ch1"
figure = "conv.cg_ch1_db"
min = -9.0
