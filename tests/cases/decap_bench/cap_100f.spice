* riglet decap bench test case: a plain 100f capacitor between VPWR and VGND
.subckt capdut VGND VNB VPB VPWR
C1 VPWR VGND 100f
.ends
