# blocksynth net dump

# print each named net's dont_touch mark and the instance pins on it
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
foreach name $::env(BLOCK_NETS) {
  set net [$block findNet $name]
  if { $net == "NULL" } {
    puts "net $name missing"
    continue
  }
  set pins {}
  foreach iterm [$net getITerms] {
    lappend pins "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
  }
  puts "net $name dont_touch [$net isDoNotTouch] pins [lsort $pins]"
}
puts "end of nets"
