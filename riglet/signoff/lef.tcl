# LEF abstract of $GDS / $TOP by Magic into $TOP.lef (in the run folder).
# $PINSPEC: one pin a line, "name class use shape" (shape "-" for none).
set gds $::env(GDS); set top $::env(TOP)
if {![file readable $gds]} {puts stderr "LEF_FAIL NO GDS $gds"; exit 2}
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {puts stderr "LEF_FAIL NO CELL $top"; exit 3}
load $top; select top cell
property LEFclass $::env(LEFCLASS)
property LEFsite $::env(SITE)
property LEFsymmetry $::env(SYMMETRY)
foreach line [split [string trim $::env(PINSPEC)] "\n"] {
  lassign $line name class use shape
  if {[catch {port $name index} idx] || $idx eq "" || $idx < 0} {
    puts stderr "LEF_FAIL NO PORT $name"; exit 4
  }
  port $name class $class
  port $name use $use
  if {$shape ne "-"} {port $name shape $shape}
}
lef write $top.lef -toplayer
puts "LEF_DONE $top"
quit -noprompt
