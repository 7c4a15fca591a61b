* p_row: a PMOS pull-up folded into four 0.89 um fingers, the widest, the row that lane_rows flips over the lanes
.subckt p_row A Y VDD
XMP Y A VDD VDD sg13_lv_pmos w=3.56u l=0.13u ng=4
.ends p_row
