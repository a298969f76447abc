# netgen setup for sum_mirror: the kit's setup, and the dummies dropped
# Every dummy has all four terminals on one rail. Magic extracts each generated unit as
# its own subcircuit, so the shorted instances are found at that level.

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

foreach cell [cells list -all -circuit1] {
  if {[string match sky130_fd_pr__*fet_01v8*_* $cell]} {
    ignore shorted "-circuit1 $cell"
  }
}
