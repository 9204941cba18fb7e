// riglet_dicelat_1: DICE latch, active-high enable (riglet behavioural model)
// Q follows D while GATE is 1; holds while GATE is 0.
// Specify delays (ns) from riglet_dicelat_1__tt_025C_1v80.lib, table point (1, 1) (input-slew index, load index); setup/hold: larger of rise/fall at the same slew indices.
`timescale 1ns / 1ps
`celldefine
module riglet_dicelat_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input D,
    input GATE,
    output Q
);
  reg IQ;
  initial IQ = 1'bx;
  always @(D or GATE) begin
    if (GATE === 1'b1) IQ = D;
    else if (GATE !== 1'b0 && IQ !== D) IQ = 1'bx;
  end
  buf (Q, IQ);
  specify
    (D => Q) = (0.3423, 0.4855);
    (posedge GATE => (Q +: D)) = (0.2849, 0.3050);
    $setuphold(negedge GATE, D, 0.4253, -0.3193);
  endspecify
endmodule
`endcelldefine
