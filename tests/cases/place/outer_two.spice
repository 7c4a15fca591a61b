* outer_two: a VRFN tail and a VRFP load in one column, each gated at its outer end
.subckt outer_two OUT VRFN VRFP VDD VSS
XT OUT VRFN VSS VSS sg13_lv_nmos w=0.36u l=0.5u ng=1
XL OUT VRFP VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends outer_two
