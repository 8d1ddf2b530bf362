// Randomised write / read / search test of rf8x8, rom16x8 and cam4x8 (built from the cells'
// Verilog models) against behavioural references.  Prints "RESULT errors=<n> checks=<n>".
`timescale 1ns / 1ps
module tb;
    localparam [127:0] CODE = 128'h3c5a_96e1_0ff0_a55a_1234_5678_9abc_def0;
    integer seed = 20261216;
    integer errors = 0, checks = 0, k, i, w, e;
    reg [7:0] rf_ref [0:7];
    reg [7:0] cam_ref [0:3];

    // register file
    reg [7:0] D = 0, WE = 0, RWL = 0;
    reg REQ = 0;
    wire [7:0] Y;
    rf8x8 rf (.D(D), .WE(WE), .RWL(RWL), .REQ(REQ), .Y(Y));
    // ROM
    reg [15:0] WL = 0;
    reg RREQ = 0;
    wire [7:0] RY;
    rom16x8 #(.CODE(CODE)) rom (.WL(WL), .REQ(RREQ), .Y(RY));
    // CAM
    reg [7:0] CD = 0, SL = 0, SLB = 0;
    reg [3:0] CWE = 0;
    reg CREQ = 0;
    wire [3:0] MISS;
    cam4x8 cam (.D(CD), .WE(CWE), .SL(SL), .SLB(SLB), .REQ(CREQ), .MISS(MISS));

    task check(input [255:0] what, input [31:0] got, input [31:0] want);
        begin
            checks = checks + 1;
            if (got !== want) begin
                errors = errors + 1;
                if (errors <= 10) $display("MISMATCH %0s: got %h want %h at %0t", what, got, want, $time);
            end
        end
    endtask

    task rf_write(input integer a, input [7:0] d);
        begin
            D = d; #2 WE[a] = 1; #5 WE[a] = 0; #2;
            rf_ref[a] = d;
        end
    endtask
    task rf_read(input integer a);
        begin
            REQ = 0; #5 RWL[a] = 1; #5 REQ = 1; #10
            check("rf read", Y, rf_ref[a]);
            RWL[a] = 0; #2 REQ = 0; #5;
        end
    endtask
    task rom_read(input integer a);
        begin
            RREQ = 0; #5 WL[a] = 1; #5 RREQ = 1; #10
            check("rom read", RY, CODE[a * 8 +: 8]);
            WL[a] = 0; #2 RREQ = 0; #5;
        end
    endtask
    task cam_write(input integer a, input [7:0] d);
        begin
            CD = d; #2 CWE[a] = 1; #5 CWE[a] = 0; #2;
            cam_ref[a] = d;
        end
    endtask
    task cam_search(input [7:0] key);
        reg [3:0] want;
        begin
            for (i = 0; i < 4; i = i + 1) want[i] = (cam_ref[i] != key);
            CREQ = 0; #5 SL = key; SLB = ~key; #5 CREQ = 1; #10
            check("cam search", MISS, want);
            SL = 0; SLB = 0; #2 CREQ = 0; #5;
        end
    endtask

    initial begin
        #10;
        for (w = 0; w < 8; w = w + 1) rf_write(w, $random(seed));
        for (e = 0; e < 4; e = e + 1) cam_write(e, $random(seed));
        for (k = 0; k < 400; k = k + 1) begin
            case ($unsigned($random(seed)) % 5)
                0: rf_write($unsigned($random(seed)) % 8, $random(seed));
                1, 2: rf_read($unsigned($random(seed)) % 8);
                3: rom_read($unsigned($random(seed)) % 16);
                default: begin
                    if ($unsigned($random(seed)) % 3 == 0) cam_write($unsigned($random(seed)) % 4, $random(seed));
                    else if ($unsigned($random(seed)) % 2) cam_search(cam_ref[$unsigned($random(seed)) % 4]);
                    else cam_search($random(seed));
                end
            endcase
        end
        $display("RESULT errors=%0d checks=%0d", errors, checks);
        $finish;
    end
endmodule
