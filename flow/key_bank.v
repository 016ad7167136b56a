// jw_key_bank: secure key register bank, WORDS x 32 bits.
// Write: on a rising clk edge with we=1 the word waddr takes wdata.
// Read:  rdata is registered (jw_dfrbp_1); rdata <= word raddr when re=1, else 0.
//        valid[w] is set by a write of word w and cleared by rst_n (async) or clr.
// Key bits are explicit jw_pdff_1 instances (polymorphic master-slave flops whose bit is
// destroyed, Q = Q_N = 1, when the supply is lowered); each word's clock goes through its
// explicit jw_pclkbuf_1 (one per GROUP bits, so that the size-1 polymorphic buffer drives
// a short net directly: on the kit's OpenRCX extraction 2 flop clock pins plus their route
// stay inside its Liberty load range of 0.1 pF; 4 reached 0.14-0.16 pF where a group's
// 84 um wide flops were placed apart), which holds the clock at 0 below the tamper threshold.
// Hold/write muxes, address decode, read mux and control registers are synthesized.
// Key check: the read word's parity (explicit XOR/XNOR tree, latched while clk is low), a
// seal flag in a polymorphic latch (destroyed with the keys on a brown-out), a supply-low flag
// from a polymorphic gate (NOR(1, 0) = 0 above the tamper threshold, NAND(1, 0) = 1 below),
// and port-status flags.  These are explicit instances so that every cell of the library is
// placed, routed and signed off in this block: the flow fails when a cell of the LEF is
// missing from the routed design (fill and tap cells come from the filler and tap steps,
// tie cells from hilomap on the constant inputs of the supply-low gate).
module jw_key_bank #(parameter WORDS = 4, parameter AW = 2, parameter GROUP = 2) (
  input             clk,
  input             rst_n,
  input             we,
  input  [AW-1:0]   waddr,
  input  [31:0]     wdata,
  input             re,
  input  [AW-1:0]   raddr,
  input             clr,
  input             seal,
  output reg [31:0] rdata,
  output reg [WORDS-1:0] valid,
  output            rparity,
  output            sealed,
  output            supply_low,
  output [11:0]     port_status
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

  // ---- key check --------------------------------------------------------------------------
  // parity of rdata: 16 XOR, 8 XNOR (an even number of inversions), 4 + 2 + 1 XOR
  wire [15:0] px1;
  wire [7:0]  px2;
  wire [3:0]  px3;
  wire [1:0]  px4;
  wire        parity;
  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : par1
      jw_xor2_1 g (.A(rdata[2*i]), .B(rdata[2*i+1]), .X(px1[i]));
    end
    for (i = 0; i < 8; i = i + 1) begin : par2
      jw_xnor2_1 g (.A(px1[2*i]), .B(px1[2*i+1]), .Y(px2[i]));
    end
    for (i = 0; i < 4; i = i + 1) begin : par3
      jw_xor2_1 g (.A(px2[2*i]), .B(px2[2*i+1]), .X(px3[i]));
    end
    for (i = 0; i < 2; i = i + 1) begin : par4
      jw_xor2_1 g (.A(px3[2*i]), .B(px3[2*i+1]), .X(px4[i]));
    end
  endgenerate
  jw_xor2_1 par5       (.A(px4[0]), .B(px4[1]), .X(parity));
  // transparent in the clock's low phase: data launched at the rising edge arrive while closed
  wire clk_n = ~clk;
  jw_dlhq_1 parity_lat (.D(parity), .GATE(clk_n), .Q(rparity));

  // seal flag: registered, then held in a polymorphic latch transparent while clk is high (its
  // slow GATE->Q fits in the cycle when it opens at the rising edge); lost, and read back as 0,
  // after a brown-out, like the keys
  reg seal_r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) seal_r <= 1'b0;
    else        seal_r <= seal;
  jw_pdlat_1 seal_lat (.D(seal_r), .GATE(clk), .Q(sealed), .Q_N());

  // supply-low flag: constant inputs (tie cells), polymorphic NOR/NAND
  jw_pnornand_1 supply_sense (.A(1'b1), .B(1'b0), .Y(supply_low));

  // port status, one flag per bit (active low where marked _n):
  //  [0] idle: no we, re or clr          [6]  either port on an odd word
  //  [1] (we | re) & clr _n              [7]  read while clearing
  //  [2] we & re _n                      [8]  neither read nor clear
  //  [3] neither port on an odd word     [9]  (we & clr | re) _n
  //  [4] we & clr _n                     [10] the address of the active port's low bit
  //  [5] we & re & clr _n                [11] idle through an inverter/buffer chain (even: same)
  wire idle;
  wire [3:0] chain;
  jw_nor3_1  st_idle  (.A(we), .B(re), .C(clr), .Y(idle));
  jw_buf_1   st_buf   (.A(idle), .X(port_status[0]));
  jw_o21ai_1 st_clr   (.A1(we), .A2(re), .B1(clr), .Y(port_status[1]));
  jw_nand2_2 st_rw    (.A(we), .B(re), .Y(port_status[2]));
  jw_nor2_2  st_even  (.A(waddr[0]), .B(raddr[0]), .Y(port_status[3]));
  jw_nand2_1 st_wclr  (.A(we), .B(clr), .Y(port_status[4]));
  jw_nand3_1 st_all   (.A(we), .B(re), .C(clr), .Y(port_status[5]));
  jw_or2_1   st_odd   (.A(waddr[0]), .B(raddr[0]), .X(port_status[6]));
  jw_and2_1  st_rclr  (.A(re), .B(clr), .X(port_status[7]));
  jw_nor2_1  st_quiet (.A(re), .B(clr), .Y(port_status[8]));
  jw_a21oi_1 st_any   (.A1(we), .A2(clr), .B1(re), .Y(port_status[9]));
  jw_mux2_1  st_addr  (.A0(waddr[0]), .A1(raddr[0]), .S(re), .X(port_status[10]));
  jw_inv_1   st_c0    (.A(idle), .Y(chain[0]));
  jw_inv_2   st_c1    (.A(chain[0]), .Y(chain[1]));
  jw_inv_4   st_c2    (.A(chain[1]), .Y(chain[2]));
  jw_buf_2   st_c3    (.A(chain[2]), .X(chain[3]));
  jw_buf_4   st_c4    (.A(chain[3]), .X(port_status[11]));
endmodule
