# OpenROAD reads one database a run, so each netlist is a run of its own.

read_db $::env(OC_ODB)
if { [info exists ::env(OC_VERILOG)] } {
  write_verilog $::env(OC_VERILOG)
}
if { [info exists ::env(OC_CDL)] } {
  write_cdl -include_fillers -masters $::env(OC_MASTERS) $::env(OC_CDL)
}
puts "OCTICK EXPORT DONE"
