* riglet decap bench test case: a plain 200f capacitor between VPWR and VGND
.subckt capdut VGND VNB VPB VPWR
C1 VPWR VGND 200f
.ends
