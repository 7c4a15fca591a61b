* rppd_mixed: an inverter whose pull-down reaches Y through an rppd and an rhigh in series, both in the lower lane
.subckt rppd_mixed A Y VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XRP m r VSS rppd w=0.5u l=3u b=0
XRH r Y VSS rhigh w=0.5u l=1u b=0
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends rppd_mixed
