* pair_3to12_strings_nmos as prim::netlist writes it, but its string of four holds 3 units
.subckt nmos_strings_4_4 C0 C1 C2 G1 G2 B
XM1_1 C0 G1 n1_1 B sg13_lv_nmos w=1u l=2u ng=1
XM1_2 n1_1 G1 n1_2 B sg13_lv_nmos w=1u l=2u ng=1
XM1_3 n1_2 G1 n1_3 B sg13_lv_nmos w=1u l=2u ng=1
XM1_4 n1_3 G1 C1 B sg13_lv_nmos w=1u l=2u ng=1
XM2_1 C1 G2 n2_1 B sg13_lv_nmos w=1u l=2u ng=1
XM2_2 n2_1 G2 n2_2 B sg13_lv_nmos w=1u l=2u ng=1
XM2_3 n2_2 G2 n2_3 B sg13_lv_nmos w=1u l=2u ng=1
XM2_4 n2_3 G2 C2 B sg13_lv_nmos w=1u l=2u ng=1
.ends nmos_strings_4_4
.subckt nmos_string4 D G S B
XM1 D G n1 B sg13_lv_nmos w=1u l=2u ng=1
XM2 n1 G n2 B sg13_lv_nmos w=1u l=2u ng=1
XM3 n2 G S B sg13_lv_nmos w=1u l=2u ng=1
.ends nmos_string4
.subckt pair_3to12_strings_nmos DA DB G SA SB VSS
XB_1_B_2 SB DB SB G G VSS nmos_strings_4_4
XA_1 DA G SA VSS nmos_string4
XB_3_B_4 SB DB SB G G VSS nmos_strings_4_4
XB_5_B_6 SB DB SB G G VSS nmos_strings_4_4
XA_2 DA G SA VSS nmos_string4
XB_7_B_8 SB DB SB G G VSS nmos_strings_4_4
XB_9_B_10 SB DB SB G G VSS nmos_strings_4_4
XA_3 DA G SA VSS nmos_string4
XB_11_B_12 SB DB SB G G VSS nmos_strings_4_4
XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD3 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD4 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD5 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XD6 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends pair_3to12_strings_nmos
