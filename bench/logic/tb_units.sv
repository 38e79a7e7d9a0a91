// tb_units -- the logic's two dividers against their equations (Icarus, part of the logic bench).
//   gain_scale: scaled = min(4095, round(word * n_base / n_new)) for 2000 seeded random words and
//               N of 14-16 (second plan review, case 1)
//   pump_trim:  icp = clamp(floor((dn + floor(gdev / 2)) / gdev) - 8, 0, 15), 15 for gdev <= 0,
//               for gdev -5..127 and dn 0..255 in steps of 7 [DR-14]
// Prints "unit_failures = N" (mismatches).
`timescale 1ns/1ps
module tb_units;
    logic clk = 1'b0, rst_n = 1'b0, gs_start = 1'b0, pt_start = 1'b0;
    logic [11:0] word, scaled;
    logic [20:0] nb, nn;
    logic        gs_done, pt_done;
    logic signed [7:0] gdev;
    logic [7:0]  dn;
    logic [3:0]  icp;
    integer k, a, b, bad = 0, seed = 7, want;
    longint e;

    gain_scale u_gs (.clk, .rst_n, .start(gs_start), .word, .n_base(nb), .n_new(nn),
                     .scaled, .done(gs_done));
    pump_trim  u_pt (.clk, .rst_n, .start(pt_start), .gdev, .dn, .icp, .done(pt_done));

    always #1 clk = ~clk;
    initial begin
        #5 rst_n = 1'b1;
        for (k = 0; k < 2000; k++) begin
            word = 12'($urandom(seed) % 4096);
            nb = 21'(14 * 65536 + $urandom(seed) % (2 * 65536));
            nn = 21'(14 * 65536 + $urandom(seed) % (2 * 65536));
            @(negedge clk) gs_start = 1'b1; @(negedge clk) gs_start = 1'b0;
            wait (gs_done); @(negedge clk);
            e = (longint'(word) * nb + nn / 2) / nn;
            if (e > 4095) e = 4095;
            if (e != scaled) begin
                bad++;
                if (bad < 5) $display("gain_scale: word %0d n_base %0d n_new %0d: %0d, want %0d", word, nb, nn, scaled, e);
            end
        end
        for (a = -5; a < 128; a++) for (b = 0; b < 256; b += 7) begin
            gdev = 8'(a); dn = 8'(b);
            @(negedge clk) pt_start = 1'b1; @(negedge clk) pt_start = 1'b0;
            wait (pt_done); @(negedge clk);
            if (a <= 0) want = 15;
            else begin want = (b + a / 2) / a - 8; if (want < 0) want = 0; if (want > 15) want = 15; end
            if (want != icp) begin
                bad++;
                if (bad < 5) $display("pump_trim: gdev %0d dn %0d: %0d, want %0d", a, b, icp, want);
            end
        end
        $display("unit_failures = %0d", bad);
        $finish;
    end
endmodule
