// ------------------------------------------------------------------
// bench_window.sv  --  behavioural PFD and lock-window verdict
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module bench_window #(
    parameter realtime WINDOW = 1.2,
    parameter realtime RESET  = 0.2
) (
    input  logic ref_clk,
    input  logic fb,
    output logic in_window
);

    logic    up = 1'b0;
    logic    dn = 1'b0;
    realtime first_edge;
    wire     both = up & dn;

    initial in_window = 1'b0;

    // ------------------------------------------------------------------
    // Phase detector
    // ------------------------------------------------------------------
    always @(posedge ref_clk) begin
        if (!up && !dn) first_edge = $realtime;
        up = 1'b1;
    end

    always @(posedge fb) begin
        if (!up && !dn) first_edge = $realtime;
        dn = 1'b1;
    end

    // ------------------------------------------------------------------
    // Verdict
    // ------------------------------------------------------------------
    // As in the kit-cell window, the verdict changes only when (up or dn)
    // falls, so a pulse that never ends leaves the last verdict standing.
    always @(posedge both) begin
        #(RESET);
        in_window = ($realtime - RESET - first_edge) < WINDOW;
        up = 1'b0;
        dn = 1'b0;
    end

endmodule
