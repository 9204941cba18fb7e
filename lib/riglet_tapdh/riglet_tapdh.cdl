* riglet_tapdh CDL (riglet.netlist, from the hdl21 schematic; not from layout)
.SUBCKT riglet_tapdh VGND VNB VPB VPWR
.ENDS
