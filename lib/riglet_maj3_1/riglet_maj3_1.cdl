* riglet_maj3_1 CDL (riglet.netlist, from the hdl21 schematic; not from layout)
.SUBCKT riglet_maj3_1 A B C VGND VNB VPB VPWR X
XMNA1 YN A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMNB1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMNC YN C N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMNA2 N2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMNB2 N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMPA1 YN A P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 m=1
XMPB1 P1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 m=1
XMPC YN C P2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 m=1
XMPA2 P2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 m=1
XMPB2 P2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 m=1
XMNX X YN VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 m=1
XMPX X YN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.28 l=0.15 nf=2 m=1
.ENDS
