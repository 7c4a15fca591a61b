* series_r: an inverter whose pull-down reaches Y through an rhigh, drawn in the resistor lane
.subckt series_r A Y VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XR m Y VSS rhigh w=0.5u l=3u b=0
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends series_r
