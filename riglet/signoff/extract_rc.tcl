# Magic extraction with parasitics (R and C, no thresholds) into $TOP.rc.spice.
set gds $::env(GDS); set top $::env(TOP)
if {![file readable $gds]} {puts stderr "EXT_FAIL NO GDS $gds"; exit 2}
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {puts stderr "EXT_FAIL NO CELL $top"; exit 3}
load $top; select top cell
extract do local; extract do resistance; extract all
extresist tolerance 10; extresist all
ext2spice lvs; ext2spice cthresh 0; ext2spice rthresh 0
ext2spice extresist on; ext2spice -o $top.rc.spice
puts "EXT_DONE $top"
quit -noprompt
