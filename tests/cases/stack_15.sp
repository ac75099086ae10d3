* Stand-in for stack_16_nmos with one unit left out: 15 units of the
* schematic's size in series, so the bench must read stack_ratio = 15/16.
.subckt stack_16_nmos A B G VSS
XM1 N1 G A VSS sg13_lv_nmos w=1u l=2u ng=1
XM2 N2 G N1 VSS sg13_lv_nmos w=1u l=2u ng=1
XM3 N3 G N2 VSS sg13_lv_nmos w=1u l=2u ng=1
XM4 N4 G N3 VSS sg13_lv_nmos w=1u l=2u ng=1
XM5 N5 G N4 VSS sg13_lv_nmos w=1u l=2u ng=1
XM6 N6 G N5 VSS sg13_lv_nmos w=1u l=2u ng=1
XM7 N7 G N6 VSS sg13_lv_nmos w=1u l=2u ng=1
XM8 N8 G N7 VSS sg13_lv_nmos w=1u l=2u ng=1
XM9 N9 G N8 VSS sg13_lv_nmos w=1u l=2u ng=1
XM10 N10 G N9 VSS sg13_lv_nmos w=1u l=2u ng=1
XM11 N11 G N10 VSS sg13_lv_nmos w=1u l=2u ng=1
XM12 N12 G N11 VSS sg13_lv_nmos w=1u l=2u ng=1
XM13 N13 G N12 VSS sg13_lv_nmos w=1u l=2u ng=1
XM14 N14 G N13 VSS sg13_lv_nmos w=1u l=2u ng=1
XM15 B G N14 VSS sg13_lv_nmos w=1u l=2u ng=1
.ends stack_16_nmos

.subckt nmos_unit_ring D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1u l=2u ng=1
.ends nmos_unit_ring
