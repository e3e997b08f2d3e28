# Clock-tree synthesis reconnects the CLK pin of every sink, which a dont_touch instance
# refuses. The sinks are freed here, and no later step repairs timing or design but the
# hold repair after global routing (repair_hold.tcl), which frees what it needs itself.
foreach pin [get_pins -of_objects [get_nets clk]] {
  unset_dont_touch [get_cells -of_objects $pin]
}
