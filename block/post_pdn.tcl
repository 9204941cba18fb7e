# Recreate the double-height rows saved by pre_pdn.tcl, insert riglet's
# physical row cells (riglet_phys.tcl: tap, decap), then mark riglet's
# instances do-not-touch (after global_connect, so their supplies stay tied).
set block [ord::get_db_block]
foreach r $::riglet_saved_rows {
  lassign $r name site x y orient dir n spacing
  odb::dbRow_create $block $name $site $x $y $orient $dir $n $spacing
}
puts "riglet: restored [llength $::riglet_saved_rows] double-height rows"
source [file join [file dirname [info script]] riglet_phys.tcl]
source [file join [file dirname [info script]] riglet_dt.tcl]
riglet_set_dont_touch 1
