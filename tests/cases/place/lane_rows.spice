* lane_rows: lane_pair and a bs_tap between a flipped row of three p_row cells above and a flipped row of bs_tap cells below
.subckt lane_rows A Y Z VDD VSS
XMN m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XRN m Y VSS rhigh w=0.5u l=3u b=0
XRP Y Z VDD rhigh w=0.5u l=3u b=0
XMP1 y1 a1 VDD VDD sg13_lv_pmos w=3.56u l=0.13u ng=4
XMP2 y2 a2 VDD VDD sg13_lv_pmos w=3.56u l=0.13u ng=4
XMP3 y3 a3 VDD VDD sg13_lv_pmos w=3.56u l=0.13u ng=4
.ends lane_rows
