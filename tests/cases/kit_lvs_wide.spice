* pmos_unit_ring with its device at twice the drawn width
.subckt pmos_unit_ring D G S VDD VSS
XM1 D G S VDD sg13_lv_pmos w=2u l=2u ng=1
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=1u l=2u ng=1
.ends pmos_unit_ring
