// ----------------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench of the wake-up sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime HALF   = 8333.333;
    localparam realtime SETTLE = 1000.0;
    localparam realtime SKEW   = 5.0;
    localparam realtime OFFSET = 1500.0;
    localparam int      CYCLES = 12;

    logic clk      = 1'b0;
    logic run      = 1'b1;
    logic en;
    logic bias_ok;
    logic watching = 1'b0;

    wire gclk, int_rst, int_rst_b, cmfb_preset, cmfb_preset_b;
    wire cmfb_hold, cmfb_hold_b, bias_en, ready;

    int      failures        = 0;
    int      unknown_outputs = 0;
    int      checks          = 0;
    realtime clk_rise        = 0.0;
    realtime clk_fall        = 0.0;

    sequencer dut (
        .clk(clk), .en(en), .bias_ok(bias_ok), .gclk(gclk),
        .int_rst(int_rst), .int_rst_b(int_rst_b),
        .cmfb_preset(cmfb_preset), .cmfb_preset_b(cmfb_preset_b),
        .cmfb_hold(cmfb_hold), .cmfb_hold_b(cmfb_hold_b),
        .bias_en(bias_en), .ready(ready)
    );

    // ========================================================================
    // Clock
    // ========================================================================
    // The clock keeps its 60 kHz grid while held, so a resumed clock toggles
    // on the next half-period boundary.
    initial forever begin
        #(HALF);
        if (run) clk = ~clk;
    end

    always @(posedge clk) clk_rise = $realtime;
    always @(negedge clk) clk_fall = $realtime;

    // ========================================================================
    // Checks
    // ========================================================================
    task automatic fail(input string label, input string message);
        failures++;
        $display("FAIL %s at %0.3f us: %s", label, $realtime / 1000.0, message);
    endtask

    task automatic expect_bit(input string label, input string name, input logic got, input logic want);
        checks++;
        if (got !== want)
            fail(label, $sformatf("%s = %b, expected %b", name, got, want));
    endtask

    task automatic check_known(input string label);
        // Reduction XOR is unknown when any bit is, and Icarus's $isunknown
        // misreads concatenations of nets.
        if (^{gclk, int_rst, int_rst_b, cmfb_preset, cmfb_preset_b,
              cmfb_hold, cmfb_hold_b, bias_en, ready} === 1'bx) begin
            unknown_outputs++;
            fail(label, $sformatf("an output is unknown (gclk %b, int_rst %b/%b, preset %b/%b, hold %b/%b, bias_en %b, ready %b)",
                                  gclk, int_rst, int_rst_b, cmfb_preset, cmfb_preset_b,
                                  cmfb_hold, cmfb_hold_b, bias_en, ready));
        end
    endtask

    task automatic check_pairs(input string label);
        check_known(label);
        expect_bit(label, "int_rst_b",     int_rst_b,     ~int_rst);
        expect_bit(label, "cmfb_preset_b", cmfb_preset_b, ~cmfb_preset);
        expect_bit(label, "cmfb_hold_b",   cmfb_hold_b,   ~cmfb_hold);
        expect_bit(label, "bias_en",       bias_en,       en);
    endtask

    // Outputs in cycle k, k rising edges after enable
    task automatic check_cycle(input string label, input int k, input logic clock_high);
        string where;
        where = $sformatf("%s, cycle %0d %s", label, k, clock_high ? "ph1" : "ph2");
        check_pairs(where);
        expect_bit(where, "int_rst",     int_rst,     k < 5);
        expect_bit(where, "cmfb_hold",   cmfb_hold,   k < 4);
        expect_bit(where, "cmfb_preset", cmfb_preset, k == 3);
        expect_bit(where, "ready",       ready,       k >= 9);
        // A reset in ph1 lets the open gate finish its high phase
        if (k > 0) expect_bit(where, "gclk", gclk, clock_high && k >= 3);
    endtask

    task automatic check_reset(input string label);
        check_pairs(label);
        expect_bit(label, "int_rst",     int_rst,     1'b1);
        expect_bit(label, "cmfb_hold",   cmfb_hold,   1'b1);
        expect_bit(label, "cmfb_preset", cmfb_preset, 1'b0);
        expect_bit(label, "ready",       ready,       1'b0);
    endtask

    // Gated clock edges only follow clock edges
    always @(posedge gclk) if (watching)
        if (!clk || $realtime - clk_rise > SKEW) fail("gclk", "rising edge away from a clk rising edge");
    always @(negedge gclk) if (watching)
        if (clk || $realtime - clk_fall > SKEW) fail("gclk", "falling edge away from a clk falling edge");

    // Every clock phase, whatever the scenario
    always @(clk) if (watching) begin
        #(SETTLE);
        check_pairs("phase sample");
    end

    // ========================================================================
    // Scenarios
    // ========================================================================
    // Checks the cycle table from the last enable, which must fall before the
    // next clock rising edge.
    task automatic check_wake(input string label, input int last = CYCLES);
        #(SKEW);
        check_cycle(label, 0, clk);
        for (int k = 1; k <= last; k++) begin
            @(posedge clk);
            #(SETTLE);
            check_cycle(label, k, 1'b1);
            @(negedge clk);
            #(SETTLE);
            check_cycle(label, k, 1'b0);
        end
    endtask

    task automatic wake(input string label);
        @(posedge clk);
        #(OFFSET);
        en = 1'b1;
        #(5000.0);
        bias_ok = 1'b1;
        check_wake(label);
    endtask

    task automatic power_down(input string label);
        #(OFFSET - SETTLE);
        en = 1'b0;
        #(SKEW);
        check_reset({label, ", en falling"});
        #(3000.0);
        bias_ok = 1'b0;
        repeat (3) @(posedge clk);
        #(SETTLE);
        check_reset({label, ", powered down"});
        expect_bit({label, ", powered down"}, "gclk", gclk, 1'b0);
    endtask

    task automatic reset_pulse(input string label, input logic clock_high);
        wait (clk == clock_high);
        #(2000.0);
        bias_ok = 1'b0;
        #(SKEW);
        check_reset({label, ", bias_ok low"});
        #(200.0);
        bias_ok = 1'b1;
        check_wake(label);
    endtask

    task automatic hold_clock(input string label, input logic level);
        int      edges;
        realtime start;
        string   where;
        where = $sformatf("%s %0d", label, level);

        // Stop the clock, then power down
        wait (clk == level);
        #(OFFSET);
        run = 1'b0;
        en  = 1'b0;
        #(SKEW);
        check_reset({where, ", en falling"});
        #(3000.0);
        bias_ok = 1'b0;

        // Gated clock static at the held level
        edges = 0;
        start = $realtime;
        fork
            begin
                #(100000.0);
            end
            forever begin
                @(gclk);
                edges++;
            end
        join_any
        disable fork;
        if (edges != 0) fail(where, $sformatf("gclk moved %0d times with the clock held", edges));
        check_reset({where, ", held"});
        expect_bit({where, ", held"}, "gclk", gclk, level);

        // Enable while held, then restart the clock
        en = 1'b1;
        #(5000.0);
        bias_ok = 1'b1;
        #(5000.0);
        check_reset({where, ", enabled while held"});
        run = 1'b1;
        if (level) @(negedge clk);
        check_wake(where);
    endtask

    initial begin
        if ($test$plusargs("en_high_at_start")) begin
            // Supply ramp with en high, bias_ok the only reset
            #(1.0);
            en      = 1'b1;
            bias_ok = 1'b0;
            #(SKEW);
            watching = 1'b1;
            check_reset("en high at start");
            @(posedge clk);
            #(OFFSET);
            bias_ok = 1'b1;
            check_wake("en high at start");
            power_down("after en high at start");
        end else begin
            #(1.0);
            en      = 1'b0;
            bias_ok = 1'b0;
            #(SKEW);
            watching = 1'b1;
            check_reset("power-up");
            repeat (3) @(posedge clk);
            #(SETTLE);
            check_reset("power-up, three cycles");
            expect_bit("power-up, three cycles", "gclk", gclk, 1'b0);
        end

        wake("wake");
        power_down("run");

        // en falling mid-sequence, in ph1 of the preset cycle and in ph2 of
        // the cycle that closes the loop
        @(posedge clk);
        #(OFFSET);
        en = 1'b1;
        #(5000.0);
        bias_ok = 1'b1;
        check_wake("preset cycle", 2);
        @(posedge clk);
        #(2000.0);
        power_down("preset cycle");

        @(posedge clk);
        #(OFFSET);
        en = 1'b1;
        bias_ok = 1'b1;
        check_wake("close cycle", 4);
        #(2000.0);
        power_down("close cycle");

        wake("after mid-sequence falls");

        // bias_ok glitch while running, in ph1 and in ph2
        reset_pulse("bias_ok glitch ph1", 1'b1);
        reset_pulse("bias_ok glitch ph2", 1'b0);

        // Clock held through power-down
        hold_clock("clock held", 1'b1);
        hold_clock("clock held", 1'b0);

        power_down("end");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
