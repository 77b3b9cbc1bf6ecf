* Output stages for the output-stage input tests
.subckt split_stage Y A B VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
XP1 n2 B VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XN1 n2 B VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
XP2 Y n1 VDD VDD sg13_lv_pmos w=2.0u l=130n ng=2
XN2 Y n2 VSS VSS sg13_lv_nmos w=1.0u l=130n ng=2
.ends
.subckt single_stage Y A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
XP1 Y n1 VDD VDD sg13_lv_pmos w=2.0u l=130n ng=2
XN1 Y n1 VSS VSS sg13_lv_nmos w=1.0u l=130n ng=2
.ends
.subckt element_stage Y A VDD VSS
MP0 n1 A VDD VDD pmos_element w=1.0u l=130n
MN0 n1 A VSS VSS nmos_element w=0.5u l=130n
MP1 Y n1 VDD VDD pmos_element w=2.0u l=130n
MN1 Y n1 VSS VSS nmos_element w=1.0u l=130n
.ends
.subckt tie_stage Y A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XP1 Y VSS VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
.ends
.subckt foreign_stage Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
XR0 Y VDD load_block
.ends
.subckt undriven_stage Y A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
.ends
.subckt series_stage Y A EN VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
XP1 n2 EN VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XN1 n2 EN VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
XP2 Y n1 n3 VDD sg13_lv_pmos w=2.0u l=130n ng=2
XP3 n3 EN VDD VDD sg13_lv_pmos w=2.0u l=130n ng=2
XN2 Y n1 n4 VSS sg13_lv_nmos w=1.0u l=130n ng=2
XN3 n4 n2 VSS VSS sg13_lv_nmos w=1.0u l=130n ng=2
.ends
.subckt floating_bulk_stage Y A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1
XN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1
XP1 Y n1 VDD nwell sg13_lv_pmos w=2.0u l=130n ng=2
XN1 Y n1 VSS VSS sg13_lv_nmos w=1.0u l=130n ng=2
.ends
