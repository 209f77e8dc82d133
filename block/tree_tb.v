// Testbench of the block tree on the models of verilog/isdor.v. Each cycle applies a vector while
// clk is low, then checks the precharged outputs just before clk rises and the evaluated ones just
// before clk falls. The first 51 vectors are directed, and the rest come from a fixed seed.

`timescale 1ns/1ps

module tree_tb;
    parameter integer VECTORS = 200;
    parameter integer SEED = 1297;

    // vector whose expected y[PLANTED_OUTPUT] is inverted, -1 for none
    parameter integer PLANTED_VECTOR = -1;
    parameter integer PLANTED_OUTPUT = 3;

    // the clock of block/block.sdc, with inputs applied between its least and greatest input delay
    localparam real PERIOD = 3.0;
    localparam real APPLY = 0.6;
    localparam real SAMPLE = 1.4;
    localparam integer DIRECTED = 51;

    reg clk;
    reg [38:0] a;
    wire [9:0] y;
    wire y0_n;

    tree dut (
        .clk(clk),
        .a0(a[0]),
        .a1(a[1]),
        .a2(a[2]),
        .a3(a[3]),
        .a4(a[4]),
        .a5(a[5]),
        .a6(a[6]),
        .a7(a[7]),
        .a8(a[8]),
        .a9(a[9]),
        .a10(a[10]),
        .a11(a[11]),
        .a12(a[12]),
        .a13(a[13]),
        .a14(a[14]),
        .a15(a[15]),
        .a16(a[16]),
        .a17(a[17]),
        .a18(a[18]),
        .a19(a[19]),
        .a20(a[20]),
        .a21(a[21]),
        .a22(a[22]),
        .a23(a[23]),
        .a26(a[26]),
        .a27(a[27]),
        .a28(a[28]),
        .a29(a[29]),
        .a31(a[31]),
        .a32(a[32]),
        .a33(a[33]),
        .a34(a[34]),
        .a35(a[35]),
        .a36(a[36]),
        .a37(a[37]),
        .a38(a[38]),
        .y0(y[0]),
        .y1(y[1]),
        .y2(y[2]),
        .y3(y[3]),
        .y4(y[4]),
        .y5(y[5]),
        .y6(y[6]),
        .y7(y[7]),
        .y8(y[8]),
        .y9(y[9]),
        .y0_n(y0_n)
    );

    // y[k] = a[4k] & a[4k+1] | a[4k+2] & a[4k+3] while clk is high, but for the tied inputs:
    // y6 = a26 & a27 and y7 = a28 & a29 | a31, and the wide gates' y8 and y9
    function [9:0] evaluated(input [38:0] v);
        integer k;
        begin
            for (k = 0; k < 6; k = k + 1)
                evaluated[k] = v[4 * k] & v[4 * k + 1] | v[4 * k + 2] & v[4 * k + 3];
            evaluated[6] = v[26] & v[27];
            evaluated[7] = v[28] & v[29] | v[31];
            evaluated[8] = v[32] & v[33] & v[34] & v[35] | v[0] & v[1] | v[4] & v[5] | v[8] & v[9];
            evaluated[9] = v[36] & v[37] & v[38] & v[2] & v[3] | v[6] & v[7] & v[10] & v[11];
        end
    endfunction

    // all zeros, all ones, one input alone at one, and one pair of each group at all ones
    function [38:0] directed(input integer n);
        begin
            if (n == 0)
                directed = 39'h00_0000_0000;
            else if (n == 1)
                directed = 39'h7f_ffff_ffff;
            else if (n < 41)
                directed = 39'h1 << (n - 2);
            else
                directed = (n % 2 ? 39'h33_3333_3333 : 39'h4c_cccc_cccc) & (39'hff << (8 * ((n - 41) / 2)));
        end
    endfunction

    integer seed;
    integer n;
    integer k;
    integer checks;
    integer mismatches;
    integer ones [0:9];
    reg [9:0] expected;

    task compare(input integer vector, input [9:0] want_y, input want_y0_n, input [8*5-1:0] phase);
        begin
            for (k = 0; k < 10; k = k + 1) begin
                checks = checks + 1;
                if (y[k] !== want_y[k]) begin
                    mismatches = mismatches + 1;
                    $display("mismatch vector %0d %0s y%0d = %b, expected %b", vector, phase, k, y[k], want_y[k]);
                end
            end
            checks = checks + 1;
            if (y0_n !== want_y0_n) begin
                mismatches = mismatches + 1;
                $display("mismatch vector %0d %0s y0_n = %b, expected %b", vector, phase, y0_n, want_y0_n);
            end
        end
    endtask

    initial begin
        seed = SEED;
        checks = 0;
        mismatches = 0;
        for (k = 0; k < 10; k = k + 1)
            ones[k] = 0;
        clk = 0;
        a = 0;

        for (n = 0; n < VECTORS; n = n + 1) begin
            // precharge, inputs change only while clk is low
            #(APPLY);
            a = n < DIRECTED ? directed(n) : {$random(seed), $random(seed)};
            #(SAMPLE - APPLY);
            compare(n, 10'h000, 1'b1, "low");
            #(PERIOD / 2 - SAMPLE);

            // evaluation
            clk = 1;
            expected = evaluated(a);
            for (k = 0; k < 10; k = k + 1)
                ones[k] = ones[k] + expected[k];
            if (n == PLANTED_VECTOR)
                expected[PLANTED_OUTPUT] = ~expected[PLANTED_OUTPUT];
            #(SAMPLE);
            compare(n, expected, ~expected[0], "high");
            #(PERIOD / 2 - SAMPLE);
            clk = 0;
        end

        $display("ones %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", ones[0], ones[1], ones[2], ones[3],
            ones[4], ones[5], ones[6], ones[7], ones[8], ones[9]);
        $display("vectors %0d checks %0d mismatches %0d", n, checks, mismatches);
        $finish;
    end
endmodule
