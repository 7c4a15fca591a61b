* nand2: Y = !(A . B), a series NMOS stack under two parallel PMOS
.subckt nand2 A B Y VDD VSS
XMN1 Y A m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN2 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
.ends nand2
