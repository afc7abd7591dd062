// ------------------------------------------------------------------
// burlock_window.sv  --  lock window verdict on each comparison
// ------------------------------------------------------------------
`timescale 1ns / 1fs

module burlock_window (
    input  logic up,
    input  logic dn,
    input  logic enable,
    output logic in_window
);
    import burlock_files::*;

    real window_ns;
    real rise_ns = 0.0;

    initial begin
        in_window = 0;
        window_ns = parameter_value("window_s") * 1e9;
    end

    // The verdict is taken when (up or dn) falls, so a pulse that spans
    // several reference edges keeps the last verdict until it ends.
    always @(posedge (up || dn))
        rise_ns = $realtime;

    always @(negedge (up || dn) or negedge enable)
        if (!enable) in_window <= 0;
        else         in_window <= ($realtime - rise_ns) < window_ns;

endmodule
