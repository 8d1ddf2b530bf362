// 16 words x 8 bits of rk_rom1 / rk_rom0 (bit b of word w is CODE[8 w + b]) on one precharged
// bitline per bit with rk_prech, rk_foot, rk_keep, rk_bout.  Read as rf8x8.
module rom16x8 #(parameter [127:0] CODE = 128'h0) (input [15:0] WL, input REQ, output [7:0] Y);
    wire [7:0] bl;   // the precharged lines (Icarus has no trireg: an undriven line reads z)
    wire [7:0] vg;
    genvar w, b;
    generate
        for (w = 0; w < 16; w = w + 1) begin : word
            for (b = 0; b < 8; b = b + 1) begin : bitc
                if (CODE[w * 8 + b]) begin : one
                    rk_rom1 u (.WL(WL[w]), .BL(bl[b]), .VG(vg[b]));
                end else begin : zero
                    rk_rom0 u (.WL(WL[w]), .BL(bl[b]), .VG(vg[b]));
                end
            end
        end
        for (b = 0; b < 8; b = b + 1) begin : column
            rk_prech pre (.REQ(REQ), .BL(bl[b]));
            rk_foot foot (.REQ(REQ), .VG(vg[b]));
            rk_keep keep (.Y(Y[b]), .BL(bl[b]));
            rk_bout out (.BL(bl[b]), .Y(Y[b]));
        end
    endgenerate
endmodule
