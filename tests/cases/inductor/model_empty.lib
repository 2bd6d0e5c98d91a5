* a model file with no inductor in it, a test case of the inductor study
.subckt other a b
r1 a b 1
.ends other
