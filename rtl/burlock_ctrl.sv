// ------------------------------------------------------------------
// burlock_ctrl.sv  --  wake-up sequencer and lock detector
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module burlock_ctrl (
    input  logic enable,
    input  logic ref_clk,
    input  logic in_window,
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
    // Lock detector
    // ------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge en_bias)
        if (!en_bias) begin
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
