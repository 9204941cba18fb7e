// rinv built from rinv_core: Verilog top for the block-mode LVS test
module rinv (A, Y, VGND, VPWR, VNB, VPB);
  input A; output Y; inout VGND, VPWR, VNB, VPB;
  rinv_core c (.IN(A), .OUT(Y), .VGND(VGND), .VPWR(VPWR), .VNB(VNB), .VPB(VPB));
endmodule
