// ------------------------------------------------------------------
// ctrl_bench.sv  --  self-checking testbench of the controller
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_bench;

    localparam realtime REF_PERIOD = 50.0;
    localparam realtime KEEP_ALIVE = 400.0;  // FB at the VCO's slowest keep-alive, 0.3 GHz / 120
    localparam int      LONG_RUN   = 200;
    localparam int      MESSAGES   = 4;

    logic enable  = 1'b0;
    logic ref_clk = 1'b0;
    logic fb      = 1'b0;
    wire  in_window, en_bias, en_pump, en_vco, en_div, lock;

    burlock_ctrl dut (
        .enable    (enable),
        .ref_clk   (ref_clk),
        .in_window (in_window),
        .fb        (fb),
        .en_bias   (en_bias),
        .en_pump   (en_pump),
        .en_vco    (en_vco),
        .en_div    (en_div),
        .lock      (lock)
    );

    // The loop model's window block takes this place once it is built
    bench_window window (
        .ref_clk   (ref_clk),
        .fb        (fb),
        .in_window (in_window)
    );

    // ------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------
    bit      ref_on = 1'b0;
    realtime ref_next;

    always begin : ref_loop
        wait (ref_on);
        #(ref_next - $realtime);
        ref_clk = 1'b1;
        #(REF_PERIOD / 2);
        ref_clk = 1'b0;
        ref_next += REF_PERIOD;
    end

    task automatic ref_start(input realtime first_rise);
        ref_clk  = 1'b0;
        ref_next = first_rise;
        ref_on   = 1'b1;
    endtask

    // Stop REF right after an edge into the given level
    task automatic ref_stop(input logic level, output realtime last_edge);
        if (level) @(posedge ref_clk);
        else       @(negedge ref_clk);
        ref_on = 1'b0;
        disable ref_loop;
        last_edge = $realtime;
    endtask

    // ------------------------------------------------------------------
    // Feedback
    // ------------------------------------------------------------------
    // fb_offset moves the next rising edge from its nominal time, so one
    // comparison can be pushed out of the window on its own.
    bit      fb_on     = 1'b0;
    realtime fb_next;
    realtime fb_period = REF_PERIOD;
    realtime fb_offset = 0.0;

    always begin : fb_loop
        wait (fb_on);
        #(fb_next + fb_offset - $realtime);
        fb = 1'b1;
        #(fb_period / 2);
        fb = 1'b0;
        fb_next += fb_period;
    end

    task automatic clocks_halt;
        ref_on = 1'b0;
        fb_on  = 1'b0;
        disable ref_loop;
        disable fb_loop;
        ref_clk = 1'b0;
        fb      = 1'b0;
    endtask

    // REF and FB both start 20 ns from now, FB at ratio times REF
    task automatic clocks_start(input real ratio, input realtime skew);
        ref_start($realtime + 20.0);
        fb_next   = ref_next;
        fb_period = REF_PERIOD / ratio;
        fb_offset = skew;
        fb_on     = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------
    int      lock_rises = 0;
    realtime lock_fell_at = 0.0;

    always @(posedge lock) lock_rises++;
    always @(negedge lock) lock_fell_at = $realtime;

    function automatic logic [3:0] enables;
        return {en_div, en_vco, en_pump, en_bias};
    endfunction

    function automatic logic [4:0] outputs;
        return {lock, en_div, en_vco, en_pump, en_bias};
    endfunction

    function automatic string level_name(input logic level);
        if (level) return "high";
        return "low";
    endfunction

    // Enables expected after the given REF edge since ENABLE rose
    function automatic logic [3:0] sequence_at(input int edge_count);
        return {edge_count >= 5, edge_count >= 4, edge_count >= 3, edge_count >= 2};
    endfunction

    // ------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------
    int    cases    = 0;
    int    failures = 0;
    int    messages;
    string case_name;
    string failed_cases[$];
    bit    case_failed;

    task automatic begin_case(input string name);
        case_name   = name;
        case_failed = 1'b0;
        messages    = 0;
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            if (messages < MESSAGES)
                $display("    %s: %s (at %0.3f ns)", case_name, what, $realtime);
            messages++;
            case_failed = 1'b1;
        end
    endtask

    task automatic end_case;
        cases++;
        if (case_failed) begin
            failures++;
            failed_cases.push_back(case_name);
            $display("FAIL  %s", case_name);
        end else begin
            $display("pass  %s", case_name);
        end
    endtask

    // ------------------------------------------------------------------
    // Common steps
    // ------------------------------------------------------------------
    // The gap outlasts the longest FB period, so each case starts clean
    task automatic power_down;
        enable = 1'b0;
        clocks_halt();
        fb_period = REF_PERIOD;
        fb_offset = 0.0;
        #1000;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // ENABLE rises the given time after a REF rising edge
    task automatic wake_up(input realtime after_edge);
        wait_edges(3);
        #(after_edge);
        enable = 1'b1;
    endtask

    task automatic wait_lock(input int limit, output bit locked);
        for (int edge_count = 0; edge_count < limit && lock !== 1'b1; edge_count++) begin
            @(posedge ref_clk);
            #1;
        end
        locked = (lock === 1'b1);
    endtask

    task automatic lock_up;
        bit locked;
        power_down();
        clocks_start(1.0, 0.0);
        wake_up(10.0);
        wait_lock(30, locked);
        check(locked, "LOCK never rose with FB aligned to REF");
    endtask

    // ------------------------------------------------------------------
    // Wake-up sequence
    // ------------------------------------------------------------------
    task automatic enables_in_order(input realtime after_edge);
        begin_case($sformatf("enables in order, one REF cycle apart, ENABLE %0.0f ns after a REF edge", after_edge));
        power_down();
        clocks_start(1.0, 0.0);
        wake_up(after_edge);
        #0.1 check(outputs() === 5'b0, "an output rose with ENABLE");
        for (int edge_count = 1; edge_count <= 7; edge_count++) begin
            @(posedge ref_clk);
            #1;
            check(enables() === sequence_at(edge_count),
                  $sformatf("enables %b 1 ns after REF edge %0d, expected %b", enables(), edge_count, sequence_at(edge_count)));
            check(lock === 1'b0, $sformatf("LOCK %b at REF edge %0d", lock, edge_count));
            #(REF_PERIOD - 3.0);
            check(enables() === sequence_at(edge_count),
                  $sformatf("enables %b 2 ns before REF edge %0d, expected %b", enables(), edge_count + 1, sequence_at(edge_count)));
        end
        end_case();
    endtask

    // ------------------------------------------------------------------
    // Lock count
    // ------------------------------------------------------------------
    // One comparison is pushed 20 ns late at plan steps 4 and 25, so the
    // controller reads one out-of-window verdict two REF edges later.
    task automatic lock_count;
        int  run;
        int  outs;
        int  locked_edges;
        int  rises;
        bit  verdict;

        begin_case("LOCK after exactly 8 in-window cycles, dropped on one out-of-window cycle");
        power_down();
        clocks_start(1.0, 0.0);
        wake_up(10.0);
        wait_edges(5);
        #1 check(en_div === 1'b1, "en_div low 1 ns after the fifth REF edge since ENABLE");

        run          = 0;
        outs         = 0;
        locked_edges = 0;
        rises        = lock_rises;
        for (int step = 0; step < 40; step++) begin
            @(posedge ref_clk);
            verdict = (in_window === 1'b1);
            run     = verdict ? run + 1 : 0;
            outs   += !verdict;
            #1;
            check(lock === (run >= 8), $sformatf("LOCK %b after %0d in-window cycles", lock, run));
            locked_edges += (lock === 1'b1);
            fb_offset = (step == 4 || step == 25) ? 20.0 : 0.0;
        end

        check(outs == 2, $sformatf("%0d out-of-window verdicts, the plan makes 2", outs));
        check(lock_rises - rises == 2, $sformatf("LOCK rose %0d times, expected 2", lock_rises - rises));
        check(locked_edges > 0, "LOCK never rose");
        end_case();
    endtask

    // ------------------------------------------------------------------
    // ENABLE falling
    // ------------------------------------------------------------------
    // edges is the number of REF edges after ENABLE that reach the state,
    // and 0 means wait for LOCK. Each case then restarts from OFF, which
    // must again take two REF edges.
    task automatic enable_falls(input string state, input int edges, input logic [4:0] expected);
        bit locked;

        begin_case($sformatf("ENABLE falling in %s: every enable and LOCK fall at once", state));
        power_down();
        clocks_start(1.0, 0.0);
        wake_up(10.0);
        if (edges == 0) begin
            wait_lock(30, locked);
        end else begin
            wait_edges(edges);
            #1;
        end
        #10;
        check(outputs() === expected, $sformatf("outputs %b before ENABLE fell, expected %b", outputs(), expected));

        enable = 1'b0;
        #0.1 check(outputs() === 5'b0, $sformatf("outputs %b 0.1 ns after ENABLE fell", outputs()));
        repeat (4) begin
            @(posedge ref_clk);
            #1 check(outputs() === 5'b0, $sformatf("outputs %b with ENABLE low", outputs()));
        end

        #10 enable = 1'b1;
        @(posedge ref_clk);
        #1 check(en_bias === 1'b0, "en_bias high one REF edge after ENABLE rose again");
        @(posedge ref_clk);
        #1 check(en_bias === 1'b1, "en_bias low two REF edges after ENABLE rose again");
        end_case();
    endtask

    task automatic short_enable_high;
        begin_case("ENABLE high for 30 ns across one REF edge: nothing wakes");
        power_down();
        clocks_start(1.0, 0.0);
        wait_edges(3);
        #30 enable = 1'b1;
        @(posedge ref_clk);
        #10 enable = 1'b0;
        for (int sample = 0; sample < 20; sample++) begin
            #(REF_PERIOD / 2);
            check(outputs() === 5'b0, $sformatf("outputs %b after the pulse", outputs()));
        end
        end_case();
    endtask

    task automatic short_enable_low;
        begin_case("ENABLE low for 30 ns across one REF edge in lock: all fall and the sequence restarts");
        lock_up();
        #10 enable = 1'b0;
        #0.1 check(outputs() === 5'b0, $sformatf("outputs %b 0.1 ns after ENABLE fell", outputs()));
        @(posedge ref_clk);
        #1  check(outputs() === 5'b0, $sformatf("outputs %b at the REF edge inside the pulse", outputs()));
        #9  enable = 1'b1;
        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            @(posedge ref_clk);
            #1 check(enables() === sequence_at(edge_count),
                     $sformatf("enables %b at REF edge %0d of the restart, expected %b", enables(), edge_count, sequence_at(edge_count)));
            check(lock === 1'b0, "LOCK high during the restart");
        end
        end_case();
    endtask

    // ------------------------------------------------------------------
    // REF absent
    // ------------------------------------------------------------------
    task automatic ref_absent(input logic level);
        begin_case($sformatf("REF held %s with ENABLE high: every enable and LOCK stay low", level_name(level)));
        power_down();
        fb_next   = $realtime + 20.0;
        fb_period = REF_PERIOD;
        fb_on     = 1'b1;
        ref_clk   = level;
        #100 enable = 1'b1;
        for (int sample = 0; sample < 40; sample++) begin
            #(REF_PERIOD);
            check(outputs() === 5'b0, $sformatf("outputs %b", outputs()));
        end
        end_case();
    endtask

    // ------------------------------------------------------------------
    // REF stopping after lock
    // ------------------------------------------------------------------
    // FB keeps running at fb_after from its next period on. The window's
    // verdict is left standing by a pulse that never ends, so only the
    // reference-loss detector can clear LOCK.
    task automatic ref_stops(input logic level, input realtime fb_after, input bit resume);
        realtime last_edge;
        realtime drop;
        bit      locked;

        string name;

        name = $sformatf("REF stopping %s after lock, FB at %0.1f MHz: LOCK and the count clear within 3 FB periods",
                         level_name(level), 1000.0 / fb_after);
        if (resume) name = {name, ", then REF resumes"};
        begin_case(name);
        lock_up();
        wait_edges(5);
        ref_stop(level, last_edge);
        fb_period = fb_after;

        #(3 * fb_after + 0.01);
        drop = lock_fell_at - last_edge;
        check(lock === 1'b0, "LOCK still high 3 FB periods after the last REF edge");
        check(lock_fell_at > last_edge && drop <= 3 * fb_after,
              $sformatf("LOCK fell %0.1f ns after the last REF edge, limit %0.1f ns", drop, 3 * fb_after));
        check(dut.window_count === 3'd0, $sformatf("in-window count %0d after the drop", dut.window_count));
        $display("      LOCK fell %0.1f ns (%0.2f FB periods) after the last REF edge, verdict %b",
                 drop, drop / fb_after, in_window);
        repeat (10) begin
            #(fb_after);
            check(lock === 1'b0 && dut.window_count === 3'd0, "LOCK or the count rose again with REF stopped");
        end

        // REF returns aligned with FB and must earn its 8 cycles again
        if (resume) begin
            @(posedge fb);
            ref_start($realtime + REF_PERIOD);
            for (int edge_count = 1; edge_count <= 8; edge_count++) begin
                @(posedge ref_clk);
                #1 check(lock === 1'b0, $sformatf("LOCK high at REF edge %0d after REF resumed", edge_count));
            end
            wait_lock(12, locked);
            check(locked, "LOCK did not return within 20 REF edges of REF resuming");
        end
        end_case();
    endtask

    // ------------------------------------------------------------------
    // FB off frequency or off phase
    // ------------------------------------------------------------------
    task automatic never_locks(input string name, input real ratio, input realtime skew);
        int rises;
        int run;
        int longest;

        begin_case($sformatf("FB %s: LOCK stays low over %0d REF cycles", name, LONG_RUN));
        power_down();
        clocks_start(ratio, skew);
        rises = lock_rises;
        wake_up(10.0);
        wait_edges(5);
        run     = 0;
        longest = 0;
        repeat (LONG_RUN) begin
            @(posedge ref_clk);
            run     = (in_window === 1'b1) ? run + 1 : 0;
            longest = (run > longest) ? run : longest;
        end
        #1;
        check(lock_rises == rises && lock === 1'b0, $sformatf("LOCK rose %0d times", lock_rises - rises));
        $display("      longest in-window run %0d cycles", longest);
        end_case();
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    initial begin
        enables_in_order(10.0);
        enables_in_order(49.0);
        lock_count();

        enable_falls("OFF",    1, 5'b00000);
        enable_falls("BIAS",   2, 5'b00001);
        enable_falls("PUMP",   3, 5'b00011);
        enable_falls("VCO",    4, 5'b00111);
        enable_falls("RUN",    5, 5'b01111);
        enable_falls("locked", 0, 5'b11111);
        short_enable_high();
        short_enable_low();

        ref_absent(1'b0);
        ref_absent(1'b1);

        ref_stops(1'b0, KEEP_ALIVE, 1'b0);
        ref_stops(1'b1, KEEP_ALIVE, 1'b0);
        ref_stops(1'b0, REF_PERIOD, 1'b1);
        ref_stops(1'b1, REF_PERIOD, 1'b1);

        never_locks("at 0.5 times REF",  0.5,  0.0);
        never_locks("at 0.99 times REF", 0.99, 0.0);
        never_locks("at 1.01 times REF", 1.01, 0.0);
        never_locks("at 2 times REF",    2.0,  0.0);
        never_locks("leading by 2 ns",   1.0, -2.0);
        never_locks("lagging by 2 ns",   1.0,  2.0);
        never_locks("leading by 20 ns",  1.0, -20.0);
        never_locks("lagging by 20 ns",  1.0,  20.0);

        // The wake-ups from either rail run in the loop model, and
        // tb/run.py adds them to these counts.
        foreach (failed_cases[index]) $display("failed: %s", failed_cases[index]);
        $display("bench_failures = %0d", failures);
        $display("bench_cases = %0d", cases);
        $finish;
    end

    // A hung case is a failed run, never a figure
    initial begin
        #5_000_000;
        $display("ctrl_bench: watchdog expired in case '%s'", case_name);
        $fatal(1);
    end

endmodule
