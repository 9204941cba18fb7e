* rinv: inverter drawn by tests/cases/signoff_layouts.py (schematic written by hand)
.subckt rinv A Y VGND VPWR VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
