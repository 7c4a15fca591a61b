* unknown_model: an inverter whose NMOS names no device of the kit
.subckt unknown_model A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmoz w=0.74u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends unknown_model
