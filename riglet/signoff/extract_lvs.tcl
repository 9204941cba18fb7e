# Magic extraction for LVS of $GDS / $TOP into $TOP.spice (ext2spice lvs).
set gds $::env(GDS); set top $::env(TOP)
if {![file readable $gds]} {puts stderr "EXT_FAIL NO GDS $gds"; exit 2}
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {puts stderr "EXT_FAIL NO CELL $top"; exit 3}
load $top; select top cell
extract do local; extract all
ext2spice lvs; ext2spice -o $top.spice
puts "EXT_DONE $top"
quit -noprompt
