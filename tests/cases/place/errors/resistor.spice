* resistor: an inverter with a series rsil, which the placer does not draw
.subckt resistor A Y VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XR m Y VSS rsil w=0.5u l=3u b=0
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends resistor
