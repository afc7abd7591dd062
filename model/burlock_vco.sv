// ------------------------------------------------------------------
// burlock_vco.sv  --  phase accumulator driven by VTUNE
// ------------------------------------------------------------------
`timescale 1ns / 1fs

module burlock_vco (
    input  logic enable,
    input  real  vtune,
    input  logic updated,
    output logic clock,
    output real  phase,
    output real  phase_time_s,
    output real  frequency,
    output logic advanced
);
    import burlock_files::*;

    burlock_table #(.NAME("vco_table.txt"), .COLUMNS(2)) curve ();

    real start_ns, step;
    real low_v  = 1.0;
    real high_v = 0.0;
    real knot_v, knot_hz, slope;
    real half_edge = 0.5;
    bit  running   = 0;

    initial begin
        clock        = 0;
        phase        = 0.0;
        phase_time_s = 0.0;
        frequency    = 0.0;
        advanced     = 0;
        start_ns     = parameter_value("vco_start_s") * 1e9;
        step         = step_s();
    end

    // The ring runs at its settled frequency from vco_start_s after its
    // enable. A table from a local fit may hold few points, so the curve
    // is carried on along its end segments.
    always @(posedge enable) begin
        #(start_ns);
        running = enable;
    end

    always @(negedge enable) running = 0;

    // The end segments reach out without bound.
    task find_segment(real x);
        int row;
        if (curve.rows == 1) begin
            knot_v  = 0.0;
            knot_hz = curve.value(1, 0);
            slope   = 0.0;
            low_v   = -1e9;
            high_v  = 1e9;
        end else begin
            row = curve.row_below(x);
            if (row < 0)              row = 0;
            if (row > curve.rows - 2) row = curve.rows - 2;
            knot_v  = curve.value(0, row);
            knot_hz = curve.value(1, row);
            slope   = (curve.value(1, row + 1) - knot_hz) / (curve.value(0, row + 1) - knot_v);
            low_v   = row == 0              ? -1e9 : knot_v;
            high_v  = row == curve.rows - 2 ?  1e9 : curve.value(0, row + 1);
        end
    endtask

    // ------------------------------------------------------------------
    // Step
    // ------------------------------------------------------------------
    // VTUNE is held over the step that follows each filter update, and the
    // edges that fall inside it are scheduled at their exact times.
    always @(updated) begin : advance
        real now_s, end_phase;
        now_s = $realtime * 1e-9;
        phase = phase + frequency * (now_s - phase_time_s);
        phase_time_s = now_s;

        // The segment in use is kept, because calls into the table dominate
        // the run time.
        if (running && (vtune < low_v || vtune >= high_v))
            find_segment(vtune);
        frequency = running ? knot_hz + slope * (vtune - knot_v) : 0.0;
        if (frequency < 0.0)
            frequency = 0.0;

        end_phase = phase + frequency * step;
        while (half_edge <= end_phase) begin
            clock <= #((half_edge - phase) / frequency * 1e9) (half_edge - $floor(half_edge) == 0.0);
            half_edge = half_edge + 0.5;
        end
        advanced = !advanced;
    end

endmodule
