* made by hand, a model file with no inductor in it
.subckt other a b
r1 a b 1
.ends other
