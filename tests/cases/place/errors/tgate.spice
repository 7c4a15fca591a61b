* tgate: a transmission gate, an NMOS and a PMOS across the same two nets
.subckt tgate A Y EN ENB VDD VSS
XMN Y EN A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y ENB A VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends tgate
