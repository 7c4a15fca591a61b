* lane_tie: two_lanes drawn as an SRMCML cell, with its own ties, so that a well tie stands between the PMOS and the upper lane
.subckt lane_tie A Y VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XRN m Y VSS rhigh w=0.5u l=3u b=0
XMP p A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
XRP p Y VDD rhigh w=0.5u l=3u b=0
.ends lane_tie
