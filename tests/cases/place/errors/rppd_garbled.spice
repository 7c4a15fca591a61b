* rppd_garbled: an rppd whose length cannot be read
.subckt rppd_garbled A Y VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XR m Y VSS rppd w=0.5u l=19.6uu b=0
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends rppd_garbled
