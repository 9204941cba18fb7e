* riglet_decapdh CDL (riglet.netlist, from the hdl21 schematic; not from layout)
.SUBCKT riglet_decapdh VGND VNB VPB VPWR
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=3.65 nf=1 m=1
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=3.65 nf=1 m=1
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.4 l=3.65 nf=1 m=1
.ENDS
