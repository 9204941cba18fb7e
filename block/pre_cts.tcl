source [file join [file dirname [info script]] riglet_dt.tcl]
riglet_set_dont_touch 0
