// rk_aon: wrappers around the rukeep cells that the design places by hand.
//
// Each wrapper instantiates its rukeep cell when the library has it (rukeep.block
// defines RK_HAVE_<cell> for every cell found in the LEF, the Liberty and the
// Verilog views) and otherwise falls back to plain RTL, so that the block builds
// at every stage of the library; tests/test_block.py then fails until every cell
// in cells/ is in the routed block.  Instances of these wrappers are named rkx_*:
// the flow marks every instance whose name holds "rkx_" dont_touch, so the
// resizer neither removes nor resizes a cell chosen here.

module aon_nand2 #(parameter X = 1) (input A, input B, output Y);
generate if (X == 2) begin : g
`ifdef RK_HAVE_rk_nand2_2
  rk_nand2_2 c (.A(A), .B(B), .Y(Y));
`else
  assign Y = ~(A & B);
`endif
end else begin : g
`ifdef RK_HAVE_rk_nand2_1
  rk_nand2_1 c (.A(A), .B(B), .Y(Y));
`else
  assign Y = ~(A & B);
`endif
end endgenerate
endmodule

module aon_nor2 #(parameter X = 1) (input A, input B, output Y);
generate if (X == 2) begin : g
`ifdef RK_HAVE_rk_nor2_2
  rk_nor2_2 c (.A(A), .B(B), .Y(Y));
`else
  assign Y = ~(A | B);
`endif
end else begin : g
`ifdef RK_HAVE_rk_nor2_1
  rk_nor2_1 c (.A(A), .B(B), .Y(Y));
`else
  assign Y = ~(A | B);
`endif
end endgenerate
endmodule

module aon_and2 #(parameter X = 1) (input A, input B, output X_);
generate if (X == 2) begin : g
`ifdef RK_HAVE_rk_and2_2
  rk_and2_2 c (.A(A), .B(B), .X(X_));
`else
  assign X_ = A & B;
`endif
end else begin : g
`ifdef RK_HAVE_rk_and2_1
  rk_and2_1 c (.A(A), .B(B), .X(X_));
`else
  assign X_ = A & B;
`endif
end endgenerate
endmodule

module aon_or2 (input A, input B, output X);
`ifdef RK_HAVE_rk_or2_1
  rk_or2_1 c (.A(A), .B(B), .X(X));
`else
  assign X = A | B;
`endif
endmodule

module aon_nand3 (input A, input B, input C, output Y);
`ifdef RK_HAVE_rk_nand3_1
  rk_nand3_1 c (.A(A), .B(B), .C(C), .Y(Y));
`else
  assign Y = ~(A & B & C);
`endif
endmodule

module aon_nor3 (input A, input B, input C, output Y);
`ifdef RK_HAVE_rk_nor3_1
  rk_nor3_1 c (.A(A), .B(B), .C(C), .Y(Y));
`else
  assign Y = ~(A | B | C);
`endif
endmodule

module aon_xor2 (input A, input B, output Y);
`ifdef RK_HAVE_rk_xor2_1
  rk_xor2_1 c (.A(A), .B(B), .Y(Y));
`else
  assign Y = A ^ B;
`endif
endmodule

module aon_xnor2 (input A, input B, output Y);
`ifdef RK_HAVE_rk_xnor2_1
  rk_xnor2_1 c (.A(A), .B(B), .Y(Y));
`else
  assign Y = ~(A ^ B);
`endif
endmodule

module aon_a21oi (input A1, input A2, input B1, output Y);
`ifdef RK_HAVE_rk_a21oi_1
  rk_a21oi_1 c (.A1(A1), .A2(A2), .B1(B1), .Y(Y));
`else
  assign Y = ~((A1 & A2) | B1);
`endif
endmodule

module aon_o21ai (input A1, input A2, input B1, output Y);
`ifdef RK_HAVE_rk_o21ai_1
  rk_o21ai_1 c (.A1(A1), .A2(A2), .B1(B1), .Y(Y));
`else
  assign Y = ~((A1 | A2) & B1);
`endif
endmodule

module aon_mux2 (input A0, input A1, input S, output X);
`ifdef RK_HAVE_rk_mux2_1
  rk_mux2_1 c (.A0(A0), .A1(A1), .S(S), .X(X));
`else
  assign X = S ? A1 : A0;
`endif
endmodule

// D latch, transparent while GATE is high
module aon_latch (input D, input GATE, output Q);
`ifdef RK_HAVE_rk_dlhq_1
  rk_dlhq_1 c (.D(D), .GATE(GATE), .Q(Q));
`else
  reg q;
  always @* if (GATE) q = D;
  assign Q = q;
`endif
endmodule

// integrated clock gate: GCLK = CLK & (GATE latched while CLK is low)
module aon_icg (input CLK, input GATE, output GCLK);
`ifdef RK_HAVE_rk_lgcp_1
  rk_lgcp_1 c (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
  reg en;
  always @* if (!CLK) en = GATE;
  assign GCLK = CLK & en;
`endif
endmodule

// bus keeper on an always-on input (instantiated only when the library has it)
module aon_hold (inout SH);
  rk_sighold c (.SH(SH));
endmodule

// two-bit dynamic adder stage (precharge while Req is low: all outputs low;
// evaluate while Req is high, once one carry-in rail is high).  NEAR selects
// the carry-near (1) or carry-far (0) transistor ordering.
module aon_add2 #(parameter NEAR = 1) (input a0, input b0, input a1, input b1, input ci_t, input ci_f,
                                       input Req, output s0, output s1, output co_t, output co_f);
generate if (NEAR) begin : g
`ifdef RK_HAVE_rk_add2_cnear
  rk_add2_cnear c (.a0(a0), .b0(b0), .a1(a1), .b1(b1), .ci_t(ci_t), .ci_f(ci_f), .Req(Req),
                   .s0(s0), .s1(s1), .co_t(co_t), .co_f(co_f));
`else
  aon_add2_rtl r (.a0(a0), .b0(b0), .a1(a1), .b1(b1), .ci_t(ci_t), .ci_f(ci_f), .Req(Req),
                  .s0(s0), .s1(s1), .co_t(co_t), .co_f(co_f));
`endif
end else begin : g
`ifdef RK_HAVE_rk_add2_cfar
  rk_add2_cfar c (.a0(a0), .b0(b0), .a1(a1), .b1(b1), .ci_t(ci_t), .ci_f(ci_f), .Req(Req),
                  .s0(s0), .s1(s1), .co_t(co_t), .co_f(co_f));
`else
  aon_add2_rtl r (.a0(a0), .b0(b0), .a1(a1), .b1(b1), .ci_t(ci_t), .ci_f(ci_f), .Req(Req),
                  .s0(s0), .s1(s1), .co_t(co_t), .co_f(co_f));
`endif
end endgenerate
endmodule

module aon_add2_rtl (input a0, input b0, input a1, input b1, input ci_t, input ci_f,
                     input Req, output s0, output s1, output co_t, output co_f);
  wire v = Req & (ci_t | ci_f);
  wire [2:0] s = {1'b0, a1, a0} + {1'b0, b1, b0} + {2'b0, ci_t};
  assign s0 = v & s[0];
  assign s1 = v & s[1];
  assign co_t = v & s[2];
  assign co_f = v & ~s[2];
endmodule
