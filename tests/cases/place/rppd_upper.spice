* rppd_upper: an inverter whose pull-up reaches Y through an rppd on VDD in the upper lane
.subckt rppd_upper A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP p A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
XRP p Y VDD rppd w=0.5u l=3u b=0
.ends rppd_upper
