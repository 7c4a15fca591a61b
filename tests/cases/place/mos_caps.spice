* mos_caps: an inverter whose output carries an NMOS and a PMOS capacitor, each with drain and source on Y
.subckt mos_caps A B Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
XMCN Y B Y VSS sg13_lv_nmos w=0.74u l=0.5u ng=1
XMCP Y B Y VDD sg13_lv_pmos w=0.89u l=0.5u ng=1
.ends mos_caps
