* tie_nosplit: a 30/1 um NMOS whose fingers share only Y and Z strips, so no tie can split a VSS strip inside it
.subckt tie_nosplit A Y Z VDD VSS
XMN Y A Z VSS sg13_lv_nmos w=30u l=1u ng=1
XMP VDD A VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends tie_nosplit
