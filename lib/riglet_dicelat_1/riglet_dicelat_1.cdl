* riglet_dicelat_1 CDL (riglet.netlist, from the hdl21 schematic; not from layout)
.SUBCKT riglet_dicelat_1 D GATE VGND VNB VPB VPWR Q
XMN0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMP0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMN1 DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMP1 DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMN3 DI D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMP3 DI D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMN2 DB DI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMP2 DB DI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMP_X1 X1 X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMN_X1 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMP_X2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMN_X2 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMP_X3 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMN_X3 X3 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMP_X4 X4 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMN_X4 X4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMNT1 X1 GATE DB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMPT1 X1 GN DB VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMNT2 X2 GATE DN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMPT2 X2 GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMNT3 X3 GATE DB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMPT3 X3 GN DB VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMNT4 X4 GATE DN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 m=1
XMPT4 X4 GN DN VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 nf=1 m=1
XMNQ Q X2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 m=1
XMPQ Q X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 nf=2 m=1
.ENDS
