* case_nets: nets n and N, one net to SPICE, two to a reader that keeps case
.subckt case_nets A Y VDD VSS
XMN1 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 N A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
XMN2 Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2 Y n VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
.ends case_nets
