// ----------------------------------------------------------------------------
// sequencer.sv  wake-up sequencer of the lowpass channel
// ----------------------------------------------------------------------------

module sequencer (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    output logic gclk,
    output logic int_rst,
    output logic int_rst_b,
    output logic cmfb_preset,
    output logic cmfb_preset_b,
    output logic cmfb_hold,
    output logic cmfb_hold_b,
    output logic bias_en,
    output logic ready
);

    // State codes {reset, a, b, c}
    // Every output is a single AND term of state bits, and every step moves
    // the inputs of each term in one direction only. The codes were chosen so
    // that no output can glitch on a clock edge or on the asynchronous reset,
    // so change them only with that check redone.
    localparam logic [3:0] SETTLE  = 4'b1000;
    localparam logic [3:0] PRESET  = 4'b1011;
    localparam logic [3:0] CLOSE   = 4'b1101;
    localparam logic [3:0] RUN_1   = 4'b0101;
    localparam logic [3:0] RUN_2   = 4'b0100;
    localparam logic [3:0] RUN_3   = 4'b0000;
    localparam logic [3:0] RUN_4   = 4'b0010;
    localparam logic [3:0] READY   = 4'b0110;

    logic       clk_core;
    logic       reset_b;
    logic [1:0] sync;
    logic       running;
    logic [3:0] state;
    logic [3:0] state_next;
    logic       gclk_raw;
    logic       int_rst_raw;
    logic       preset_raw;
    logic       hold_raw;

    // Clock buffer
    // Every flop and the gate take one buffered edge, so a slow clock at
    // the pin cannot reach the flops at different thresholds.
    sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(clk), .X(clk_core));

    // Asynchronous reset, synchronous release
    assign reset_b = en & bias_ok;

    always_ff @(posedge clk_core or negedge reset_b)
        if (!reset_b) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};

    assign running = sync[1];

    // Sequence
    always_comb
        case (state)
            SETTLE:  state_next = PRESET;
            PRESET:  state_next = CLOSE;
            CLOSE:   state_next = RUN_1;
            RUN_1:   state_next = RUN_2;
            RUN_2:   state_next = RUN_3;
            RUN_3:   state_next = RUN_4;
            RUN_4:   state_next = READY;
            READY:   state_next = READY;
            default: state_next = SETTLE;
        endcase

    always_ff @(posedge clk_core or negedge reset_b)
        if (!reset_b)     state <= SETTLE;
        else if (running) state <= state_next;

    // Output terms
    assign int_rst_raw = state[3];
    assign hold_raw    = state[3] & ~state[2];
    assign preset_raw  = state[3] & state[1] & state[0];
    assign ready       = ~state[3] & state[2] & state[1];

    // Clock gate
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk_core), .GATE(running), .GCLK(gclk_raw));

    // Drivers
    sky130_fd_sc_hd__buf_4 drive_gclk          (.A(gclk_raw),     .X(gclk));
    sky130_fd_sc_hd__buf_4 drive_int_rst       (.A(int_rst_raw),  .X(int_rst));
    sky130_fd_sc_hd__buf_4 drive_int_rst_b     (.A(~int_rst_raw), .X(int_rst_b));
    sky130_fd_sc_hd__buf_4 drive_cmfb_preset   (.A(preset_raw),   .X(cmfb_preset));
    sky130_fd_sc_hd__buf_4 drive_cmfb_preset_b (.A(~preset_raw),  .X(cmfb_preset_b));
    sky130_fd_sc_hd__buf_4 drive_cmfb_hold     (.A(hold_raw),     .X(cmfb_hold));
    sky130_fd_sc_hd__buf_4 drive_cmfb_hold_b   (.A(~hold_raw),    .X(cmfb_hold_b));
    sky130_fd_sc_hd__buf_2 drive_bias_en       (.A(en),           .X(bias_en));

endmodule
