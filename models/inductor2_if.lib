* made by bin/sizer inductor models/inductor2_if.lib -frequency 18.5 60/2 100/4 200/4
* Resistance is the skin-effect value at one frequency. Capacitance is the oxide's parallel plate under the trace.

* inductor2 d 60 um, w 2 um, s 2.1 um, 1 turn
* turn 177.68 pH, leads 15.00 pH, dc 1.4484 ohm, skin depth 0.672 um at 18.5 GHz
.subckt inductor2_d60_w2_18p5ghz la lb sub
rseries la n1 1.44842
lturn n1 n2 1.77682e-10
lleads n2 lb 1.4999e-11
cla la sub 8.37456e-16
clb lb sub 8.37456e-16
.ends inductor2_d60_w2_18p5ghz

* inductor2 d 100 um, w 4 um, s 2.1 um, 1 turn
* turn 285.76 pH, leads 15.63 pH, dc 1.1069 ohm, skin depth 0.672 um at 18.5 GHz
.subckt inductor2_d100_w4_18p5ghz la lb sub
rseries la n1 1.41152
lturn n1 n2 2.85755e-10
lleads n2 lb 1.56341e-11
cla la sub 2.56007e-15
clb lb sub 2.56007e-15
.ends inductor2_d100_w4_18p5ghz

* inductor2 d 200 um, w 4 um, s 2.1 um, 1 turn
* turn 652.89 pH, leads 15.63 pH, dc 2.0182 ohm, skin depth 0.672 um at 18.5 GHz
.subckt inductor2_d200_w4_18p5ghz la lb sub
rseries la n1 2.57353
lturn n1 n2 6.52893e-10
lleads n2 lb 1.56341e-11
cla la sub 4.6676e-15
clb lb sub 4.6676e-15
.ends inductor2_d200_w4_18p5ghz

