// Testbench of rk_aon: runs on the RTL (block/src with the rukeep cell models)
// and on the routed netlist (6_final.v with views/rukeep.v), self-checking.
// Prints "TB PASS <checks>" or "TB FAIL <count>" and finishes.  +vcd=<file>
// dumps the design's activity (for report_power).
// The bus is driven and read as the block's SDC states it: RK_PERIOD (the clock period),
// RK_IN_DELAY (the bus inputs change this long after a rising edge) and RK_OUT_DELAY (the
// outputs are valid this long before the next rising edge), in ns; rukeep.block passes the
// sign-off spec's values.  RK_SDF names an SDF to annotate on the design (the routed netlist's
// delays from the Liberty and its parasitics; iverilog -gspecify -ginterconnect).
`timescale 1ns / 1ps
module tb;
`include "rk_aon_rom.vh"
  localparam T = `RK_PERIOD;
  localparam TIN = `RK_IN_DELAY;
  localparam TOUT = `RK_PERIOD - `RK_OUT_DELAY;     // the outputs are read this long after a rising edge
  reg        clk = 0, rst_n = 0, sel = 0, we = 0, ev_stb = 0;
  reg  [5:0] addr = 0;
  reg  [7:0] wdata = 0, ev_code = 0;
  wire       ready, rvalid, rpar, irq_n, wake_n;
  wire [7:0] rdata;
  integer    errors = 0, checks = 0;

  rk_aon dut (.clk(clk), .rst_n(rst_n), .sel(sel), .we(we), .addr(addr), .wdata(wdata),
              .ready(ready), .rdata(rdata), .rvalid(rvalid), .rpar(rpar),
              .ev_stb(ev_stb), .ev_code(ev_code), .irq_n(irq_n), .wake_n(wake_n));

  always #(T / 2) clk = ~clk;

  task check(input [255:0] what, input [7:0] got, input [7:0] want);
    begin
      checks = checks + 1;
      if (got !== want) begin
        errors = errors + 1;
        $display("FAIL %0s: got %h want %h at %0t", what, got, want, $time);
      end
    end
  endtask

  // the read point of the next clock cycle: TOUT after its rising edge
  task read_point;
    begin
      @(posedge clk); #(TOUT);
    end
  endtask

  // A transaction is taken at the rising edge that ends a slot: at the end of a cycle with
  // ready high.  ready alternates (it is the slot phase), so a cycle read with ready low is
  // followed by one that ends a slot: the inputs change TIN after its rising edge.
  task to_slot;
    begin
      read_point;
      while (ready !== 1'b0) read_point;
      @(posedge clk); #(TIN);
    end
  endtask

  task wr(input [5:0] a, input [7:0] d);
    begin
      to_slot;
      sel = 1; we = 1; addr = a; wdata = d;
      @(posedge clk); #(TIN);                       // taken at that edge
      sel = 0; we = 0; addr = 6'bx; wdata = 8'bx;
      #(TOUT - TIN);                                // the read point of the cycle it starts
    end
  endtask

  // read data appear at the end of the next slot
  task rd(input [5:0] a, output [7:0] d);
    begin
      to_slot;
      sel = 1; we = 0; addr = a;
      @(posedge clk); #(TIN);                       // taken at that edge
      sel = 0; addr = 6'bx;
      @(posedge clk); read_point;
      checks = checks + 1;
      if (rvalid !== 1'b1) begin errors = errors + 1; $display("FAIL rvalid low after read of %h", a); end
      if (rpar !== ~^rdata) begin errors = errors + 1; $display("FAIL parity of %h", rdata); end
      d = rdata;
    end
  endtask

  task expect_rd(input [5:0] a, input [7:0] want);
    reg [7:0] d;
    reg [255:0] what;
    begin
      rd(a, d);
      $sformat(what, "read %h", a);
      check(what, d, want);
    end
  endtask

  task event_code(input [7:0] c);
    begin
      @(negedge clk); #7;               // asynchronous to the clock
      ev_code = c;
      #13 ev_stb = 1;
      repeat (6) @(posedge clk);
      #11 ev_stb = 0;
      #5 ev_code = 8'bz;                // the source lets go: the keepers hold the lines
      repeat (7) @(posedge clk);
      read_point;
    end
  endtask

  reg [7:0] rf [0:7];
  reg [7:0] d;
  integer   k, n, seed;
  initial begin
    if ($test$plusargs("vcd")) begin : dump
      reg [1023:0] f;
      if (!$value$plusargs("vcd=%s", f)) f = "tb_rk_aon.vcd";
      $dumpfile(f);
      $dumpvars(0, tb.dut);
    end
    seed = 7;
`ifdef RK_SDF
    $sdf_annotate(`RK_SDF, dut);
`endif
    #(3.3 * T) rst_n = 1;
    repeat (4) @(posedge clk);

    expect_rd(6'h0c, 8'h7a);                         // ID
    for (k = 0; k < 16; k = k + 1)                   // ROM
      expect_rd(6'h20 + k, rk_aon_rom_word(k));
    for (n = 0; n < 3; n = n + 1) begin              // register file
      for (k = 0; k < 8; k = k + 1) begin
        rf[k] = $random(seed);
        wr(6'h10 + k, rf[k]);
      end
      for (k = 7; k >= 0; k = k - 1)
        expect_rd(6'h10 + k, rf[k]);
    end
    wr(6'h13, 8'h00); rf[3] = 8'h00;
    wr(6'h14, 8'hff); rf[4] = 8'hff;
    for (k = 0; k < 8; k = k + 1)
      expect_rd(6'h10 + k, rf[k]);

    // timer with reload: compare 0x0020, period 0x10 -> hits at 0x20, 0x30
    wr(6'h02, 8'h00);
    wr(6'h04, 8'h20); wr(6'h05, 8'h00); wr(6'h06, 8'h10);
    expect_rd(6'h06, 8'h10);
    check("irq idle", {7'b0, irq_n}, 8'h01);
    wr(6'h02, 8'h00);
    wr(6'h00, 8'h2b);                                 // timer on, reload, timer irq, wake
    n = 0;
    while (irq_n === 1'b1 && n < 400) begin read_point; n = n + 1; end
    check("timer irq", {7'b0, irq_n}, 8'h00);
    check("wake", {7'b0, wake_n}, 8'h00);
    expect_rd(6'h01, 8'h05);
    expect_rd(6'h04, 8'h30);
    expect_rd(6'h05, 8'h00);
    wr(6'h01, 8'h01);                                 // clear
    check("irq cleared", {7'b0, irq_n}, 8'h01);
    n = 0;
    while (irq_n === 1'b1 && n < 400) begin read_point; n = n + 1; end
    check("second timer irq", {7'b0, irq_n}, 8'h00);
    expect_rd(6'h04, 8'h40);
    wr(6'h00, 8'h00); wr(6'h01, 8'h03);
    // reload across the byte: 0x00f8 + 0x10 = 0x0108
    wr(6'h02, 8'h00);
    wr(6'h04, 8'hf8); wr(6'h06, 8'h10);
    wr(6'h02, 8'h00);
    wr(6'h00, 8'h0b);
    n = 0;
    while (irq_n === 1'b1 && n < 1200) begin read_point; n = n + 1; end
    check("timer irq at 0xf8", {7'b0, irq_n}, 8'h00);
    expect_rd(6'h04, 8'h08);
    expect_rd(6'h05, 8'h01);
    wr(6'h00, 8'h00); wr(6'h01, 8'h03);
    // adder sweep: reload from many compare values and periods
    for (k = 0; k < 12; k = k + 1) begin : sweep
      reg [7:0] c0, p0;
      c0 = $random(seed); p0 = $random(seed);
      if (c0 < 8'd6) c0 = c0 + 8'd6;
      if (p0 < 8'd16) p0 = p0 + 8'd16;
      wr(6'h02, 8'h00); wr(6'h04, c0); wr(6'h05, 8'h00); wr(6'h06, p0);
      wr(6'h02, 8'h00);
      wr(6'h00, 8'h03);
      n = 0;
      while (n < 2 * c0 + 12) begin read_point; n = n + 1; end
      wr(6'h00, 8'h00);
      expect_rd(6'h04, c0 + p0);
      expect_rd(6'h05, {7'b0, ({1'b0, c0} + {1'b0, p0}) > 9'hff});
      wr(6'h01, 8'h03);
    end

    // CAM: four entries, searches that hit each and one that misses
    wr(6'h08, 8'h11); wr(6'h09, 8'ha5); wr(6'h0a, 8'h3c); wr(6'h0b, 8'hf0);
    expect_rd(6'h08, 8'h0f);
    wr(6'h00, 8'h34);                                 // search on, cam irq, wake
    event_code(8'h3c);
    check("cam irq", {7'b0, irq_n}, 8'h00);
    expect_rd(6'h01, 8'h46);
    expect_rd(6'h07, 8'h3c);
    wr(6'h01, 8'h02);
    check("cam irq cleared", {7'b0, irq_n}, 8'h01);
    event_code(8'h3d);
    check("cam miss", {7'b0, irq_n}, 8'h01);
    expect_rd(6'h01, 8'h00);
    event_code(8'h11);  expect_rd(6'h01, 8'h16); wr(6'h01, 8'h02);
    event_code(8'hf0);  expect_rd(6'h01, 8'h86); wr(6'h01, 8'h02);
    event_code(8'ha5);  expect_rd(6'h01, 8'h26); wr(6'h01, 8'h02);
    wr(6'h0b, 8'h3d);                                 // rewrite entry 3
    event_code(8'h3d);  expect_rd(6'h01, 8'h86); wr(6'h01, 8'h02);
    event_code(8'hf0);  expect_rd(6'h01, 8'h00);
    wr(6'h00, 8'h00);
    // the register file still holds its words
    for (k = 0; k < 8; k = k + 1)
      expect_rd(6'h10 + k, rf[k]);

    if (errors == 0) $display("TB PASS %0d checks", checks);
    else $display("TB FAIL %0d of %0d checks", errors, checks);
    $finish;
  end

  initial begin
    #(2000000);
    $display("TB FAIL timeout");
    $finish;
  end
endmodule
