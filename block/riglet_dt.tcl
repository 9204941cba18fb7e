# Do-not-touch on riglet's instances. Sourced by the PDN and CTS hooks.
# Set after global_connect (post_pdn.tcl); lifted across CTS only (pre_cts.tcl
# / post_cts.tcl), whose clock-inverter cloning and buffering must reconnect
# the latches' GATE pins (ODB-0370 otherwise).
proc riglet_set_dont_touch {flag {min 4}} {
  set n 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match riglet_* [[$inst getMaster] getName]]} {
      $inst setDoNotTouch $flag
      incr n
    }
  }
  puts "riglet: do-not-touch=$flag on $n riglet instances"
  if {$n < $min} {
    puts "riglet: ERROR expected at least $min riglet instances, found $n"
    exit 1
  }
}
