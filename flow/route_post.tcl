# the stock flow stops on an unrouted net but never counts them, so the
# count is added to the routing metrics for the flow script
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
utl::metric_int "route__net__unrouted" $unrouted
