// riglet test block: a 4-bit counter (kit flops) whose value, mixed with
// the input word, is held three times over in riglet_dicelat_1 DICE latches
// (three copies of a 4-bit register); riglet_maj3_1 votes the three copies
// of each bit.
// The riglet cells are instantiated here by name; DONT_USE_CELLS keeps
// synthesis and the resizer from using them anywhere else.
module riglet_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire       hold,
    input  wire [3:0] d,
    output wire [3:0] q,
    output wire       parity,
    output wire       zero
);
  reg  [3:0] cnt;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)      cnt <= 4'd0;
    else if (load)   cnt <= d;
    else if (!hold)  cnt <= cnt + 4'd1;

  // latch data: counter mixed with the input word (kit-cell logic)
  wire [3:0] ld = cnt ^ {d[2:0], d[3]};
  wire [3:0] lq;
  wire [3:0] lc [0:2];      // the three copies of the latched word

  genvar i, k;
  generate
    for (i = 0; i < 4; i = i + 1) begin : g_bit
      for (k = 0; k < 3; k = k + 1) begin : g_copy
        // transparent while clk is low: captures the flops' new value
        // half a cycle after each rising edge
        riglet_dicelat_1 u_lat (
            .D   (ld[i]),
            .GATE(~clk),
            .Q   (lc[k][i])
        );
      end
      riglet_maj3_1 u_vote (
          .A(lc[0][i]),
          .B(lc[1][i]),
          .C(lc[2][i]),
          .X(lq[i])
      );
    end
  endgenerate

  assign q      = lq;
  assign parity = ^lq;
  assign zero   = ~|lq;
endmodule
