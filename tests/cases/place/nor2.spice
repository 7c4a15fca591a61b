* nor2: Y = !(A + B), two parallel NMOS under a series PMOS stack
.subckt nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN2 Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP1 m A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
XMP2 Y B m VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends nor2
