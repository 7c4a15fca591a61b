* bs_fill_1: row fill
.subckt bs_fill_1 VDD VSS
.ends bs_fill_1
