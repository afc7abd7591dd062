// ------------------------------------------------------------------
// burlock_divider.sv  --  divide by 120 with a phase-aligned start
// ------------------------------------------------------------------
`timescale 1ns / 1fs

module burlock_divider (
    input  logic clock,
    input  logic ref_clk,
    input  logic enable,
    output logic start,
    output logic fb
);
    import burlock_files::*;

    int divide;
    int count   = 0;
    bit waiting = 0;

    initial begin
        start  = 0;
        fb     = 0;
        divide = $rtoi(parameter_value("divide") + 0.5);
    end

    // The start is the first reference edge that finds the enable already
    // high. The count then waits for the next VCO edge, anywhere in one VCO
    // period, as the prescaler does, so the first fb edge comes 120 VCO
    // periods after that edge.
    always @(posedge ref_clk or negedge enable)
        if (!enable) begin
            start   = 0;
            waiting = 0;
            fb      = 0;
        end else if (!start) begin
            start   = 1;
            waiting = 1;
        end

    always @(posedge clock)
        if (waiting) begin
            waiting = 0;
            count   = 0;
        end else if (start) begin
            count = count + 1;
            if (count == divide / 2) fb = 0;
            if (count == divide) begin
                fb    = 1;
                count = 0;
            end
        end

endmodule
