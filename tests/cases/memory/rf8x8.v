// 8 words x 8 bits: rk_lbit bit cells with rk_rdport read ports on one precharged read
// bitline per bit; each bitline has rk_prech, rk_foot (its VG), rk_keep and rk_bout.
// Write: D on the bit columns, WE[w] high.  Read (four-phase): REQ low (precharge), RWL[w]
// high, REQ high (evaluate), Y = the word, RWL low, REQ low.
module rf8x8 (input [7:0] D, input [7:0] WE, input [7:0] RWL, input REQ, output [7:0] Y);
    wire [63:0] q;
    wire [7:0] rbl;   // the precharged lines (Icarus has no trireg: an undriven line reads z)
    wire [7:0] vg;
    genvar w, b;
    generate
        for (w = 0; w < 8; w = w + 1) begin : word
            for (b = 0; b < 8; b = b + 1) begin : bitc
                rk_lbit u (.D(D[b]), .WE(WE[w]), .Q(q[w * 8 + b]));
                rk_rdport port (.RWL(RWL[w]), .Q(q[w * 8 + b]), .RBL(rbl[b]), .VG(vg[b]));
            end
        end
        for (b = 0; b < 8; b = b + 1) begin : column
            rk_prech pre (.REQ(REQ), .BL(rbl[b]));
            rk_foot foot (.REQ(REQ), .VG(vg[b]));
            rk_keep keep (.Y(Y[b]), .BL(rbl[b]));
            rk_bout out (.BL(rbl[b]), .Y(Y[b]));
        end
    endgenerate
endmodule
