// rukeep: functional models of the 3.3 V thick-oxide cells (sg13_hv_nmos/pmos, IHP SG13G2).
// Written by rukeep.verilog from cells/<name>/cell.toml and the schematic ports; do not edit.
// The specify paths name the Liberty's arcs; their delays are zero until an SDF written from the
// Liberty is annotated ($sdf_annotate; iverilog -gspecify -ginterconnect): python -m rukeep.sdf
// writes one for the cells at a corner, input transition and load; the block flow (rukeep.block)
// one per corner for the routed block.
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

// rk_add2_cfar: dynamic
`celldefine
module rk_add2_cfar (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input a0,
    input b0,
    input a1,
    input b1,
    input ci_t,
    input ci_f,
    input Req,
    output s0,
    output s1,
    output co_t,
    output co_f
);
    // model body from cell.toml
    wire c1 = (a0 & b0) | ((a0 | b0) & ci_t);
    wire co = (a1 & b1) | ((a1 | b1) & c1);
    wire ev = Req & (ci_t | ci_f);
    assign s0 = ev & (a0 ^ b0 ^ ci_t);
    assign s1 = ev & (a1 ^ b1 ^ c1);
    assign co_t = ev & co;
    assign co_f = ev & ~co;
endmodule
`endcelldefine

// rk_add2_cnear: dynamic
`celldefine
module rk_add2_cnear (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input a0,
    input b0,
    input a1,
    input b1,
    input ci_t,
    input ci_f,
    input Req,
    output s0,
    output s1,
    output co_t,
    output co_f
);
    // model body from cell.toml
    wire c1 = (a0 & b0) | ((a0 | b0) & ci_t);
    wire co = (a1 & b1) | ((a1 | b1) & c1);
    wire ev = Req & (ci_t | ci_f);
    assign s0 = ev & (a0 ^ b0 ^ ci_t);
    assign s1 = ev & (a1 ^ b1 ^ c1);
    assign co_t = ev & co;
    assign co_f = ev & ~co;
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

// rk_dfrbp_1: ff; Q = "IQ"; Q_N = "IQN" (kit: sg13g2_dfrbp_1)
`celldefine
module rk_dfrbp_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input CLK,
    input D,
    input RESET_B,
    output Q,
    output Q_N
);
    reg IQ;
    wire IQN = ~IQ;
    always @(posedge CLK or negedge RESET_B) begin
        if (~RESET_B) IQ <= 1'b0;
        else IQ <= D;
    end
    assign Q = IQ;
    assign Q_N = IQN;
    specify
        (posedge CLK => (Q : D)) = (0, 0);
        (negedge RESET_B => (Q : 1'b0)) = (0, 0);
        (posedge CLK => (Q_N : D)) = (0, 0);
        (negedge RESET_B => (Q_N : 1'b0)) = (0, 0);
        $setuphold(posedge CLK, D, 0, 0);
        $recrem(posedge RESET_B, posedge CLK, 0, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
        $width(negedge RESET_B, 0);
    endspecify
endmodule
`endcelldefine

// rk_dlhq_1: latch; Q = "IQ" (kit: sg13g2_dlhq_1)
`celldefine
module rk_dlhq_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input D,
    input GATE,
    output Q
);
    reg IQ;
    wire IQN = ~IQ;
    always @* begin
        if (GATE) IQ = D;
    end
    assign Q = IQ;
    specify
        (D => Q) = (0, 0);
        (posedge GATE => (Q : D)) = (0, 0);
        $setuphold(negedge GATE, D, 0, 0);
        $width(posedge GATE, 0);
    endspecify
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
        $width(posedge WE, 0);
    endspecify
endmodule
`endcelldefine

// rk_lgcp_1: latch; GCLK = "CLK & IQ" (kit: sg13g2_lgcp_1)
`celldefine
module rk_lgcp_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input CLK,
    input GATE,
    output GCLK
);
    reg IQ;
    wire IQN = ~IQ;
    always @* begin
        if (~CLK) IQ = GATE;
    end
    assign GCLK = (CLK & IQ);
    specify
        (GATE => GCLK) = (0, 0);
        (negedge CLK => (GCLK : GATE)) = (0, 0);
        (CLK => GCLK) = (0, 0);
        $setuphold(posedge CLK, GATE, 0, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule
`endcelldefine

// rk_mux2_1: comb; X = "(A0 & !S) | (A1 & S)" (kit: sg13g2_mux2_1)
`celldefine
module rk_mux2_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A0,
    input A1,
    input S,
    output X
);
    assign X = ((A0 & ~S) | (A1 & S));
    specify
        (A0 => X) = (0, 0);
        (A1 => X) = (0, 0);
        (S => X) = (0, 0);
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

// rk_sighold: dynamic (kit: sg13g2_sighold)
`celldefine
module rk_sighold (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    inout SH
);
    // model body from cell.toml
    wire held;
    buf (held, SH);
    buf (pull1, pull0) (SH, held);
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

// rk_xnor2_1: comb; Y = "!(A ^ B)" (kit: sg13g2_xnor2_1)
`celldefine
module rk_xnor2_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output Y
);
    assign Y = ~(A ^ B);
    specify
        (A => Y) = (0, 0);
        (B => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine

// rk_xor2_1: comb; Y = "A ^ B" (kit: sg13g2_xor2_1)
`celldefine
module rk_xor2_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input B,
    output Y
);
    assign Y = (A ^ B);
    specify
        (A => Y) = (0, 0);
        (B => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine
