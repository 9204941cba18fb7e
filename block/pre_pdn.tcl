# Save and remove the double-height rows (site riglet_unitdh) so that pdngen
# sets the met1 followpins from the hd rows only. post_pdn.tcl puts them back.
set riglet_dh_site riglet_unitdh
set ::riglet_saved_rows {}
set block [ord::get_db_block]
foreach row [$block getRows] {
  set site [$row getSite]
  if {[$site getName] ne $riglet_dh_site} { continue }
  set o [$row getOrigin]
  lappend ::riglet_saved_rows [list [$row getName] $site [lindex $o 0] [lindex $o 1] \
    [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq $riglet_dh_site} { odb::dbRow_destroy $row }
}
puts "riglet: saved [llength $::riglet_saved_rows] double-height rows before pdngen"
if {[llength $::riglet_saved_rows] == 0} {
  puts "riglet: ERROR no $riglet_dh_site rows (ADDITIONAL_SITES / LEF SITE?)"
  exit 1
}
