// Isdor test case for tests/verilog.test, written for the project: the models of
// vlog_library.lib with the hold of rising B to falling CLK in dom_and2_x1 left out.

`timescale 1ns/1ps

`celldefine
module inv_x1 (A, Y);
    input A;
    output Y;

    assign Y = ~A;

    // delays at 23.4 fF
    specify
        (A -=> Y) = (0.0849, 0.0721);
    endspecify
endmodule
`endcelldefine

`celldefine
module buf_x2 (A, X);
    input A;
    output X;

    assign X = A;

    // delays at 23.4 fF
    specify
        (A +=> X) = (0.0731, 0.0772);
    endspecify
endmodule
`endcelldefine

`celldefine
module tap;
endmodule
`endcelldefine

`celldefine
module fill1;
endmodule
`endcelldefine

`celldefine
module dom_and2_x1 (CLK, A, B, Y);
    input CLK;
    input A;
    input B;
    output Y;

    assign Y = CLK & A & B;

    // delays at 23.4 fF
    specify
        (CLK +=> Y) = (0.0786, 0.0603);
        (A +=> Y) = 0.0752;  // cell_rise only
        (B +=> Y) = 0.077;  // cell_rise only
        $setuphold(posedge CLK, negedge A, 0.0412, 0.0251);
        $setuphold(negedge CLK, posedge A, 0.0633, -0.0187);
        $setup(posedge B, posedge CLK, 0.0152);
        $setuphold(posedge CLK, negedge B, 0.0437, 0.0233);
        $setup(posedge B, negedge CLK, 0.0655);
        $width(posedge CLK, 0.1502);
    endspecify
endmodule
`endcelldefine
