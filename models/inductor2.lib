* made by bin/sizer inductor models/inductor2.lib 15.48/2 20/2 25/2 30/2 40/2 60/2
* Resistance is the skin-effect value at one frequency. Capacitance is the oxide's parallel plate under the trace.

* inductor2 d 15.48 um, w 2 um, s 2.1 um, 1 turn
* turn 35.24 pH, leads 15.00 pH, dc 0.6370 ohm, skin depth 0.327 um at 78 GHz
.subckt inductor2_d15p48_w2_78ghz la lb sub
rseries la n1 1.16757
lturn n1 n2 3.52431e-11
lleads n2 lb 1.4999e-11
cla la sub 3.68321e-16
clb lb sub 3.68321e-16
.ends inductor2_d15p48_w2_78ghz

* inductor2 d 20 um, w 2 um, s 2.1 um, 1 turn
* turn 47.74 pH, leads 15.00 pH, dc 0.7194 ohm, skin depth 0.327 um at 78 GHz
.subckt inductor2_d20_w2_78ghz la lb sub
rseries la n1 1.31855
lturn n1 n2 4.77444e-11
lleads n2 lb 1.4999e-11
cla la sub 4.15951e-16
clb lb sub 4.15951e-16
.ends inductor2_d20_w2_78ghz

* inductor2 d 25 um, w 2 um, s 2.1 um, 1 turn
* turn 62.30 pH, leads 15.00 pH, dc 0.8105 ohm, skin depth 0.327 um at 78 GHz
.subckt inductor2_d25_w2_78ghz la lb sub
rseries la n1 1.48557
lturn n1 n2 6.23032e-11
lleads n2 lb 1.4999e-11
cla la sub 4.68639e-16
clb lb sub 4.68639e-16
.ends inductor2_d25_w2_78ghz

* inductor2 d 30 um, w 2 um, s 2.1 um, 1 turn
* turn 77.49 pH, leads 15.00 pH, dc 0.9017 ohm, skin depth 0.327 um at 78 GHz
.subckt inductor2_d30_w2_78ghz la lb sub
rseries la n1 1.65259
lturn n1 n2 7.74896e-11
lleads n2 lb 1.4999e-11
cla la sub 5.21327e-16
clb lb sub 5.21327e-16
.ends inductor2_d30_w2_78ghz

* inductor2 d 40 um, w 2 um, s 2.1 um, 1 turn
* turn 109.37 pH, leads 15.00 pH, dc 1.0839 ohm, skin depth 0.327 um at 78 GHz
.subckt inductor2_d40_w2_78ghz la lb sub
rseries la n1 1.98663
lturn n1 n2 1.09375e-10
lleads n2 lb 1.4999e-11
cla la sub 6.26703e-16
clb lb sub 6.26703e-16
.ends inductor2_d40_w2_78ghz

* inductor2 d 60 um, w 2 um, s 2.1 um, 1 turn
* turn 177.68 pH, leads 15.00 pH, dc 1.4484 ohm, skin depth 0.327 um at 78 GHz
.subckt inductor2_d60_w2_78ghz la lb sub
rseries la n1 2.65471
lturn n1 n2 1.77682e-10
lleads n2 lb 1.4999e-11
cla la sub 8.37456e-16
clb lb sub 8.37456e-16
.ends inductor2_d60_w2_78ghz

