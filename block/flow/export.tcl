# Writes the netlist of one database as Verilog (OC_VERILOG) or as CDL with its fill for
# LVS (OC_CDL, with OC_MASTERS the cells' CDL files). OpenROAD reads one database a run.

read_db $::env(OC_ODB)
if { [info exists ::env(OC_VERILOG)] } {
  write_verilog $::env(OC_VERILOG)
}
if { [info exists ::env(OC_CDL)] } {
  write_cdl -include_fillers -masters $::env(OC_MASTERS) $::env(OC_CDL)
}
puts "OCTICK EXPORT DONE"
