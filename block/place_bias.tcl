# Bias cell placement

# find the last row, the one with the greatest y
set block [ord::get_db_block]
set last ""
foreach row [$block getRows] {
  if {$last eq "" || [lindex [$row getOrigin] 1] > [lindex [$last getOrigin] 1]} {
    set last $row
  }
}
if {$last eq ""} {
  error "the floorplan has no row"
}
set site_width [[$last getSite] getWidth]
set row_sites [$last getSiteCount]

# place each bias cell at the middle of that row, on whole sites, in the row's orientation
set placed 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ne "bs_mcml_bias"} {
    continue
  }
  if {$placed > 0} {
    error "the block holds more than one bs_mcml_bias"
  }
  if {[$master getWidth] % $site_width != 0} {
    error "bs_mcml_bias is not a whole number of sites wide"
  }
  set sites [expr {[$master getWidth] / $site_width}]
  if {$sites > $row_sites} {
    error "bs_mcml_bias takes $sites sites and [$last getName] holds $row_sites"
  }
  set origin [$last getOrigin]
  $inst setOrient [$last getOrient]
  $inst setLocation [expr {[lindex $origin 0] + ($row_sites - $sites) / 2 * $site_width}] [lindex $origin 1]
  $inst setPlacementStatus FIRM
  puts "placed [$inst getName] in [$last getName] at [$inst getLocation], $sites of its $row_sites sites"
  incr placed
}
if {$placed == 0} {
  error "the block holds no bs_mcml_bias"
}
