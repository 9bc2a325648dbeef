# Unrouted signal nets and placed cells of the final layout
read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}

set cells 0
foreach inst [$block getInsts] {
  if {![regexp {__(fill|decap|tapvpwrvgnd)_} [[$inst getMaster] getName]]} {
    incr cells
  }
}

puts "unrouted_nets = $unrouted"
puts "cells = $cells"
