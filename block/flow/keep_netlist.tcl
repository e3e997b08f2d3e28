# Keep the synthesised netlist through floorplan, placement and routing. The clock net is
# left free, because clock-tree synthesis must buffer it, and so are the supplies, which
# the power grid gives pins.

# Supplies are joined first, because global_connect passes over dont_touch instances.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
foreach net [get_nets *] {
  if { [get_full_name $net] ni {clk VDD VSS} } {
    set_dont_touch $net
  }
}
