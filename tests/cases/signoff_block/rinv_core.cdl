* rinv_core: the test inverter as a subcircuit (block LVS test, written by hand)
.subckt rinv_core IN OUT VGND VPWR VNB VPB
X0 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 OUT IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
