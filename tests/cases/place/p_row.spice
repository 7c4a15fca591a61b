* p_row: a PMOS pull-up folded into four 1.02 um fingers, the row that lane_rows flips over the lanes
.subckt p_row A Y VDD
XMP Y A VDD VDD sg13_lv_pmos w=4.08u l=0.13u ng=4
.ends p_row
