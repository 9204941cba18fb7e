# Physical insertion of riglet's row cells without signal pins (the
# double-height tap, the decap, any such cell riglet ships), the way a
# library user inserts well ties: after tapcell and pdngen, before placement,
# as fixed instances (odb FIRM, DEF FIXED) on the double-height rows
# (site riglet_unitdh).
# Sourced by post_pdn.tcl once the double-height rows are back.
#
# Which cells: every name of RIGLET_CELLS (the driver passes riglet's whole
# cell list) whose master has no signal pin; cells with signal pins come from
# the RTL. How many: RIGLET_PHYS_PER_CELL of each. Where: spread over the
# rows and across the core; alternate instances flipped about y, so the four
# orientations (R0/MY on R0 rows, MX/R180 on MX rows) all occur. Each site is
# searched outward from its target until the cell overlaps no placed
# instance (the hd tap cells) and lies clear of every PDN via.
source [file join [file dirname [info script]] riglet_pdn.tcl]

proc riglet_insert_phys {} {
  set db [ord::get_db]
  set block [ord::get_db_block]
  set dbu [$block getDefUnits]
  set per $::env(RIGLET_PHYS_PER_CELL)
  set site_name riglet_unitdh
  # masters to insert
  set phys {}
  foreach name $::env(RIGLET_CELLS) {
    set m [$db findMaster $name]
    if {$m eq "NULL"} {
      puts "riglet: ERROR riglet cell $name has no LEF in the design (ADDITIONAL_LEFS)"
      exit 1
    }
    set signal 0
    foreach mt [$m getMTerms] {
      if {[$mt getSigType] ni {POWER GROUND}} { set signal 1 }
    }
    if {!$signal} { lappend phys $m }
  }
  if {![llength $phys]} {
    puts "riglet: no physical row cells to insert"
    return
  }
  # double-height rows, bottom up
  set rows {}
  foreach r [$block getRows] {
    if {[[$r getSite] getName] eq $site_name} { lappend rows $r }
  }
  set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $rows]
  set nrows [llength $rows]
  if {!$nrows} {
    puts "riglet: ERROR no $site_name rows for the physical cells"
    exit 1
  }
  # obstacles: every instance placed so far (the hd tap cells)
  set taken {}
  foreach i [$block getInsts] {
    if {[$i getPlacementStatus] in {NONE UNPLACED}} { continue }
    set b [$i getBBox]
    lappend taken [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
  }
  # PDN vias (met1 up to met4 under every met4 stripe) and met2/met3 pads:
  # a spacing rule's worth of clearance, plus a margin
  riglet_collect_pdn {via met2 via2 met3 via3}
  set clr [expr {int(0.30 * $dbu) + 10}]
  set nphys [llength $phys]
  set total [expr {$nphys * $per}]
  set made 0
  for {set s 0} {$s < $total} {incr s} {
    set j [expr {$s % $nphys}]
    set k [expr {$s / $nphys}]
    set m [lindex $phys $j]
    set w [$m getWidth]
    set h [$m getHeight]
    set row [lindex $rows [expr {int(($s + 0.5) * $nrows / $total)}]]
    set sw [[$row getSite] getWidth]
    lassign [$row getOrigin] rx ry
    set rb [$row getBBox]
    set ro [$row getOrient]
    if {$k % 2} {
      set orient [dict get {R0 MY MX R180} $ro]
    } else {
      set orient $ro
    }
    # target: k-th of `per` equal slices of the row, nudged per cell
    set frac [expr {(2.0 * $k + 1) / (2.0 * $per) + 0.05 * $j}]
    set n0 [expr {int($frac * ([$rb xMax] - [$rb xMin] - $w) / $sw)}]
    set best ""
    for {set d 0} {$d <= [$row getSiteCount]} {incr d} {
      foreach n [list [expr {$n0 + $d}] [expr {$n0 - $d}]] {
        set x [expr {$rx + $n * $sw}]
        if {$x < [$rb xMin] || $x + $w > [$rb xMax]} { continue }
        set box [list $x $ry [expr {$x + $w}] [expr {$ry + $h}]]
        set free 1
        foreach t $taken {
          lassign $t tx1 ty1 tx2 ty2
          if {$tx1 < $x + $w && $tx2 > $x && $ty1 < $ry + $h && $ty2 > $ry} { set free 0; break }
        }
        if {$free && [riglet_pdn_near $box $clr] == 0} { set best $x; break }
      }
      if {$best ne ""} { break }
    }
    if {$best eq ""} {
      puts "riglet: ERROR no free site for [$m getName] in row [$row getName]"
      exit 1
    }
    set name "riglet_phys_[$m getName]_$k"
    set inst [odb::dbInst_create $block $m $name]
    $inst setOrient $orient
    $inst setLocation $best $ry
    $inst setPlacementStatus FIRM
    lappend taken [list $best $ry [expr {$best + $w}] [expr {$ry + $h}]]
    puts [format "riglet: inserted %s (%s) at %.2f %.2f %s, row %s" $name [$m getName] \
      [expr {double($best) / $dbu}] [expr {double($ry) / $dbu}] $orient [$row getName]]
    incr made
  }
  # supplies: the platform's global connections (VPWR/VPB, VGND/VNB)
  global_connect
  puts "riglet: inserted $made physical row cells ($nphys masters x $per)"
}

riglet_insert_phys
