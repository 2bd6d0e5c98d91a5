* a line of a kind that an extracted netlist does not hold
.subckt source A G VSS
X1 A G VSS VSS sg13_lv_nmos w=4u l=1u
V1 A VSS 1.2
.ends source
