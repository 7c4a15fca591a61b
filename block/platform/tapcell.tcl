# blocksynth tap cells

# Rows alternate their taps, so each row holds a bs_tap every 70 um, twice the
# distance given here, and the next row's taps sit halfway between. tapcell
# rounds the distance down to 72 sites (34.56 um), so the taps of a row stand
# 69.12 um apart and leave a free run of 142 sites for an SRMCML cell. The
# first and last rows have one neighbour only and get a tap at every distance.
# A bs_tap also ends every row, where the NWell of a logic cell would otherwise
# stop short of its PMOS.
#
# LU.b reads "Max. space from any portion of N+Activ inside PWell to an
# pSD-PWell tie is 20.00 um". A point of a row lies between a tap of its own
# row and a tap of the next row, 2.94 um away and 34.56 um further along. The
# worst point is as far from both, (34.56^2 + 2.94^2) / 69.12 = 17.4 um, which
# leaves 2.6 um of the rule.
#
# A block wider than the free run, such as the bias cell, goes into the first
# or last row with no halo. With tapcell's default halo of 2 um a block in an
# inner row cuts three rows, and the rows above and below the cut then get a
# tap at every distance, so no SRMCML cell fits beside it. TAP_HALO (um)
# replaces the halo of 0 for a study of that case.
set halo 0
if {[info exists ::env(TAP_HALO)] && $::env(TAP_HALO) ne ""} {
  set halo $::env(TAP_HALO)
}

cut_rows -endcap_master bs_tap -halo_width_x $halo -halo_width_y $halo
tapcell -distance 35 -tapcell_master bs_tap -endcap_master bs_tap \
  -halo_width_x $halo -halo_width_y $halo
