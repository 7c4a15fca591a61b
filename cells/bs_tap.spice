* bs_tap: well and substrate ties
.subckt bs_tap VDD VSS
.ends bs_tap
