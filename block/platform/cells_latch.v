// Yosys latch mapping for the rukeep platform: D latches onto rk_dlhq_1
// (transparent while GATE is high).
module $_DLATCH_P_ (input E, input D, output Q);
  rk_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module $_DLATCH_N_ (input E, input D, output Q);
  wire en;
  rk_inv_1 inv (.A(E), .Y(en));
  rk_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(en), .Q(Q));
endmodule
