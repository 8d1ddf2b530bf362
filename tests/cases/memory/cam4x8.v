// 4 entries x 8 bits of rk_cam; each entry's cells share one precharged match line with
// rk_prech, rk_foot, rk_keep, rk_bout.  Write: D, WE[e] high.  Search (four-phase): REQ low
// (precharge), SL = key and SLB = ~key (both 0 while null), REQ high: MISS[e] = 1 where
// entry e differs from the key; search lines null, REQ low.
module cam4x8 (input [7:0] D, input [3:0] WE, input [7:0] SL, input [7:0] SLB, input REQ,
               output [3:0] MISS);
    wire [3:0] ml;   // the precharged lines (Icarus has no trireg: an undriven line reads z)
    wire [3:0] vg;
    genvar e, b;
    generate
        for (e = 0; e < 4; e = e + 1) begin : entry
            for (b = 0; b < 8; b = b + 1) begin : bitc
                rk_cam u (.D(D[b]), .WE(WE[e]), .SL(SL[b]), .SLB(SLB[b]), .ML(ml[e]), .VG(vg[e]));
            end
            rk_prech pre (.REQ(REQ), .BL(ml[e]));
            rk_foot foot (.REQ(REQ), .VG(vg[e]));
            rk_keep keep (.Y(MISS[e]), .BL(ml[e]));
            rk_bout out (.BL(ml[e]), .Y(MISS[e]));
        end
    endgenerate
endmodule
