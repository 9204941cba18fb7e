* riglet decap bench test case: a plain 98.9f capacitor between VPWR and VGND
.subckt capdut VGND VNB VPB VPWR
C1 VPWR VGND 98.9f
.ends
