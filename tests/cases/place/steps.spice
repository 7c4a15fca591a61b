* steps: a narrow, wide, narrow series chain in each row, so that both rows step down on each side
.subckt steps A B C Y Z VDD VSS
XMN1 Y A nb VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMN2 nb B nc VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMN3 nc C VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP1 VDD A pd VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 pd B pe VDD sg13_lv_pmos w=0.89u l=0.13u ng=1
XMP3 pe C Z VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends steps
