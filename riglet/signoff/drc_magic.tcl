# Magic full-style DRC of $GDS / $TOP. Prints DRC_ERR lines and DRC_COUNT.
# A missing file or a wrong top name is an error (exit 2/3), never a count of 0.
set gds $::env(GDS); set top $::env(TOP)
if {![file readable $gds]} {puts stderr "DRC_FAIL NO GDS $gds"; exit 2}
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {puts stderr "DRC_FAIL NO CELL $top"; exit 3}
load $top; select top cell
drc style drc(full); drc check; drc catchup
set s [cif scale out]
set n 0
foreach {why boxes} [drc listall why] {
  foreach b $boxes {
    incr n; lassign $b x1 y1 x2 y2
    puts [format "DRC_ERR (%.3f %.3f %.3f %.3f) %s" [expr {$x1*$s}] [expr {$y1*$s}] [expr {$x2*$s}] [expr {$y2*$s}] $why]
  }
}
puts "DRC_COUNT $top $n"
exit [expr {$n ? 1 : 0}]
