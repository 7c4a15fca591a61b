* two_lanes: an inverter whose pull-down reaches Y through an rhigh on VSS in the lower lane and whose pull-up reaches it through an rhigh on VDD in the upper lane
.subckt two_lanes A Y VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XRN m Y VSS rhigh w=0.5u l=3u b=0
XMP p A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
XRP p Y VDD rhigh w=0.5u l=3u b=0
.ends two_lanes
