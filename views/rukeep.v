// rukeep: functional models of the 3.3 V thick-oxide cells (sg13_hv_nmos/pmos, IHP SG13G2).
// Written by rukeep.verilog from cells/<name>/cell.toml and the schematic ports; do not edit.
// Path delays are zero here: timing lives in the Liberty files (and SDF).
// Define USE_POWER_PINS for the variant with VDD/VSS ports.
`timescale 1ns / 1ps

// rk_a21oi_1: comb; Y = "!((A1 & A2) | B1)" (kit: sg13g2_a21oi_1)
`celldefine
module rk_a21oi_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A1,
    input A2,
    input B1,
    output Y
);
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 => Y) = (0, 0);
        (A2 => Y) = (0, 0);
        (B1 => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_and2_1: comb; X = "A & B" (kit: sg13g2_and2_1)
`celldefine
module rk_and2_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output X
);
    assign X = (A & B);
    specify
        (A => X) = (0, 0);
        (B => X) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_and2_2: comb; X = "A & B" (kit: sg13g2_and2_2)
`celldefine
module rk_and2_2 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output X
);
    assign X = (A & B);
    specify
        (A => X) = (0, 0);
        (B => X) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_bout: comb; Y = "!BL" (kit: sg13g2_inv_1)
`celldefine
module rk_bout (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input BL,
    output Y
);
    assign Y = ~BL;
    specify
        (BL => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_buf_1: comb; Y = "A" (kit: sg13g2_buf_1)
`celldefine
module rk_buf_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    assign Y = A;
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_buf_2: comb; Y = "A" (kit: sg13g2_buf_2)
`celldefine
module rk_buf_2 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    assign Y = A;
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_buf_4: comb; Y = "A" (kit: sg13g2_buf_4)
`celldefine
module rk_buf_4 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    assign Y = A;
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_buf_8: comb; Y = "A" (kit: sg13g2_buf_8)
`celldefine
module rk_buf_8 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    assign Y = A;
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_cam: dynamic
`celldefine
module rk_cam (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input D,
    input WE,
    input SL,
    input SLB,
    inout ML,
    inout VG
);
    // model body from cell.toml
    reg q;
    always @(D or WE) if (WE) q <= D;
    wire x = ~q;
    wire m1, m2;
    nmos (m1, VG, x);
    nmos (ML, m1, SL);
    nmos (m2, VG, q);
    nmos (ML, m2, SLB);
endmodule
`endcelldefine

// rk_fill_1: fill (kit: sg13g2_fill_1)
`celldefine
module rk_fill_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

// rk_fill_2: fill (kit: sg13g2_fill_2)
`celldefine
module rk_fill_2 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

// rk_fill_4: fill (kit: sg13g2_fill_4)
`celldefine
module rk_fill_4 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

// rk_fill_8: fill (kit: sg13g2_fill_8)
`celldefine
module rk_fill_8 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

// rk_foot: dynamic
`celldefine
module rk_foot (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input REQ,
    inout VG
);
    // model body from cell.toml
    supply0 vss_;
    nmos (VG, vss_, REQ);
endmodule
`endcelldefine

// rk_inv_1: comb; Y = "!A" (kit: sg13g2_inv_1)
`celldefine
module rk_inv_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    assign Y = ~A;
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_inv_2: comb; Y = "!A" (kit: sg13g2_inv_2)
`celldefine
module rk_inv_2 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    assign Y = ~A;
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_inv_4: comb; Y = "!A" (kit: sg13g2_inv_4)
`celldefine
module rk_inv_4 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    assign Y = ~A;
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_inv_8: comb; Y = "!A" (kit: sg13g2_inv_8)
`celldefine
module rk_inv_8 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    assign Y = ~A;
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_keep: dynamic
`celldefine
module rk_keep (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input Y,
    inout BL
);
    // model body from cell.toml
    supply1 vdd_;
    wire k;
    rpmos (k, vdd_, Y);
    rpmos (BL, k, Y);
endmodule
`endcelldefine

// rk_lbit: latch; Q = "IQ" (kit: sg13g2_dlhq_1)
`celldefine
module rk_lbit (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input D,
    input WE,
    output Q
);
    reg IQ;
    wire IQN = ~IQ;
    always @* begin
        if (WE) IQ = D;
    end
    assign Q = IQ;
    specify
        (D => Q) = (0, 0);
        (posedge WE => (Q : D)) = (0, 0);
        $setuphold(negedge WE, D, 0, 0);
    endspecify
endmodule
`endcelldefine

// rk_nand2_1: comb; Y = "!(A & B)" (kit: sg13g2_nand2_1)
`celldefine
module rk_nand2_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output Y
);
    assign Y = ~(A & B);
    specify
        (A => Y) = (0, 0);
        (B => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_nand2_2: comb; Y = "!(A & B)" (kit: sg13g2_nand2_2)
`celldefine
module rk_nand2_2 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output Y
);
    assign Y = ~(A & B);
    specify
        (A => Y) = (0, 0);
        (B => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_nand3_1: comb; Y = "!(A & B & C)" (kit: sg13g2_nand3_1)
`celldefine
module rk_nand3_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    input C,
    output Y
);
    assign Y = ~((A & B) & C);
    specify
        (A => Y) = (0, 0);
        (B => Y) = (0, 0);
        (C => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_nor2_1: comb; Y = "!(A | B)" (kit: sg13g2_nor2_1)
`celldefine
module rk_nor2_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output Y
);
    assign Y = ~(A | B);
    specify
        (A => Y) = (0, 0);
        (B => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_nor2_2: comb; Y = "!(A | B)" (kit: sg13g2_nor2_2)
`celldefine
module rk_nor2_2 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output Y
);
    assign Y = ~(A | B);
    specify
        (A => Y) = (0, 0);
        (B => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_nor3_1: comb; Y = "!(A | B | C)" (kit: sg13g2_nor3_1)
`celldefine
module rk_nor3_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    input C,
    output Y
);
    assign Y = ~((A | B) | C);
    specify
        (A => Y) = (0, 0);
        (B => Y) = (0, 0);
        (C => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_o21ai_1: comb; Y = "!((A1 | A2) & B1)" (kit: sg13g2_o21ai_1)
`celldefine
module rk_o21ai_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A1,
    input A2,
    input B1,
    output Y
);
    assign Y = ~((A1 | A2) & B1);
    specify
        (A1 => Y) = (0, 0);
        (A2 => Y) = (0, 0);
        (B1 => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_or2_1: comb; X = "A | B" (kit: sg13g2_or2_1)
`celldefine
module rk_or2_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output X
);
    assign X = (A | B);
    specify
        (A => X) = (0, 0);
        (B => X) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_prech: dynamic
`celldefine
module rk_prech (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input REQ,
    inout BL
);
    // model body from cell.toml
    supply1 vdd_;
    pmos (BL, vdd_, REQ);
endmodule
`endcelldefine

// rk_rdport: dynamic
`celldefine
module rk_rdport (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input RWL,
    input Q,
    inout RBL,
    inout VG
);
    // model body from cell.toml
    wire m;
    nmos (m, VG, Q);
    nmos (RBL, m, RWL);
endmodule
`endcelldefine

// rk_rom0: dynamic
`celldefine
module rk_rom0 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input WL,
    inout BL,
    inout VG
);
    // model body from cell.toml
endmodule
`endcelldefine

// rk_rom1: dynamic
`celldefine
module rk_rom1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input WL,
    inout BL,
    inout VG
);
    // model body from cell.toml
    nmos (BL, VG, WL);
endmodule
`endcelldefine

// rk_tap: tap
`celldefine
module rk_tap (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine

// rk_tiehi: tie; HI = "1" (kit: sg13g2_tiehi)
`celldefine
module rk_tiehi (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    output HI
);
    assign HI = 1'b1;
endmodule
`endcelldefine

// rk_tielo: tie; LO = "0" (kit: sg13g2_tielo)
`celldefine
module rk_tielo (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    output LO
);
    assign LO = 1'b0;
endmodule
`endcelldefine
