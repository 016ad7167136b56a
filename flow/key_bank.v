// jw_key_bank: secure key register bank, WORDS x 32 bits.
// Write: on a rising clk edge with we=1 the word waddr takes wdata.
// Read:  rdata is registered (jw_dfrbp_1); rdata <= word raddr when re=1, else 0.
//        valid[w] is set by a write of word w and cleared by rst_n (async) or clr.
// Key bits are explicit jw_pdff_1 instances (polymorphic master-slave flops whose bit is
// destroyed, Q = Q_N = 1, when the supply is lowered); each word's clock goes through its
// explicit jw_pclkbuf_1 (one per GROUP bits, so that the size-1 polymorphic buffer drives
// a short net directly: 4 flop clock pins plus the route stay inside its Liberty load range,
// 8 were at its 0.1 pF edge), which holds the clock at 0 below the tamper threshold.
// Hold/write muxes, address decode, read mux and control registers are synthesized.
module jw_key_bank #(parameter WORDS = 4, parameter AW = 2, parameter GROUP = 4) (
  input             clk,
  input             rst_n,
  input             we,
  input  [AW-1:0]   waddr,
  input  [31:0]     wdata,
  input             re,
  input  [AW-1:0]   raddr,
  input             clr,
  output reg [31:0] rdata,
  output reg [WORDS-1:0] valid
);
  wire [32*WORDS-1:0] key_q;
  wire [32*WORDS-1:0] key_d;
  wire [WORDS*32/GROUP-1:0] kclk;

  genvar w, b;
  generate
    for (w = 0; w < WORDS; w = w + 1) begin : word
      wire wsel = we && (waddr == w);
      for (b = 0; b < 32; b = b + 1) begin : kbit
        if (b % GROUP == 0) begin : grp
          jw_pclkbuf_1 ckbuf (.A(clk), .X(kclk[(32*w+b)/GROUP]));
        end
        assign key_d[32*w+b] = wsel ? wdata[b] : key_q[32*w+b];
        jw_pdff_1 key (.D(key_d[32*w+b]), .CLK(kclk[(32*w+b)/GROUP]), .Q(key_q[32*w+b]), .Q_N());
      end
    end
  endgenerate

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rdata <= 32'b0;
      valid <= {WORDS{1'b0}};
    end else begin
      rdata <= re ? key_q[32*raddr +: 32] : 32'b0;
      if (clr) valid <= {WORDS{1'b0}};
      else if (we) valid <= valid | ({{(WORDS-1){1'b0}}, 1'b1} << waddr);
    end
endmodule
