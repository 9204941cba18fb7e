# riglet: OpenSTA reads a cell's Liberty and reports its arcs.
# Filled in by riglet/signoff/sta.py: @LIBERTY@ @VERILOG@ @TOP@ @INST@ @SLEW@ @LOAD@ @ARCS@
if {[catch {read_liberty @LIBERTY@} err]} { puts "RIG_FAIL read_liberty: $err"; exit 1 }
if {[catch {read_verilog @VERILOG@} err]} { puts "RIG_FAIL read_verilog: $err"; exit 1 }
if {[catch {link_design @TOP@} err]} { puts "RIG_FAIL link_design: $err"; exit 1 }
set inst [get_cells -quiet @INST@]
if {$inst == "" || [get_lib_cells -quiet [get_property $inst ref_name]] == ""} {
  puts "RIG_FAIL instance @INST@ not linked to a Liberty cell"; exit 1
}
puts "RIG_LINKED [get_property $inst ref_name]"
set_input_transition @SLEW@ [all_inputs]
set_load @LOAD@ [all_outputs]
foreach {from to} {@ARCS@} {
  puts "RIG_ARC @INST@/$from @INST@/$to"
  # -max gives the setup checks, -min the hold checks (delays appear in both)
  foreach mm {-max -min} {
    if {[catch {report_dcalc $mm -digits 5 -from [get_pins @INST@/$from] -to [get_pins @INST@/$to]} err]} {
      puts "RIG_FAIL report_dcalc $mm $from $to: $err"
    }
  }
  puts "RIG_END"
}
