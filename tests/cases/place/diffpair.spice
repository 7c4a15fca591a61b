* diffpair: an NMOS pair on a shared tail under two PMOS loads
.subckt diffpair INP INN OUTP OUTN NBIAS PBIAS VDD VSS
XM1 OUTN INP tail VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM2 OUTP INN tail VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMT tail NBIAS VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1
XML1 OUTN PBIAS VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XML2 OUTP PBIAS VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends diffpair
