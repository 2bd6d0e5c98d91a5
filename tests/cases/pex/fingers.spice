* fingers in the form that signoff extract writes, with one drawn the other way round and one with m
.subckt fingers A B G VDD VSS
X1 A G VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X2 VSS G A VSS sg13_lv_nmos ad=0.8p pd=5u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
C1 A VSS 2e-15
X3 A G VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=2.1p ps=12u w=4u l=1u pre_layout=0
X4 A G VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X5 B G VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X6 B VDD VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=5.1p ps=30.68u w=15u l=1u pre_layout=0
X7 VDD VDD B VDD sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=1u pre_layout=0
X8 A B VSS rppd l=10u w=0.5u b=0
X9 A G VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0 m=2
Rfloat0 B 0 1e15
.ends fingers
