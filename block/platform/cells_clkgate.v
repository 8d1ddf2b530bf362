// OpenROAD clock-gate mapping for the rukeep platform: rk_lgcp_1 (the latch
// follows GATE while CLK is low; GCLK = CLK & latched GATE).
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
`ifdef OPENROAD_CLKGATE
  rk_lgcp_1 latch (.CLK(CK), .GATE(E), .GCLK(GCK));
`else
  assign GCK = CK;
`endif
endmodule
