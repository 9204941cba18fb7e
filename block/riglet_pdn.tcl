# Shared by the hooks: the PDN's shapes (special wires and their vias) on
# the given layers, as ::riglet_pdn(LAYER) = list of {x1 y1 x2 y2} in DBU.
# Hooks are sourced inside a proc: keep shared data in globals.
proc riglet_collect_pdn {layers} {
  set block [ord::get_db_block]
  array unset ::riglet_pdn
  array set ::riglet_pdn {}
  foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} { continue }
    foreach sw [$net getSWires] {
      foreach sb [$sw getWires] {
        if {[$sb isVia]} {
          lassign [$sb getViaXY] vx vy
          set v [$sb getBlockVia]
          if {$v eq "NULL"} { set v [$sb getTechVia] }
          foreach bx [$v getBoxes] {
            set ln [[$bx getTechLayer] getName]
            if {$ln ni $layers} { continue }
            lappend ::riglet_pdn($ln) [list [expr {[$bx xMin]+$vx}] [expr {[$bx yMin]+$vy}] \
                                   [expr {[$bx xMax]+$vx}] [expr {[$bx yMax]+$vy}]]
          }
        } else {
          set ln [[$sb getTechLayer] getName]
          if {$ln ni $layers} { continue }
          lappend ::riglet_pdn($ln) [list [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
        }
      }
    }
  }
}

# Number of PDN shapes within clr of box {x1 y1 x2 y2}, on the given layers
# (default: every collected layer).
proc riglet_pdn_near {box clr {layers {}}} {
  lassign $box X1 Y1 X2 Y2
  if {![llength $layers]} { set layers [array names ::riglet_pdn] }
  set n 0
  foreach ln $layers {
    if {![info exists ::riglet_pdn($ln)]} { continue }
    foreach p $::riglet_pdn($ln) {
      lassign $p px1 py1 px2 py2
      if {$px1 < $X2 + $clr && $px2 > $X1 - $clr && $py1 < $Y2 + $clr && $py2 > $Y1 - $clr} {
        incr n
      }
    }
  }
  return $n
}
