* outer_same: two PMOS loads side by side on VRFP, each gated at its outer end, over an input pair
.subckt outer_same INP INN OUTP OUTN VRFP VDD VSS
XN1 OUTN INP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 OUTP INN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL1 OUTN VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XL2 OUTP VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends outer_same
