# netgen LVS. Layout: one netlist ($LAYOUT, top $LAYOUT_TOP). Schematic: every
# file of $SCHEM (one path a line) read into ONE netlist with readnet, so a
# block can combine library netlists, cell netlists and a Verilog top.
# Writes lvs.out and lvs.json in the run folder; prints LVS_DONE at the end.
proc fmt_of {f} {
  if {[string match -nocase *.v $f]} {return verilog}
  return spice
}
set l [readnet spice $::env(LAYOUT)]
set s -1
foreach f [split [string trim $::env(SCHEM)] "\n"] {
  if {$s < 0} {set s [readnet [fmt_of $f] $f]} else {readnet [fmt_of $f] $f $s}
}
lvs "$l $::env(LAYOUT_TOP)" "$s $::env(SCHEM_TOP)" $::env(SETUP) lvs.out -json
puts "LVS_DONE"
