// riglet_maj3_1: 3-input majority voter (riglet behavioural model)
// X = maj(A, B, C): 1 when at least two of A, B, C are 1.
// Specify delays (ns) from riglet_maj3_1__tt_025C_1v80.lib, table point (1, 1) (input-slew index, load index).
`timescale 1ns / 1ps
`celldefine
module riglet_maj3_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input A,
    input B,
    input C,
    output X
);
  assign X = (A & B) | (A & C) | (B & C);
  specify
    (A => X) = (0.1775, 0.2899);
    (B => X) = (0.1850, 0.2926);
    (C => X) = (0.1778, 0.2395);
  endspecify
endmodule
`endcelldefine
