// rk_small: a small block of rukeep cells, routed and checked like rk_aon (tests/test_block.py
// runs it with the good views, which must route clean and match in LVS, and with views whose
// LEF has one pin of rk_nand3_1 moved by a site, which must fail).
//
// A 4-bit register of rk_dfrbp_1 (asynchronous clear) that loads d or steps as a maximal
// LFSR (x^4 + x^3 + 1), and a registered all-ones flag.  Three rk_nand3_1 are instantiated by
// hand (instances rkx_*), each on its own function, so the moved pin is routed to in
// three places:
//   rkx_ld    load enable: en & load & (d != 0)   (zero would lock the LFSR)
//   rkx_step  step enable: en & ~load & (q != 0)
//   rkx_all   all ones:    q[3] & q[2] & (q[1] & q[0])
module rk_small (
  input        clk,
  input        rst_n,
  input        en,
  input        load,
  input  [3:0] d,
  output [3:0] q,
  output       full
);
  reg  [3:0] r;
  reg        f;
  wire       ld_n, step_n, all_n;

  rk_nand3_1 rkx_ld   (.A(en), .B(load),  .C(|d),          .Y(ld_n));
  rk_nand3_1 rkx_step (.A(en), .B(~load), .C(|r),          .Y(step_n));
  rk_nand3_1 rkx_all  (.A(r[3]), .B(r[2]), .C(r[1] & r[0]), .Y(all_n));

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      r <= 4'b0;
      f <= 1'b0;
    end else begin
      if (!ld_n)
        r <= d;
      else if (!step_n)
        r <= {r[2:0], r[3] ^ r[2]};
      f <= ~all_n;
    end

  assign q = r;
  assign full = f;
endmodule
