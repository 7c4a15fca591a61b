# blocksynth power grid

# join the cells' rails
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# strap the 0.30 um Metal1 rails from Metal4, and bring the grid out on Metal5
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.30} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.80} -pitch {9.60} -offset {2.40}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {0.80} -pitch {11.76} -offset {2.94}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
