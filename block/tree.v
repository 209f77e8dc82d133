// Two-level domino AND-OR tree: y[k] = a[4k] & a[4k+1] | a[4k+2] & a[4k+3], evaluated while clk is
// high, with dom_and2_x1 on level 1 and dom_or2_x1 on level 2. Two inputs are tied off, so that
// the tie cells are used: y6 = a26 & a27, with a level-2 input held low, and y7 = a28 & a29 | a31,
// with a level-1 input held high. a24, a25 and a30 are gone. The wide gates make a ninth output,
// y8 = a32 & a33 & a34 & a35 | a0 & a1 | a4 & a5 | a8 & a9, from a dom_and4_x1 on level 1 and a
// dom_or4_x1 on level 2 that shares three level-1 outputs with the other outputs. y9 =
// a36 & a37 & a38 & a2 & a3 | a6 & a7 & a10 & a11 comes from a dom_and3_x1 on level 1 and a
// dom_ao22_x1 on level 2, which shares three more level-1 outputs.
// y0_n is y0 inverted, behind y0's output buffer, so no inverter sits between two domino gates.

module tree (
    clk,
    a0,
    a1,
    a2,
    a3,
    a4,
    a5,
    a6,
    a7,
    a8,
    a9,
    a10,
    a11,
    a12,
    a13,
    a14,
    a15,
    a16,
    a17,
    a18,
    a19,
    a20,
    a21,
    a22,
    a23,
    a26,
    a27,
    a28,
    a29,
    a31,
    a32,
    a33,
    a34,
    a35,
    a36,
    a37,
    a38,
    y0,
    y1,
    y2,
    y3,
    y4,
    y5,
    y6,
    y7,
    y8,
    y9,
    y0_n
);
    input clk;
    input a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12, a13, a14, a15, a16, a17, a18, a19, a20, a21, a22, a23, a26, a27, a28, a29, a31, a32, a33, a34, a35, a36, a37, a38;
    output y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y0_n;

    wire clk_root;
    wire clk_0, clk_1, clk_2;
    wire l1_0, l1_1, l1_2, l1_3, l1_4, l1_5, l1_6, l1_7, l1_8, l1_9, l1_10, l1_11, l1_12, l1_13, l1_14, l1_15, l1_16, l1_17;
    wire l2_0, l2_1, l2_2, l2_3, l2_4, l2_5, l2_6, l2_7, l2_8, l2_9;
    wire one, zero;

    // clock tree: a root buffer and three leaves of eight to ten domino gates each
    buf_x2 clk_buf_root (.A(clk), .X(clk_root));
    buf_x2 clk_buf_0 (.A(clk_root), .X(clk_0));
    buf_x2 clk_buf_1 (.A(clk_root), .X(clk_1));
    buf_x2 clk_buf_2 (.A(clk_root), .X(clk_2));

    // constants
    tiehi tie_one (.Y(one));
    tielo tie_zero (.Y(zero));

    // first level
    dom_and2_x1 l1_and_0 (.CLK(clk_0), .A(a1), .B(a0), .Y(l1_0));
    dom_and2_x1 l1_and_1 (.CLK(clk_0), .A(a3), .B(a2), .Y(l1_1));
    dom_and2_x1 l1_and_2 (.CLK(clk_0), .A(a5), .B(a4), .Y(l1_2));
    dom_and2_x1 l1_and_3 (.CLK(clk_0), .A(a7), .B(a6), .Y(l1_3));
    dom_and2_x1 l1_and_4 (.CLK(clk_0), .A(a9), .B(a8), .Y(l1_4));
    dom_and2_x1 l1_and_5 (.CLK(clk_0), .A(a11), .B(a10), .Y(l1_5));
    dom_and2_x1 l1_and_6 (.CLK(clk_0), .A(a13), .B(a12), .Y(l1_6));
    dom_and2_x1 l1_and_7 (.CLK(clk_0), .A(a15), .B(a14), .Y(l1_7));
    dom_and2_x1 l1_and_8 (.CLK(clk_1), .A(a17), .B(a16), .Y(l1_8));
    dom_and2_x1 l1_and_9 (.CLK(clk_1), .A(a19), .B(a18), .Y(l1_9));
    dom_and2_x1 l1_and_10 (.CLK(clk_1), .A(a21), .B(a20), .Y(l1_10));
    dom_and2_x1 l1_and_11 (.CLK(clk_1), .A(a23), .B(a22), .Y(l1_11));
    dom_and2_x1 l1_and_13 (.CLK(clk_1), .A(a27), .B(a26), .Y(l1_13));
    dom_and2_x1 l1_and_14 (.CLK(clk_1), .A(a29), .B(a28), .Y(l1_14));
    dom_and2_x1 l1_and_15 (.CLK(clk_1), .A(a31), .B(one), .Y(l1_15));
    dom_and4_x1 l1_and4_16 (.CLK(clk_1), .A(a35), .B(a34), .C(a33), .D(a32), .Y(l1_16));
    dom_and3_x1 l1_and3_17 (.CLK(clk_0), .A(a38), .B(a37), .C(a36), .Y(l1_17));

    // second level
    dom_or2_x1 l2_or_0 (.CLK(clk_2), .A(l1_1), .B(l1_0), .Y(l2_0));
    dom_or2_x1 l2_or_1 (.CLK(clk_2), .A(l1_3), .B(l1_2), .Y(l2_1));
    dom_or2_x1 l2_or_2 (.CLK(clk_2), .A(l1_5), .B(l1_4), .Y(l2_2));
    dom_or2_x1 l2_or_3 (.CLK(clk_2), .A(l1_7), .B(l1_6), .Y(l2_3));
    dom_or2_x1 l2_or_4 (.CLK(clk_2), .A(l1_9), .B(l1_8), .Y(l2_4));
    dom_or2_x1 l2_or_5 (.CLK(clk_2), .A(l1_11), .B(l1_10), .Y(l2_5));
    dom_or2_x1 l2_or_6 (.CLK(clk_2), .A(l1_13), .B(zero), .Y(l2_6));
    dom_or2_x1 l2_or_7 (.CLK(clk_2), .A(l1_15), .B(l1_14), .Y(l2_7));
    dom_or4_x1 l2_or4_8 (.CLK(clk_2), .A(l1_16), .B(l1_0), .C(l1_2), .D(l1_4), .Y(l2_8));
    dom_ao22_x1 l2_ao22_9 (.CLK(clk_2), .A1(l1_17), .A2(l1_1), .B1(l1_3), .B2(l1_5), .Y(l2_9));

    // outputs
    buf_x2 out_buf_0 (.A(l2_0), .X(y0));
    buf_x2 out_buf_1 (.A(l2_1), .X(y1));
    buf_x2 out_buf_2 (.A(l2_2), .X(y2));
    buf_x2 out_buf_3 (.A(l2_3), .X(y3));
    buf_x2 out_buf_4 (.A(l2_4), .X(y4));
    buf_x2 out_buf_5 (.A(l2_5), .X(y5));
    buf_x2 out_buf_6 (.A(l2_6), .X(y6));
    buf_x2 out_buf_7 (.A(l2_7), .X(y7));
    buf_x2 out_buf_8 (.A(l2_8), .X(y8));
    buf_x2 out_buf_9 (.A(l2_9), .X(y9));
    inv_x1 out_inv_0 (.A(y0), .Y(y0_n));
endmodule
