* bs_inv_1, kit-width study version: Y = !A with the PMOS of sg13g2_inv_1 (1.12 um in two fingers)
.subckt bs_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
.ends bs_inv_1
