# riglet: OpenSTA reads the Liberty of a physical cell and finds the cell.
# Filled in by riglet/signoff/decap.py: @LIBERTY@ @CELL@
if {[catch {read_liberty @LIBERTY@} err]} { puts "RIG_FAIL read_liberty: $err"; exit 1 }
set c [get_lib_cells -quiet */@CELL@]
if {$c == ""} { puts "RIG_FAIL no cell @CELL@"; exit 1 }
puts "RIG_CELL [get_name $c] area [get_property $c area]"
