* multiplier: an NMOS with m=2, which the placer refuses
.subckt multiplier A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends multiplier
