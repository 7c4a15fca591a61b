* widest: each row's widest finger, and one grid step wider, on four gate nets
.subckt widest A B C D Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=0.895u l=0.13u ng=1
XN1 Y C VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1
XN2 Y D VSS VSS sg13_lv_nmos w=0.865u l=0.13u ng=1
.ends widest
