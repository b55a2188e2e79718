read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

# DETAILED ROUTER
set category [$block findMarkerCategory DRC]
if {$category == "NULL"} {
  error "the final database holds no DRC markers of the detailed router"
}
puts "marker route_drc [$category getMarkerCount]"

# ANTENNAS
puts "marker antenna_nets [check_antennas]"

# UNROUTED NETS
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] == "NULL"} {
    incr unrouted
    puts "unrouted [$net getName]"
  }
}
puts "marker unrouted_nets $unrouted"

# PLACEMENT
puts "marker placement [catch {check_placement -verbose}]"
