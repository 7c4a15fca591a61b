* tie_split: a 40/1 um PMOS capacitor on VDD, shaped like the bias cell's compensation, and a 30/1 um NMOS capacitor on VSS, whose fingers share rail strips over more than two tie reaches
.subckt tie_split A VDD VSS
XMC VDD A VDD VDD sg13_lv_pmos w=40u l=1u ng=1
XMN VSS A VSS VSS sg13_lv_nmos w=30u l=1u ng=1
.ends tie_split
