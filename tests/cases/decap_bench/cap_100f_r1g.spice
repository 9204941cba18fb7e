* riglet decap bench test case: a plain 100f capacitor between VPWR and VGND, and a 1g ohm resistor (leakage 1.8 nA at 1.80 V)
.subckt capdut VGND VNB VPB VPWR
C1 VPWR VGND 100f
R1 VPWR VGND 1g
.ends
