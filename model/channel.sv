// ----------------------------------------------------------------------------
// channel.sv  two lowpass sections in cascade
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module channel #(
    parameter real FCLK = 60e3
) (
    input  logic clk,
    input  real  vin,
    output real  vout,

    // c1 s01 s21 c2 n02 alpha beta i12 s22 cr of each section, in units
    input  real  caps1 [0:9],
    input  real  caps2 [0:9],

    // a1 a2 a3 swing gbw slew
    input  real  amp [0:5],

    // unit capacitor (F), branch charge q0 to q3 (C, C/V, C/V^2, C/V^3) and
    // the charge kept from C2's and alpha's gates, in the same units
    input  real  unit_c,
    input  real  branch [0:3],
    input  real  c2_q [0:3],
    input  real  alpha_q [0:3]
);

    real between;

    section #(.FCLK(FCLK)) s1 (
        .clk      (clk),
        .vin      (vin),
        .vout     (between),
        .caps     (caps1),
        .amp      (amp),
        .unit_c   (unit_c),
        .branch_q (branch),
        .c2_q     (c2_q),
        .alpha_q  (alpha_q)
    );

    section #(.FCLK(FCLK)) s2 (
        .clk      (clk),
        .vin      (between),
        .vout     (vout),
        .caps     (caps2),
        .amp      (amp),
        .unit_c   (unit_c),
        .branch_q (branch),
        .c2_q     (c2_q),
        .alpha_q  (alpha_q)
    );

endmodule
