// ------------------------------------------------------------------
// burlock_model.sv  --  real-number model of the synthesizer loop
// ------------------------------------------------------------------
`timescale 1ns / 1fs

module burlock_model;
    import burlock_files::*;

    logic ref_in     = 0;
    logic enable;
    logic fb_skewed  = 0;
    logic tick       = 0;
    logic ref_g, ref_pfd, pfd_en;
    logic en_bias, en_pump, en_vco, en_div, lock;
    logic start, fb_divided, fb, up, dn, in_window, vco_clock;
    logic pump_on, compare, vco_on;
    logic charged, updated, advanced;
    real  charge, charge_cos, charge_sin, current, vctrl, zero, vtune;
    real  phase, phase_time_s, frequency;

    real    ref_hz, target_hz, stop_s, enable_s, ref_delay_s, ref_stop_s, skew_s;
    real    record_from_s, record_to_s, step, replica_ns;
    bit     open_loop;
    int     record_every;
    longint steps = 0;
    string  trace_name;
    int     trace, events, record;

    // ------------------------------------------------------------------
    // Options
    // ------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("trace=%s", trace_name))
            $fatal(1, "burlock_model: +trace=FILE is missing");
        if (!$value$plusargs("stop_s=%f", stop_s))
            $fatal(1, "burlock_model: +stop_s is missing");
        ref_hz        = parameter_value("ref_hz");
        target_hz     = ref_hz * parameter_value("divide");
        enable_s      = option("enable_s", 2e-9);
        ref_delay_s   = option("ref_delay_s", 10e-9);
        ref_stop_s    = option("ref_stop_s", stop_s + 1.0);
        replica_ns    = option("replica_s", 0.0) * 1e9;
        open_loop     = $value$plusargs("skew_s=%f", skew_s);
        record_from_s = option("record_from_s", stop_s + 1.0);
        record_to_s   = option("record_to_s", stop_s);
        step          = step_s();
        record_every  = $rtoi(option("record_step_s", 1e-9) / step + 0.5);
        if (open_loop && ref_delay_s + skew_s < 0)
            $fatal(1, "burlock_model: +ref_delay_s must exceed a negative +skew_s");

        trace  = $fopen(trace_name, "w");
        events = $fopen({trace_name, ".events"}, "w");
        if (trace == 0 || events == 0)
            $fatal(1, "burlock_model: cannot write %s", trace_name);
        $fdisplay(trace, "time_s vctrl_v zero_v vtune_v frequency_hz lock");
        $fdisplay(events, "time_s signal value");
        if (record_from_s < stop_s) begin
            record = $fopen({trace_name, ".phase"}, "w");
            $fdisplay(record, "time_s phase_cycles charge_c charge_cos_c charge_sin_c");
        end
    end

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    // ENABLE falls from X at 1 ps, because the controller's reset needs an
    // edge, as at power-up.
    initial begin
        #0.001;
        enable = 0;
        #(enable_s * 1e9 - $realtime);
        enable = 1;
    end

    // No REF rising edge at or after +ref_stop_s
    initial begin : reference
        real edge_s;
        edge_s = ref_delay_s;
        while (edge_s < ref_stop_s && edge_s < stop_s) begin
            #(edge_s * 1e9 - $realtime);
            ref_in = 1;
            #(0.5e9 / ref_hz);
            ref_in = 0;
            edge_s = edge_s + 1 / ref_hz;
        end
    end

    // Open loop, fb as REF delayed by +skew_s
    initial begin : skewed
        real edge_s;
        #0;
        if (open_loop) begin
            edge_s = ref_delay_s + skew_s;
            while (edge_s - skew_s < ref_stop_s && edge_s < stop_s) begin
                #(edge_s * 1e9 - $realtime);
                fb_skewed = 1;
                #(0.5e9 / ref_hz);
                fb_skewed = 0;
                edge_s = edge_s + 1 / ref_hz;
            end
        end
    end

    // ------------------------------------------------------------------
    // Reference gate, replica and PFD enable
    // ------------------------------------------------------------------
    // The replica delays REF into the PFD and window only. The divider's
    // own latency is zero here, so +replica_s sets the first pair's skew
    // and is a constant offset once locked.
    assign ref_g = ref_in && enable;

    initial ref_pfd = 0;

    always @(ref_g)
        ref_pfd <= #(replica_ns) ref_g;

    always @(negedge ref_g or negedge enable)
        if (!enable) pfd_en <= 0;
        else         pfd_en <= start;

    initial pfd_en = 0;

    // ------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------
    assign pump_on = open_loop ? enable : en_pump;
    assign compare = open_loop ? enable : pfd_en;
    assign vco_on  = open_loop ? 1'b0   : en_vco;
    assign fb      = open_loop ? fb_skewed : fb_divided;

    burlock_ctrl ctrl (
        .enable    (enable),
        .ref_clk   (ref_g),
        .in_window (in_window),
        .fb        (fb),
        .en_bias   (en_bias),
        .en_pump   (en_pump),
        .en_vco    (en_vco),
        .en_div    (en_div),
        .lock      (lock)
    );

    burlock_pfd pfd (
        .ref_clk (ref_pfd),
        .fb      (fb),
        .enable  (compare),
        .up      (up),
        .dn      (dn)
    );

    burlock_window window (
        .up        (up),
        .dn        (dn),
        .enable    (compare),
        .in_window (in_window)
    );

    burlock_pump pump (
        .up         (up),
        .dn         (dn),
        .enable     (pump_on),
        .compare    (compare),
        .ref_clk    (ref_pfd),
        .vctrl      (vctrl),
        .tick       (tick),
        .charge     (charge),
        .charge_cos (charge_cos),
        .charge_sin (charge_sin),
        .current    (current),
        .charged    (charged)
    );

    burlock_filter filter (
        .charge  (charge),
        .charged (charged),
        .vctrl   (vctrl),
        .zero    (zero),
        .vtune   (vtune),
        .updated (updated)
    );

    burlock_vco vco (
        .enable       (vco_on),
        .vtune        (vtune),
        .updated      (updated),
        .clock        (vco_clock),
        .phase        (phase),
        .phase_time_s (phase_time_s),
        .frequency    (frequency),
        .advanced     (advanced)
    );

    burlock_divider divider (
        .clock   (vco_clock),
        .ref_clk (ref_g),
        .enable  (en_div),
        .start   (start),
        .fb      (fb_divided)
    );

    // ------------------------------------------------------------------
    // Step and stop
    // ------------------------------------------------------------------
    // Each step runs pump, filter and VCO in turn through charged, updated
    // and advanced.
    initial begin
        #0;
        while ((steps + 1) * step <= stop_s) begin
            #((steps + 1) * step * 1e9 - $realtime);
            steps++;
            tick = !tick;
        end
        $fclose(trace);
        $fclose(events);
        if (record_from_s < stop_s)
            $fclose(record);
        $finish;
    end

    // ------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------
    function automatic real phase_now();
        return phase + frequency * ($realtime * 1e-9 - phase_time_s);
    endfunction

    real last_edge_s = -1.0;
    real last_phase  = 0.0;

    always @(posedge ref_in) begin : reference_row
        real now_s, mean_hz;
        now_s   = $realtime * 1e-9;
        mean_hz = last_edge_s < 0 ? 0.0 : (phase_now() - last_phase) / (now_s - last_edge_s);
        $fdisplay(trace, "%.9e %.7f %.7f %.7f %.6f %0d", now_s, vctrl, zero, vtune, mean_hz, lock === 1'b1);
        last_edge_s = now_s;
        last_phase  = phase_now();
    end

    always @(advanced)
        if (steps % record_every == 0 && $realtime * 1e-9 >= record_from_s && $realtime * 1e-9 <= record_to_s)
            $fdisplay(record, "%.9e %.12e %.9e %.9e %.9e", $realtime * 1e-9, phase - target_hz * $realtime * 1e-9,
                      charge, charge_cos, charge_sin);

    `define BURLOCK_EVENT(signal) \
        always @(signal) $fdisplay(events, "%.9e %s %0d", $realtime * 1e-9, `"signal`", signal === 1'b1);

    `BURLOCK_EVENT(enable)
    `BURLOCK_EVENT(en_bias)
    `BURLOCK_EVENT(en_pump)
    `BURLOCK_EVENT(en_vco)
    `BURLOCK_EVENT(en_div)
    `BURLOCK_EVENT(start)
    `BURLOCK_EVENT(pfd_en)
    `BURLOCK_EVENT(in_window)
    `BURLOCK_EVENT(lock)
    `BURLOCK_EVENT(fb)

endmodule
