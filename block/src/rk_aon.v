// rk_aon: an always-on wake-up controller built from rukeep cells only.
//
//  * wake-up timer: 16-bit counter, 16-bit compare register, periodic reload of
//    the compare value (compare + period) through an 8-bit dynamic adder of
//    rk_add2 cells (carry-near and carry-far stages);
//  * a register file of 8 x 8 latch bits (rk_lbit) with a read port (rk_rdport)
//    on precharged read bitlines;
//  * a 16 x 8 ROM (rk_rom1 / rk_rom0) of presets and an ID;
//  * a 4-entry x 8-bit CAM (rk_cam) that matches wake-up event codes; the event
//    code arrives asynchronously (ev_code valid while ev_stb is high), is held by
//    bus keepers and caught by a latch, and is searched once ev_stb is
//    synchronised;
//  * interrupt and wake outputs (active low).
//
// Timing: every precharged line and the adder work in two clock cycles, a slot:
// precharge while ph = 0, evaluate while ph = 1 (REQ is a copy of the ph flop).
// A bus transaction is taken at the clock edge that ends a slot (ready = ph) and
// read data appear at the end of the next slot (rvalid).  Register-file and CAM
// writes pulse the bits' WE through clock gates during the high half of the next
// evaluate cycle, while the write data flops are steady.
//
// Bus map (addr[5:0]):
// rpar is the odd parity of rdata.
//   00 CTRL    rw  [0] timer on [1] reload [2] search on [3] timer irq on [4] cam irq on [5] wake on
//   01 STATUS  r   [0] timer hit [1] cam hit [2] any [7:4] match of the last search; write 1 to clear [1:0]
//   02 CNT_LO  r   (a write clears the counter)      03 CNT_HI r
//   04 CMP_LO  rw  05 CMP_HI rw   06 PERIOD rw   07 KEY r (last event code)
//   08-0B CAM entry 0-3 w (read: valid bits)   0C ID r = 0x7A
//   10-17 register file words rw               20-2F ROM words r
module rk_aon (
  input        clk,
  input        rst_n,
  input        sel,
  input        we,
  input  [5:0] addr,
  input  [7:0] wdata,
  output       ready,
  output [7:0] rdata,
  output       rvalid,
  output       rpar,
  input        ev_stb,
  input  [7:0] ev_code,
  output       irq_n,
  output       wake_n
);
  // ---------------------------------------------------------------- slot phase and REQ
  reg ph;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) ph <= 1'b0; else ph <= ~ph;
  wire phn, req_rom, req_rf, req_cam, req_add;
  rk_inv_1 rkx_phn     (.A(ph), .Y(phn));
  wire phn2;
  rk_inv_2 rkx_phn2    (.A(ph), .Y(phn2));
  rk_inv_8 rkx_req_rom (.A(phn2), .Y(req_rom));
  rk_inv_4 rkx_req_rf  (.A(phn2), .Y(req_rf));
  rk_buf_2 rkx_req_cam (.A(ph), .Y(req_cam));
  rk_buf_1 rkx_req_add (.A(ph), .Y(req_add));
  rk_buf_8 rkx_ready   (.A(ph), .Y(ready));
  wire take = sel & ph;

  // ---------------------------------------------------------------- event input (asynchronous)
  genvar i;
  wire [7:0] key;
  generate
    for (i = 0; i < 8; i = i + 1) begin : evb
`ifdef RK_HAVE_rk_sighold
      aon_hold  rkx_hold  (.SH(ev_code[i]));
`endif
      aon_latch rkx_key   (.D(ev_code[i]), .GATE(ev_stb), .Q(key[i]));
    end
  endgenerate
`ifdef RK_HAVE_rk_sighold
  aon_hold rkx_hold_stb (.SH(ev_stb));
`endif
  reg s1, s2, s3;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) {s1, s2, s3} <= 3'b0; else {s1, s2, s3} <= {ev_stb, s1, s2};

  // ---------------------------------------------------------------- registers
  reg  [5:0]  ctrl;
  reg  [15:0] cnt, cmp;
  reg  [7:0]  period;
  reg         st_timer, st_cam, pend, srch;
  reg  [3:0]  valid, match;
  reg  [5:0]  ra;
  reg         rd, rv;
  reg  [7:0]  rdq;
  reg         wr, wcam;
  reg  [2:0]  wa;
  reg  [7:0]  wd;

  // timer compare: 16 xnor2, grouped by fours
  wire [15:0] x;
  wire [3:0]  g;
  wire [7:0]  n;
  generate
    for (i = 0; i < 16; i = i + 1) begin : cmpb
      aon_xnor2 rkx_eq (.A(cnt[i]), .B(cmp[i]), .Y(x[i]));
    end
    for (i = 0; i < 4; i = i + 1) begin : cmpg
      aon_nand2 rkx_n0 (.A(x[4*i]), .B(x[4*i+1]), .Y(n[2*i]));
      aon_nand2 rkx_n1 (.A(x[4*i+2]), .B(x[4*i+3]), .Y(n[2*i+1]));
      aon_nor2  rkx_g  (.A(n[2*i]), .B(n[2*i+1]), .Y(g[i]));
    end
  endgenerate
  wire g01, g23, eq, hit;
  aon_and2 rkx_g01 (.A(g[0]), .B(g[1]), .X_(g01));
  aon_and2 rkx_g23 (.A(g[2]), .B(g[3]), .X_(g23));
  aon_and2 rkx_eq  (.A(g01), .B(g23), .X_(eq));
  aon_and2 rkx_hit (.A(eq), .B(ctrl[0]), .X_(hit));

  // compare + period on the dynamic adder (evaluated in every slot)
  wire [7:0] sum;
  wire       co;
  aon_add8 rkx_adder (.req(req_add), .a(cmp[7:0]), .b(period), .s(sum), .co(co));

  // ---------------------------------------------------------------- memories
  // register file: write decode (nand3 per word) and clock-gated WE
  wire [7:0] wdn, rdn, we_rf, rwl, rf_y;
  wire       wr_rf_n, rd_rf_n;
  aon_nand3 rkx_wrrf (.A(wr), .B(~wcam), .C(phn), .Y(wr_rf_n));
  wire rd_rf = rd & (ra[5:3] == 3'b010);
  assign rd_rf_n = ~rd_rf;
  generate
    for (i = 0; i < 8; i = i + 1) begin : rfw
      aon_nand3 rkx_wdec (.A(i & 4 ? wa[2] : ~wa[2]), .B(i & 2 ? wa[1] : ~wa[1]), .C(i & 1 ? wa[0] : ~wa[0]), .Y(wdn[i]));
      wire en;
      aon_nor2  rkx_wen  (.A(wdn[i]), .B(wr_rf_n), .Y(en));
      aon_icg   rkx_we   (.CLK(clk), .GATE(en), .GCLK(we_rf[i]));
      aon_nand3 rkx_rdec (.A(i & 4 ? ra[2] : ~ra[2]), .B(i & 2 ? ra[1] : ~ra[1]), .C(i & 1 ? ra[0] : ~ra[0]), .Y(rdn[i]));
      aon_nor2 #(.X(2)) rkx_rwl (.A(rdn[i]), .B(rd_rf_n), .Y(rwl[i]));
    end
  endgenerate
  aon_regfile rkx_rf (.req(req_rf), .we(we_rf), .wd(wd), .rwl(rwl), .rd(rf_y));

  // ROM: 2 + 2 predecode (nand2 x2), word lines nor3
  wire [3:0]  hin, lon;
  wire [15:0] wl;
  wire [7:0]  rom_y;
  wire        rd_rom_n = ~(rd & (ra[5:4] == 2'b10));
  generate
    for (i = 0; i < 4; i = i + 1) begin : romp
      aon_nand2 #(.X(2)) rkx_hi (.A(i & 2 ? ra[3] : ~ra[3]), .B(i & 1 ? ra[2] : ~ra[2]), .Y(hin[i]));
      aon_nand2 #(.X(2)) rkx_lo (.A(i & 2 ? ra[1] : ~ra[1]), .B(i & 1 ? ra[0] : ~ra[0]), .Y(lon[i]));
    end
    for (i = 0; i < 16; i = i + 1) begin : romw
      aon_nor3 rkx_wl (.A(hin[i / 4]), .B(lon[i % 4]), .C(rd_rom_n), .Y(wl[i]));
    end
  endgenerate
  aon_rom rkx_rom (.req(req_rom), .wl(wl), .rd(rom_y));

  // CAM: clock-gated WE per entry, search lines from the key
  wire [3:0] we_cam, miss;
  wire [7:0] sl, slb;
  wire       srchn = ~srch;
  generate
    for (i = 0; i < 4; i = i + 1) begin : camw
      aon_icg rkx_we (.CLK(clk), .GATE(wr & wcam & ~ph & (wa[1:0] == i)), .GCLK(we_cam[i]));
    end
    for (i = 0; i < 8; i = i + 1) begin : cams
      aon_and2 #(.X(2)) rkx_sl  (.A(key[i]), .B(srch), .X_(sl[i]));
      aon_nor2 #(.X(2)) rkx_slb (.A(key[i]), .B(srchn), .Y(slb[i]));
    end
  endgenerate
  aon_cam rkx_cam (.req(req_cam), .we(we_cam), .wd(wd), .sl(sl), .slb(slb), .miss(miss));

  // ---------------------------------------------------------------- read data
  wire [7:0] mem_y;
  generate
    for (i = 0; i < 8; i = i + 1) begin : rmux
      aon_mux2 rkx_mux (.A0(rf_y[i]), .A1(rom_y[i]), .S(ra[5]), .X(mem_y[i]));
    end
  endgenerate
  wire any;
  aon_or2 rkx_any (.A(st_timer), .B(st_cam), .X(any));
  reg [7:0] rval;
  always @* begin
    case (ra)
      6'h00: rval = {2'b0, ctrl};
      6'h01: rval = {match, 1'b0, any, st_cam, st_timer};
      6'h02: rval = cnt[7:0];
      6'h03: rval = cnt[15:8];
      6'h04: rval = cmp[7:0];
      6'h05: rval = cmp[15:8];
      6'h06: rval = period;
      6'h07: rval = key;
      6'h08, 6'h09, 6'h0a, 6'h0b: rval = {4'b0, valid};
      6'h0c: rval = 8'h7a;
      default: rval = (ra[5:3] == 3'b010 || ra[5:4] == 2'b10) ? mem_y : 8'h00;
    endcase
  end
  assign rdata = rdq;
  assign rvalid = rv;
  wire [6:0] p;   // parity tree
  aon_xor2 rkx_p0 (.A(rdq[0]), .B(rdq[1]), .Y(p[0]));
  aon_xor2 rkx_p1 (.A(rdq[2]), .B(rdq[3]), .Y(p[1]));
  aon_xor2 rkx_p2 (.A(rdq[4]), .B(rdq[5]), .Y(p[2]));
  aon_xor2 rkx_p3 (.A(rdq[6]), .B(rdq[7]), .Y(p[3]));
  aon_xor2 rkx_p4 (.A(p[0]), .B(p[1]), .Y(p[4]));
  aon_xor2 rkx_p5 (.A(p[2]), .B(p[3]), .Y(p[5]));
  aon_xor2 rkx_p6 (.A(p[4]), .B(p[5]), .Y(p[6]));
  // odd parity (an all-zero word reads with rpar = 1): the seed is a tie-high
  aon_xor2 rkx_p7 (.A(p[6]), .B(1'b1), .Y(rpar));

  // ---------------------------------------------------------------- interrupt and wake
  wire cam_irq, irq_i, wake_i;
  aon_and2  rkx_camirq (.A(st_cam), .B(ctrl[4]), .X_(cam_irq));
  aon_a21oi rkx_irq    (.A1(st_timer), .A2(ctrl[3]), .B1(cam_irq), .Y(irq_i));
  aon_o21ai rkx_wake   (.A1(st_timer), .A2(st_cam), .B1(ctrl[5]), .Y(wake_i));
  rk_buf_4 rkx_irq_o  (.A(irq_i), .Y(irq_n));
  rk_buf_4 rkx_wake_o (.A(wake_i), .Y(wake_n));

  // ---------------------------------------------------------------- slot-edge updates
  wire wr_take = take & we;
  wire rd_take = take & ~we;
  wire [3:0] found = ~miss & valid;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl <= 6'b0; cnt <= 16'b0; cmp <= 16'hffff; period <= 8'b0;
      st_timer <= 1'b0; st_cam <= 1'b0; pend <= 1'b0; srch <= 1'b0;
      valid <= 4'b0; match <= 4'b0; ra <= 6'b0; rd <= 1'b0; rv <= 1'b0; rdq <= 8'b0;
      wr <= 1'b0; wcam <= 1'b0; wa <= 3'b0; wd <= 8'b0;
    end else begin
      if (s2 & ~s3) pend <= 1'b1;
      if (ph) begin
        // results of the slot that ends here
        rv <= rd;
        if (rd) rdq <= rval;
        if (srch) begin
          match <= found;
          if (|found) st_cam <= 1'b1;
        end
        // timer
        if (ctrl[0]) begin
          cnt <= cnt + 16'd1;
          if (hit) begin
            st_timer <= 1'b1;
            if (ctrl[1]) cmp <= {cmp[15:8] + {7'b0, co}, sum};
          end
        end
        // next search
        srch <= pend & ctrl[2];
        if (pend & ctrl[2]) pend <= 1'b0;
        // next transaction
        rd <= rd_take;
        if (rd_take) ra <= addr;
        wr <= wr_take && (addr[5:3] == 3'b010 || addr[5:2] == 4'b0010);
        if (wr_take) begin
          wd <= wdata;
          wa <= addr[2:0];
          wcam <= (addr[5:2] == 4'b0010);
          case (addr)
            6'h00: ctrl <= wdata[5:0];
            6'h01: begin
              if (wdata[0]) st_timer <= 1'b0;
              if (wdata[1]) st_cam <= 1'b0;
            end
            6'h02: cnt <= 16'b0;
            6'h04: cmp[7:0] <= wdata;
            6'h05: cmp[15:8] <= wdata;
            6'h06: period <= wdata;
            6'h08, 6'h09, 6'h0a, 6'h0b: valid[addr[1:0]] <= 1'b1;
            default: ;
          endcase
        end
      end
    end
  end
endmodule
