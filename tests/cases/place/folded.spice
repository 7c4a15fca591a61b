* folded: an inverter whose devices are wider than one finger of their rows
.subckt folded A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends folded
