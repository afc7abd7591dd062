// ------------------------------------------------------------------
// burlock_pfd.sv  --  phase-frequency detector with reset delay
// ------------------------------------------------------------------
`timescale 1ns / 1fs

module burlock_pfd (
    input  logic ref_clk,
    input  logic fb,
    input  logic enable,
    output logic up,
    output logic dn
);
    import burlock_files::*;

    real reset_ns, up_delay_ns, dn_delay_ns;
    bit  up_set   = 0;
    bit  dn_set   = 0;
    bit  clearing = 0;

    initial begin
        up = 0;
        dn = 0;
        reset_ns    = parameter_value("pfd_reset_s") * 1e9;
        up_delay_ns = parameter_value("pfd_skew_s") < 0 ? -parameter_value("pfd_skew_s") * 1e9 : 0.0;
        dn_delay_ns = parameter_value("pfd_skew_s") > 0 ?  parameter_value("pfd_skew_s") * 1e9 : 0.0;
    end

    // ------------------------------------------------------------------
    // Flops
    // ------------------------------------------------------------------
    // The later path's delay is the skew. A flop held in reset ignores
    // its clock.
    always @(posedge ref_clk)
        if (enable && !clearing && !up_set) begin
            up_set = 1;
            up <= #(up_delay_ns) 1'b1;
        end

    always @(posedge fb)
        if (enable && !clearing && !dn_set) begin
            dn_set = 1;
            dn <= #(dn_delay_ns) 1'b1;
        end

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------
    // Both outputs fall together, the reset delay after the later one rose,
    // as the fitted pulse assumes.
    always @(up or dn)
        if (up && dn && !clearing) begin
            clearing = 1;
            #(reset_ns);
            up       = 0;
            dn       = 0;
            up_set   = 0;
            dn_set   = 0;
            clearing = 0;
        end

    always @(negedge enable) begin
        up     = 0;
        dn     = 0;
        up_set = 0;
        dn_set = 0;
    end

endmodule
