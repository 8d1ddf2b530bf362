// rk_aon memories, built by hand from the rukeep memory-side cells.
// Every precharged line has one rk_prech (line high while REQ is low), one
// rk_foot (the line's footer node VG to ground while REQ is high), one rk_keep
// and one rk_bout (Y = !line).  REQ high is the evaluate phase.

module aon_line (input req, inout bl, inout vg, output y);
  rk_prech rkx_prech (.REQ(req), .BL(bl));
  rk_foot  rkx_foot  (.REQ(req), .VG(vg));
  rk_keep  rkx_keep  (.Y(y), .BL(bl));
  rk_bout  rkx_bout  (.BL(bl), .Y(y));
endmodule

// 8 words x 8 bits of rk_lbit (written while we[w] is high) with rk_rdport read
// ports on 8 precharged read bitlines; rd = the word whose rwl is high (0 if none).
module aon_regfile (input req, input [7:0] we, input [7:0] wd, input [7:0] rwl, output [7:0] rd);
  wire [7:0] rbl, vg;
  genvar w, b;
  generate
    for (b = 0; b < 8; b = b + 1) begin : col
      aon_line rkx_line (.req(req), .bl(rbl[b]), .vg(vg[b]), .y(rd[b]));
      for (w = 0; w < 8; w = w + 1) begin : word
        wire q;
        rk_lbit   rkx_bit  (.D(wd[b]), .WE(we[w]), .Q(q));
        rk_rdport rkx_port (.RWL(rwl[w]), .Q(q), .RBL(rbl[b]), .VG(vg[b]));
      end
    end
  endgenerate
endmodule

// 16 words x 8 bits of ROM on 8 precharged bitlines; contents in rk_aon_rom.vh.
module aon_rom (input req, input [15:0] wl, output [7:0] rd);
`include "rk_aon_rom.vh"
  wire [7:0] bl, vg;
  genvar w, b;
  generate
    for (b = 0; b < 8; b = b + 1) begin : col
      aon_line rkx_line (.req(req), .bl(bl[b]), .vg(vg[b]), .y(rd[b]));
      for (w = 0; w < 16; w = w + 1) begin : word
        if (rk_aon_rom_word(w) & (8'd1 << b)) begin : one
          rk_rom1 rkx_rom (.WL(wl[w]), .BL(bl[b]), .VG(vg[b]));
        end else begin : zero
          rk_rom0 rkx_rom (.WL(wl[w]), .BL(bl[b]), .VG(vg[b]));
        end
      end
    end
  endgenerate
endmodule

// 4 entries x 8 bits of rk_cam; entry e is written from wd while we[e] is high.
// Search: sl = key, slb = ~key (both low: no search); miss[e] = 1 when entry e
// differs from the key in any bit.
module aon_cam (input req, input [3:0] we, input [7:0] wd, input [7:0] sl, input [7:0] slb, output [3:0] miss);
  wire [3:0] ml, vg;
  genvar e, b;
  generate
    for (e = 0; e < 4; e = e + 1) begin : ent
      aon_line rkx_line (.req(req), .bl(ml[e]), .vg(vg[e]), .y(miss[e]));
      for (b = 0; b < 8; b = b + 1) begin : bt
        rk_cam rkx_cam (.D(wd[b]), .WE(we[e]), .SL(sl[b]), .SLB(slb[b]), .ML(ml[e]), .VG(vg[e]));
      end
    end
  endgenerate
endmodule

// 8-bit dynamic adder: four rk_add2 stages in a ripple, carry-in 0 (the false
// rail rises with Req).  Stages 0 and 1 carry-near, 2 and 3 carry-far: both
// orderings of the reference cell work side by side in one block.
module aon_add8 (input req, input [7:0] a, input [7:0] b, output [7:0] s, output co);
  wire [4:0] ct, cf;
  assign ct[0] = 1'b0;
  assign cf[0] = req;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : st
      aon_add2 #(.NEAR(i < 2)) rkx_add (.a0(a[2*i]), .b0(b[2*i]), .a1(a[2*i+1]), .b1(b[2*i+1]),
        .ci_t(ct[i]), .ci_f(cf[i]), .Req(req), .s0(s[2*i]), .s1(s[2*i+1]), .co_t(ct[i+1]), .co_f(cf[i+1]));
    end
  endgenerate
  assign co = ct[4];
endmodule
