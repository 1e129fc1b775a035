// ----------------------------------------------------------------------------
// section.sv  real-number model of one lowpass section
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module section #(
    parameter real FCLK = 60e3
) (
    input  logic clk,
    input  real  vin,
    output real  vout,

    // c1 s01 s21 c2 n02 alpha beta i12 s22 cr of one side, in units
    input  real  caps [0:9],

    // a1 a2 a3 swing gbw slew
    input  real  amp [0:5],

    // unit capacitor (F), branch charge q0 to q3 (C, C/V, C/V^2, C/V^3) and
    // the charge kept from C2's and alpha's bottom-plate gates, alike
    input  real  unit_c,
    input  real  branch_q [0:3],
    input  real  c2_q [0:3],
    input  real  alpha_q [0:3]
);

    // ========================================================================
    // Parameters by name, charges in unit-volts
    // ========================================================================
    real c1, s01, s21, c2, n02, alpha, beta, i12, s22, cr;
    real a1, a2, a3, swing, gbw, slew;
    real q0, q1, q2, q3;
    real c2_q0, c2_q1, c2_q2, c2_q3;
    real alpha_q0, alpha_q1, alpha_q2, alpha_q3;

    assign c1       = caps[0];
    assign s01      = caps[1];
    assign s21      = caps[2];
    assign c2       = caps[3];
    assign n02      = caps[4];
    assign alpha    = caps[5];
    assign beta     = caps[6];
    assign i12      = caps[7];
    assign s22      = caps[8];
    assign cr       = caps[9];

    assign a1       = amp[0];
    assign a2       = amp[1];
    assign a3       = amp[2];
    assign swing    = amp[3];
    assign gbw      = amp[4];
    assign slew     = amp[5];

    assign q0       = branch_q[0] / unit_c;
    assign q1       = branch_q[1] / unit_c;
    assign q2       = branch_q[2] / unit_c;
    assign q3       = branch_q[3] / unit_c;

    assign c2_q0    = c2_q[0] / unit_c;
    assign c2_q1    = c2_q[1] / unit_c;
    assign c2_q2    = c2_q[2] / unit_c;
    assign c2_q3    = c2_q[3] / unit_c;

    assign alpha_q0 = alpha_q[0] / unit_c;
    assign alpha_q1 = alpha_q[1] / unit_c;
    assign alpha_q2 = alpha_q[2] / unit_c;
    assign alpha_q3 = alpha_q[3] / unit_c;

    // Each phase is half a period less a 20 ns non-overlap gap.
    localparam real GAP          = 20e-9;
    localparam real PHASE        = 0.5 / FCLK - GAP;
    localparam real PI           = 3.141592653589793;
    localparam int  NEWTON_STEPS = 60;
    localparam real TOLERANCE    = 1e-13;

    // outputs and virtual grounds
    real v1, g1;
    real v2, g2;
    real held, g3;

    // charge on each capacitor that keeps one across a phase change,
    // top plate minus bottom plate, in unit-volts
    real charge_s01, charge_i12, charge_n02, charge_alpha, charge_c2, charge_cr;
    real kept;

    // ========================================================================
    // Amplifier
    // ========================================================================
    // The p-path summing node is the amplifier's inn, so the virtual ground
    // that section.py offsets sits at minus the differential input.
    function automatic real ground(input real v);
        return -(a1 * v + a2 * v * v + a3 * v * v * v);
    endfunction

    function automatic real ground_slope(input real v);
        return -(a1 + 2.0 * a2 * v + 3.0 * a3 * v * v);
    endfunction

    // Charge that a switched branch's switches add to C v each period.
    // C2 and alpha, whose top plates never leave the virtual ground, have
    // their own terms below, and beta adds none because it is reset every
    // period.
    function automatic real branch(input real v);
        return q0 + q1 * v + q2 * v * v + q3 * v * v * v;
    endfunction

    function automatic real branch_slope(input real v);
        return q1 + 2.0 * q2 * v + 3.0 * q3 * v * v;
    endfunction

    // Charge that C2 keeps through ph1, and that alpha delivers beyond
    // alpha v in ph2, from their bottom-plate gates
    function automatic real floating_c2(input real v);
        return c2_q0 + c2_q1 * v + c2_q2 * v * v + c2_q3 * v * v * v;
    endfunction

    function automatic real floating_alpha(input real v);
        return alpha_q0 + alpha_q1 * v + alpha_q2 * v * v + alpha_q3 * v * v * v;
    endfunction

    // Static output for the node equation
    //   total g - feedback v - own q(v) = charge,  g = ground(v)
    // by Newton from start. own marks a branch whose sampled voltage is the
    // output itself (S22).
    function automatic real balance(input string name, input real total, input real feedback,
                                    input real charge, input bit own, input real start);
        real v, residue, slope, step;
        v = start;
        for (int count = 0; count < NEWTON_STEPS; count++) begin
            residue = total * ground(v) - feedback * v - charge;
            slope = total * ground_slope(v) - feedback;
            if (own) begin
                residue -= branch(v);
                slope -= branch_slope(v);
            end
            step = residue / slope;
            v -= step;
            if (step <= TOLERANCE && step >= -TOLERANCE)
                return v;
        end
        $fatal(1, "%m: %s does not converge (charge %g, last step %g)", name, charge, step);
    endfunction

    // Slew at the amplifier's rate, then settle exponentially for the rest
    // of the phase.
    function automatic real settle(input real start, input real target, input real factor);
        real tau, distance, direction, slewing;
        tau = 1.0 / (2.0 * PI * gbw * factor);
        distance = target - start;
        direction = distance < 0.0 ? -1.0 : 1.0;
        if (direction * distance <= slew * tau)
            return target - distance * $exp(-PHASE / tau);
        slewing = (direction * distance - slew * tau) / slew;
        if (slewing >= PHASE)
            return start + direction * slew * PHASE;
        return target - direction * slew * tau * $exp(-(PHASE - slewing) / tau);
    endfunction

    // One phase of one amplifier: v goes from its value at the start of the
    // phase to the end of the phase, g is the virtual ground that the charge
    // leaves there.
    task automatic amplify(input string name, input real total, input real feedback,
                           input real charge, input bit own, inout real v, output real g);
        real target;
        target = balance(name, total, feedback, charge, own, v);
        if (target > swing)
            target = swing;
        if (target < -swing)
            target = -swing;
        v = settle(v, target, feedback / total);
        g = (charge + feedback * v + (own ? branch(v) : 0.0)) / total;
    endtask

    // ========================================================================
    // ph1
    // ========================================================================
    // Section 2 reads vout here, so the return to common mode is scheduled
    // after this edge's reads.
    always @(negedge clk) begin
        // first integrator holds on C1 alone
        amplify("int1", c1, c1, c1 * (g1 - v1), 1'b0, v1, g1);

        // charge amplifier on alpha + beta
        // N02's branch charge counts once, in the period that takes it, so it
        // is left out of the charge carried on its plate.
        amplify("int2", alpha + beta + n02, alpha + beta,
                charge_alpha + charge_n02 + n02 * vin + branch(vin), 1'b0, v2, g2);

        // Alpha's gate leaves charge on its bottom plate as it opens. Taken
        // with the virtual ground still held through beta, as in the bench,
        // alpha's top plate draws floating_alpha(v2) from beta, which is
        // reset, and delivers it to C2 in ph2.
        charge_alpha = alpha * (g2 - v2) - floating_alpha(v2);
        charge_n02 = n02 * (g2 - vin);

        // S01 samples the crossed input, I12 the first integrator
        charge_s01 = s01 * vin - branch(-vin);
        charge_i12 = -(i12 * v1 + branch(v1));

        vout <= 0.0;
    end

    // ========================================================================
    // ph2
    // ========================================================================
    always @(posedge clk) begin
        // alpha, I12 and S22 into C2
        amplify("int2", c2 + alpha + i12 + s22, c2 + s22,
                charge_c2 + charge_alpha + charge_i12, 1'b1, v2, g2);

        // C2's gate leaves charge on the floating bottom plate as it opens,
        // so C2's top plate draws floating_c2(v2) from the virtual ground,
        // whose only other plate is alpha's. In ph1 the charge amplifier
        // shares that loss between alpha and beta.
        kept = floating_c2(v2);
        charge_c2 = c2 * (g2 - v2) + kept;
        charge_alpha = alpha * g2 - kept;

        // S01 and S21 into C1
        amplify("int1", c1 + s01 + s21, c1,
                c1 * (g1 - v1) + charge_s01 + s21 * v2 + branch(v2), 1'b0, v1, g1);

        // Cr samples the second integrator. The resampler's output at the
        // end of the coming ph1 depends only on this charge, so it is
        // computed now, settling from the ph2 reset, and held through ph1.
        charge_cr = -(cr * v2 + branch(v2));
        held = 0.0;
        amplify("res", cr, cr, charge_cr, 1'b0, held, g3);
        vout <= held;
    end

endmodule
