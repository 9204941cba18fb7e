// riglet test block: a 4-bit counter (kit flops) whose value, mixed with
// the input word, is held in four riglet_dicelat_1 DICE latches.
// The DICE latches are instantiated here by name; DONT_USE_CELLS keeps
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

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : g_lat
      // transparent while clk is low: captures the flops' new value
      // half a cycle after each rising edge
      riglet_dicelat_1 u_lat (
          .D   (ld[i]),
          .GATE(~clk),
          .Q   (lq[i])
      );
    end
  endgenerate

  assign q      = lq;
  assign parity = ^lq;
  assign zero   = ~|lq;
endmodule
