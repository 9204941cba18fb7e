* riglet decap bench test case: a plain 101.1f capacitor between VPWR and VGND
.subckt capdut VGND VNB VPB VPWR
C1 VPWR VGND 101.1f
.ends
