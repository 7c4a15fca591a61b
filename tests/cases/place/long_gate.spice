* long_gate: an NMOS beside a long-L PMOS capacitor on another gate net, both gated in the band
.subckt long_gate A B Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC VDD B VDD VDD sg13_lv_pmos w=1u l=1u ng=1
.ends long_gate
