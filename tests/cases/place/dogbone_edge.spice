* dogbone_edge: in each row a device exactly one contact's active wide and one a grid step narrower
.subckt dogbone_edge A B Y Z VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN2 Z B VSS VSS sg13_lv_nmos w=0.295u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 Z B VDD VDD sg13_lv_pmos w=0.295u l=0.13u ng=1
.ends dogbone_edge
