* bent: a series rhigh with one bend, which the resistor lane cannot hold
.subckt bent A Y VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XR m Y VSS rhigh w=0.5u l=3u b=1
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends bent
