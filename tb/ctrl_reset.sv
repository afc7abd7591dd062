// ------------------------------------------------------------------
// ctrl_reset.sv  --  unknown outputs of the controller after reset
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_reset;

    localparam realtime REF_PERIOD = 50.0;
    localparam int      LOW_CYCLES = 10;
    localparam int      RUN_CYCLES = 50;

    // Every controller flop starts unknown. ENABLE too is unknown until
    // 1 ns, where it falls as it would at power-up.
    logic enable;
    logic ref_clk   = 1'b0;
    logic fb        = 1'b0;
    logic in_window = 1'b1;
    wire  en_bias, en_pump, en_vco, en_div, lock;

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

    // ------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------
    // REF and FB rise together from 10 ns, as in lock
    initial begin
        #10;
        forever begin
            ref_clk = 1'b1;
            fb      = 1'b1;
            #(REF_PERIOD / 2);
            ref_clk = 1'b0;
            fb      = 1'b0;
            #(REF_PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    int checks  = 0;
    int unknown = 0;

    task automatic sample(input string when);
        logic [4:0] outputs;
        outputs = {lock, en_div, en_vco, en_pump, en_bias};
        checks++;
        if ($isunknown(outputs)) begin
            unknown++;
            $display("unknown output %b (lock en_div en_vco en_pump en_bias) %s at %0.3f ns", outputs, when, $realtime);
        end
    endtask

    initial begin
        #1 enable = 1'b0;
        #1 sample("with ENABLE low, before any REF edge");

        // ENABLE low, REF running
        repeat (LOW_CYCLES) begin
            @(posedge ref_clk);
            #1  sample("1 ns after a REF edge, ENABLE low");
            #47 sample("2 ns before a REF edge, ENABLE low");
        end

        // ENABLE high mid-cycle, through the sequence and lock
        #1  enable = 1'b1;
        #1  sample("1 ns after ENABLE rose");
        repeat (RUN_CYCLES) begin
            @(posedge ref_clk);
            #1  sample("1 ns after a REF edge, ENABLE high");
            #47 sample("2 ns before a REF edge, ENABLE high");
        end
        if (lock !== 1'b1) $display("note: LOCK did not rise in %0d cycles, so its high state was not checked", RUN_CYCLES);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0) $fatal(1, "%0d unknown controller outputs", unknown);
        $finish;
    end

endmodule
