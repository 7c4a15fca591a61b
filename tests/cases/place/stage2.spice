* stage2: shaped like the SRMCML mux's stage 2, six NMOS gates on six nets under two VRFP loads
* and a three-finger header, with no gate net shared by the two rows
.subckt stage2 D0 D1 ST SN SLEEP Z ZN VRFN VRFP VDD VSS
XMH vv SLEEP VDD VDD sg13_lv_pmos w=2.67u l=0.13u ng=3
XMLN ZN VRFP vv VDD sg13_lv_pmos w=0.4u l=0.5u ng=1
XMLZ Z VRFP vv VDD sg13_lv_pmos w=0.4u l=0.5u ng=1
XMD1 ZN D1 n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1 n1 ST t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0 ZN D0 n0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0 n0 SN t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF Z ZN f VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG f vv t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT t VRFN VSS VSS sg13_lv_nmos w=0.35u l=1u ng=1
.ends stage2
