# blocksynth tap cells

# Rows alternate their taps, so each row holds a bs_tap every 30 um, twice the
# distance given here. A bs_tap also ends every row, where the NWell of a logic
# cell would otherwise stop short of its PMOS.
cut_rows
tapcell -distance 15 -tapcell_master bs_tap -endcap_master bs_tap
