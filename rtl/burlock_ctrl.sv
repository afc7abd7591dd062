// ------------------------------------------------------------------
// burlock_ctrl.sv  --  wake-up sequencer and lock detector
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module burlock_ctrl (
    input  logic enable,
    input  logic ref_clk,
    input  logic in_window,
    input  logic fb,
    output logic en_bias,
    output logic en_pump,
    output logic en_vco,
    output logic en_div,
    output logic lock
);

    localparam int LOCK_CYCLES = 8;

    logic [1:0] reset_sync;
    logic [2:0] stage;
    logic [2:0] window_count;
    logic       ref_toggle;
    logic [1:0] ref_seen;
    logic       ref_armed;
    logic       ref_lost;
    logic [1:0] lost_sync;
    logic       detector_on;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------
    // Its second flop is en_bias, so OFF ends on the second REF_G edge.
    always_ff @(posedge ref_clk or negedge enable)
        if (!enable) reset_sync <= 2'b00;
        else         reset_sync <= {reset_sync[0], 1'b1};

    assign en_bias = reset_sync[1];

    // ------------------------------------------------------------------
    // Wake-up sequence
    // ------------------------------------------------------------------
    // Thermometer code: BIAS 000, PUMP 001, VCO 011, RUN 111.
    always_ff @(posedge ref_clk or negedge en_bias)
        if (!en_bias) stage <= 3'b000;
        else          stage <= {stage[1:0], 1'b1};

    assign {en_div, en_vco, en_pump} = stage;

    // ------------------------------------------------------------------
    // Reference-loss detector
    // ------------------------------------------------------------------
    // REF_G toggles a flop on its falling edge, half a cycle from the FB
    // rising edge in lock, so FB samples it clear of its change. Once a
    // toggle has been seen, an FB edge that finds none means REF has stopped.
    always_ff @(negedge ref_clk or negedge en_bias)
        if (!en_bias) ref_toggle <= 1'b0;
        else          ref_toggle <= ~ref_toggle;

    always_ff @(posedge fb or negedge en_div)
        if (!en_div) begin
            ref_seen  <= 2'b00;
            ref_armed <= 1'b0;
            ref_lost  <= 1'b0;
        end else begin
            ref_seen  <= {ref_seen[0], ref_toggle};
            ref_armed <= ref_armed || ref_seen[0] != ref_seen[1];
            ref_lost  <= ref_armed && ref_seen[0] == ref_seen[1];
        end

    // The loss clears the lock detector at once, since nothing clocked by
    // REF_G runs then, and its release waits for two REF_G edges.
    always_ff @(posedge ref_clk or posedge ref_lost)
        if (ref_lost) lost_sync <= 2'b11;
        else          lost_sync <= {lost_sync[0], 1'b0};

    // ------------------------------------------------------------------
    // Lock detector
    // ------------------------------------------------------------------
    assign detector_on = en_bias && !lost_sync[1];

    always_ff @(posedge ref_clk or negedge detector_on)
        if (!detector_on) begin
            window_count <= '0;
            lock         <= 1'b0;
        end else if (!en_div || !in_window) begin
            window_count <= '0;
            lock         <= 1'b0;
        end else if (window_count == 3'(LOCK_CYCLES - 1)) begin
            lock         <= 1'b1;
        end else begin
            window_count <= window_count + 3'd1;
        end

endmodule
