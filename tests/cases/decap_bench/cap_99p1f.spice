* riglet decap bench test case: a plain 99.1f capacitor between VPWR and VGND
.subckt capdut VGND VNB VPB VPWR
C1 VPWR VGND 99.1f
.ends
