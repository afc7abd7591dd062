// ------------------------------------------------------------------
// burlock_pump.sv  --  charge pump with the fitted lock-state pulse
// ------------------------------------------------------------------
`timescale 1ns / 1fs

module burlock_pump (
    input  logic up,
    input  logic dn,
    input  logic enable,
    input  logic compare,
    input  logic ref_clk,
    input  real  vctrl,
    input  logic tick,
    output real  charge,
    output real  charge_cos,
    output real  charge_sin,
    output real  current,
    output logic charged
);
    import burlock_files::*;

    burlock_table #(.NAME("pump_table.txt"),  .COLUMNS(3)) currents ();
    burlock_table #(.NAME("pulse_table.txt"), .COLUMNS(2)) pulse ();

    real start_ns, omega, single_up, single_dn;
    real last_s       = 0.0;
    real origin_s     = 0.0;
    real pulse_so_far = 0.0;
    bit  pulsing      = 0;
    bit  running      = 0;

    initial begin
        charge     = 0.0;
        charge_cos = 0.0;
        charge_sin = 0.0;
        current    = 0.0;
        charged    = 0;
        omega      = 2 * 3.14159265358979 * parameter_value("ref_hz");
        start_ns   = parameter_value("pump_start_s") * 1e9;
        single_up  = parameter_value("single_up");
        single_dn  = parameter_value("single_dn");
    end

    // ------------------------------------------------------------------
    // Charge into VCTRL
    // ------------------------------------------------------------------
    // Charge is summed exactly between events, so the filter's step only
    // loses where in the step it arrived. Its reference-frequency component
    // is summed here too, since a record at any coarser step would alias
    // the pulse's harmonics onto it.
    task account();
        real now_s, pulse_now, added;
        now_s = $realtime * 1e-9;
        added = current * (now_s - last_s);
        if (pulsing) begin
            pulse_now    = pulse.integral(now_s - origin_s);
            added       += pulse_now - pulse_so_far;
            pulse_so_far = pulse_now;
        end
        if (added != 0.0) begin
            charge     += added;
            charge_cos += added * $cos(omega * (now_s + last_s) / 2);
            charge_sin += added * $sin(omega * (now_s + last_s) / 2);
        end
        last_s = now_s;
    endtask

    always @(posedge enable) begin
        #(start_ns);
        running = enable;
    end

    always @(negedge enable) begin
        account();
        running = 0;
        pulsing = 0;
    end

    // A path steered alone delivers less than its static current, because
    // its mirror rings as it switches. single_up and single_dn are the fitted
    // ratios; with both paths on, the static currents flow.
    always @(up or dn or running or vctrl)
        if (up || dn || current != 0.0) begin
            account();
            current = running ? (up ? currents.at(1, vctrl, 0) * (dn ? 1.0 : single_up) : 0.0)
                              - (dn ? currents.at(2, vctrl, 0) * (up ? 1.0 : single_dn) : 0.0) : 0.0;
        end

    // Lock-state excess, from each compared REF edge
    always @(posedge ref_clk)
        if (compare && running) begin
            account();
            origin_s     = $realtime * 1e-9;
            pulse_so_far = 0.0;
            pulsing      = 1;
        end

    always @(tick) begin
        account();
        charged = !charged;
    end

endmodule
