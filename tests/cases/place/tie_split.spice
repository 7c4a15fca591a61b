* tie_split: a 40/1 um PMOS capacitor on VDD, shaped like the bias cell's compensation, whose fingers share VDD strips over more than two tie reaches
.subckt tie_split A VDD VSS
XMC VDD A VDD VDD sg13_lv_pmos w=40u l=1u ng=1
XMN VSS A VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends tie_split
