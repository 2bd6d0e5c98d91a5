* a MOS line whose last parameter has no value
.subckt garbled A G VSS
X1 A G VSS VSS sg13_lv_nmos w=4u l
.ends garbled
