* tie_inside: a long-gate NMOS pull-down whose active ends just inside one substrate tie's reach
.subckt tie_inside A B Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=19.1u ng=1
XMP Y B VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
.ends tie_inside
