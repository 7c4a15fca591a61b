* loose_port: an inverter with a port B that no device touches
.subckt loose_port A B Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends loose_port
