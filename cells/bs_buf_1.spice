* bs_buf_1: X = A
.subckt bs_buf_1 A X VDD VSS
XMN1 n A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XMP1 n A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XMN2 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2 X n VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends bs_buf_1
