+ w=1.0u l=130n
.subckt orphan_inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
.ends
