* lane_pair: an NMOS into an rhigh on VSS in the lower lane, and an rhigh on VDD in the upper lane over it
.subckt lane_pair A Y Z VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XRN m Y VSS rhigh w=0.5u l=3u b=0
XRP Y Z VDD rhigh w=0.5u l=3u b=0
.ends lane_pair
