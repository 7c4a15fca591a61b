# blocksynth dont_touch nets

# mark each named net, and stop the flow on a name that the block lacks
foreach name $::env(DONT_TOUCH_NETS) {
  set net [get_nets -quiet $name]
  if { [llength $net] != 1 } {
    error "dont_touch net $name is not in the block"
  }
  set_dont_touch $net
  puts "dont_touch: $name"
}
