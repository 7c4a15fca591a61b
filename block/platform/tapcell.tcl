# blocksynth tap cells

# Rows alternate their taps, so each row holds a bs_tap every 62 um, twice the
# distance given here, and the gap between two holds the 60 um SRMCML mux.
# tapcell rounds the distance down to 64 sites (30.72 um), so the taps of a row
# sit 61.44 um apart and leave a free run of 126 sites. The first and last rows
# have one neighbour only and get a tap at every distance. A bs_tap also ends
# every row, where the NWell of a logic cell would otherwise stop short of its
# PMOS.
#
# LU.b reads "Max. space from any portion of N+Activ inside PWell to an
# pSD-PWell tie is 20.00 um". Every point of a row is within 15.5 um along x of
# a tap in its own row or in the next row, 2.94 um away. The worst point is
# 15.64 um from both, (31^2 + 2.94^2) / 62, which leaves 4.36 um of the rule.
cut_rows
tapcell -distance 31 -tapcell_master bs_tap -endcap_master bs_tap
