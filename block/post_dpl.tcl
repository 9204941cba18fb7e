# After detailed placement: pdngen drew its via stacks (met1..met4 on every
# rail under each met4 stripe) before placement, so the placer may drop a
# riglet cell whose own cuts or met2+ shapes (LEF OBS, e.g. the via1 of the
# VGND strap) land within spacing of a PDN via: a real DRC error (Magic via.2).
# Move each such cell along its row to the nearest clash-free site, fix it
# (FIRM, so later legalisations keep it), and re-legalise the rest.
set block [ord::get_db_block]
set dbu [$block getDefUnits]
# clearance: largest min spacing among cut and met2+ layers (sky130: met3/4
# 0.3 um), plus a margin; conservative on purpose (OBS nets are unknown).
set ::riglet_clr [expr {int(0.30 * $dbu) + 10}]
set check_layers {via met2 via2 met3 via3 met4 via4 met5}

# PDN shapes per layer (::riglet_pdn), see riglet_pdn.tcl
source [file join [file dirname [info script]] riglet_pdn.tcl]
riglet_collect_pdn $check_layers

proc riglet_xform {orient w h x y} {
  switch -- $orient {
    R0   { return [list $x $y] }
    MX   { return [list $x [expr {-$y}]] }
    MY   { return [list [expr {-$x}] $y] }
    R180 { return [list [expr {-$x}] [expr {-$y}]] }
    default { error "riglet: orientation $orient not handled" }
  }
}

# OBS of a master placed at (ox, oy) with orient: origin as getTransform gives
proc riglet_clashes {obs orient ox oy} {
  set n 0
  foreach o $obs {
    lassign $o ln x1 y1 x2 y2
    lassign [riglet_xform $orient 0 0 $x1 $y1] ax ay
    lassign [riglet_xform $orient 0 0 $x2 $y2] bx by
    set box [list [expr {min($ax,$bx)+$ox}] [expr {min($ay,$by)+$oy}] \
                  [expr {max($ax,$bx)+$ox}] [expr {max($ay,$by)+$oy}]]
    incr n [riglet_pdn_near $box $::riglet_clr [list $ln]]
  }
  return $n
}

set moved 0
set riglet_insts {}
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {![string match riglet_* [$m getName]]} { continue }
  # physical cells (tap, decap) were inserted fixed (FIRM, DEF FIXED) clear of the PDN vias
  # by riglet_phys.tcl: leave them where they are
  if {[$inst isFixed]} { continue }
  lappend riglet_insts $inst
  set obs {}
  foreach o [$m getObstructions] {
    set ln [[$o getTechLayer] getName]
    if {$ln in $check_layers} { lappend obs [list $ln [$o xMin] [$o yMin] [$o xMax] [$o yMax]] }
  }
  if {![llength $obs]} { continue }
  set t [$inst getTransform]
  set orient [$t getOrient]
  lassign [$t getOffset] ox oy
  if {[riglet_clashes $obs $orient $ox $oy] == 0} { continue }
  # nearest clash-free site in the same row, inside the core
  set site_w [[$m getSite] getWidth]
  set core [$block getCoreArea]
  lassign [$inst getLocation] lx ly
  set w [$m getWidth]
  set best ""
  for {set k 1} {$k <= 60} {incr k} {
    foreach s [list $k [expr {-$k}]] {
      set nlx [expr {$lx + $s*$site_w}]
      if {$nlx < [$core xMin] || $nlx + $w > [$core xMax]} { continue }
      if {[riglet_clashes $obs $orient [expr {$ox + $s*$site_w}] $oy] == 0} {
        set best $nlx; break
      }
    }
    if {$best ne ""} { break }
  }
  if {$best eq ""} {
    puts "riglet: ERROR no clash-free site for [$inst getName]"
    exit 1
  }
  puts "riglet: [$inst getName] moved [expr {($best-$lx)/double($dbu)}] um off PDN vias"
  $inst setLocation $best $ly
  incr moved
}
foreach inst $riglet_insts { $inst setPlacementStatus FIRM }
if {$moved} {
  detailed_placement
  optimize_mirroring
  set v [check_placement -verbose]
  puts "riglet: re-legalised after moving $moved cells, placement violations: $v"
}
puts "riglet: [llength $riglet_insts] placed riglet instances fixed (FIRM), $moved moved off PDN vias"
