// ----------------------------------------------------------------------------
// denro_trim_reset_tb.sv  Reset test of the trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module denro_trim_reset_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam realtime REF_HALF_PERIOD = 3.90625ns;
    localparam realtime OSC_HALF_PERIOD = 125ns;
    localparam int      UNITS           = 2;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    // Unit 0 powers up with its reference stopped, unit 1 with it running
    logic        clk_ref     [UNITS];
    logic        ref_running [UNITS];
    logic        rst_n       [UNITS];
    logic        start       [UNITS];
    logic        slope_search[UNITS];
    logic [5:0]  code_stored [UNITS];
    logic [3:0]  slope_stored[UNITS];
    logic [13:0] count_stored[UNITS];
    logic        finished    [UNITS];
    logic        osc_clk;

    logic [5:0]  trim        [UNITS];
    logic [3:0]  slope       [UNITS];
    logic [5:0]  code_found  [UNITS];
    logic [3:0]  slope_found [UNITS];
    logic [13:0] count_found [UNITS];
    logic        busy        [UNITS];
    logic        counting    [UNITS];
    logic        done        [UNITS];
    logic        timed_out   [UNITS];
    logic        out_of_range[UNITS];

    // ------------------------------------------------------------------------
    // Designs
    // ------------------------------------------------------------------------

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        denro_trim dut (
            .clk_ref     (clk_ref[unit]),
            .rst_n       (rst_n[unit]),
            .osc_clk     (osc_clk),
            .start       (start[unit]),
            .slope_search(slope_search[unit]),
            .code_stored (code_stored[unit]),
            .slope_stored(slope_stored[unit]),
            .count_stored(count_stored[unit]),
            .trim        (trim[unit]),
            .slope       (slope[unit]),
            .code_found  (code_found[unit]),
            .slope_found (slope_found[unit]),
            .count_found (count_found[unit]),
            .busy        (busy[unit]),
            .counting    (counting[unit]),
            .done        (done[unit]),
            .timed_out   (timed_out[unit]),
            .out_of_range(out_of_range[unit])
        );

        initial begin
            clk_ref[unit] = 1'b0;
            forever begin
                #(REF_HALF_PERIOD);
                if (ref_running[unit] || clk_ref[unit]) clk_ref[unit] = ~clk_ref[unit];
            end
        end
    end

    initial begin
        osc_clk = 1'b0;
        forever #(OSC_HALF_PERIOD) osc_clk = ~osc_clk;
    end

    // ------------------------------------------------------------------------
    // Checkpoints
    // ------------------------------------------------------------------------

    int unknown_outputs;
    int checkpoints;

    task automatic checkpoint(input int unit, input string label);
        logic [38:0] outputs;
        int          unknown;
        outputs = {count_found[unit], slope_found[unit], slope[unit], counting[unit], out_of_range[unit],
                   timed_out[unit], done[unit], busy[unit], code_found[unit], trim[unit]};
        unknown = 0;
        for (int index = 0; index < 39; index++)
            if ($isunknown(outputs[index])) unknown++;
        unknown_outputs += unknown;
        checkpoints++;
        $display("unit %0d  %-46s unknown bits %0d  (trim %b, slope %b, found %b %b %0d, busy %b, counting %b, done %b, timed_out %b, out_of_range %b)",
                 unit, label, unknown, trim[unit], slope[unit], code_found[unit], slope_found[unit], count_found[unit],
                 busy[unit], counting[unit], done[unit], timed_out[unit], out_of_range[unit]);
    endtask

    task automatic wait_ref_cycles(input int unit, input int cycles);
        repeat (cycles) @(posedge clk_ref[unit]);
        #1;
    endtask

    // ------------------------------------------------------------------------
    // Power-up, reference stopped
    // ------------------------------------------------------------------------

    // The power-on reset leaves an unknown level and falls low, as it does
    // while the supply ramps.
    initial begin
        finished[0]     = 1'b0;
        ref_running[0]  = 1'b0;
        rst_n[0]        = 1'bx;
        start[0]        = 1'b0;
        slope_search[0] = 1'b0;
        code_stored[0]  = 6'b100101;
        slope_stored[0] = 4'b0011;
        count_stored[0] = 14'd8200;

        #5 rst_n[0] = 1'b0;
        #1    checkpoint(0, "reset asserted, reference stopped");
        #1000 checkpoint(0, "reset held 1 us, reference stopped");

        rst_n[0] = 1'b1;
        #1000 checkpoint(0, "reset released, reference stopped");

        // Reference starts after the reset has gone
        ref_running[0] = 1'b1;
        wait_ref_cycles(0, 2);
        checkpoint(0, "2 reference cycles after it starts");
        wait_ref_cycles(0, 100);
        checkpoint(0, "100 reference cycles after it starts");

        // Reset during a search, reference running
        start[0] = 1'b1;
        wait_ref_cycles(0, 4);
        start[0] = 1'b0;
        #20000;
        checkpoint(0, "searching, before reset");
        rst_n[0] = 1'b0;
        #1    checkpoint(0, "reset during a search, reference running");
        wait_ref_cycles(0, 10);
        checkpoint(0, "reset held 10 reference cycles");
        rst_n[0] = 1'b1;
        wait_ref_cycles(0, 3);
        checkpoint(0, "reset released 3 reference cycles");

        // Reset during a search, reference stopped with it
        start[0] = 1'b1;
        wait_ref_cycles(0, 4);
        start[0] = 1'b0;
        #20000;
        ref_running[0] = 1'b0;
        rst_n[0]       = 1'b0;
        #1    checkpoint(0, "reset during a search, reference stopping");
        #1000 checkpoint(0, "reset held 1 us, reference stopped");
        rst_n[0] = 1'b1;
        #1000 checkpoint(0, "reset released, reference stopped");

        // Reset during the count of the chosen code
        ref_running[0] = 1'b1;
        wait_ref_cycles(0, 10);
        start[0] = 1'b1;
        wait_ref_cycles(0, 4);
        start[0] = 1'b0;
        wait (counting[0] === 1'b1);
        #20000;
        checkpoint(0, "counting, before reset");
        rst_n[0] = 1'b0;
        #1    checkpoint(0, "reset during the count");
        wait_ref_cycles(0, 10);
        rst_n[0] = 1'b1;
        wait_ref_cycles(0, 3);
        checkpoint(0, "reset released 3 reference cycles");

        // A whole frequency search, then reset during a slope search
        start[0] = 1'b1;
        wait_ref_cycles(0, 4);
        start[0] = 1'b0;
        wait (done[0] === 1'b1);
        wait_ref_cycles(0, 1);
        checkpoint(0, "frequency search done");
        slope_search[0] = 1'b1;
        start[0]        = 1'b1;
        wait_ref_cycles(0, 4);
        start[0] = 1'b0;
        #20000;
        checkpoint(0, "slope search, before reset");
        rst_n[0] = 1'b0;
        #1    checkpoint(0, "reset during a slope search");
        wait_ref_cycles(0, 10);
        rst_n[0] = 1'b1;
        wait_ref_cycles(0, 3);
        checkpoint(0, "reset released 3 reference cycles");

        // A whole slope search
        start[0] = 1'b1;
        wait_ref_cycles(0, 4);
        start[0] = 1'b0;
        wait (done[0] === 1'b1);
        wait_ref_cycles(0, 1);
        checkpoint(0, "slope search done");
        finished[0] = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Power-up, reference running
    // ------------------------------------------------------------------------

    initial begin
        finished[1]     = 1'b0;
        ref_running[1]  = 1'b1;
        rst_n[1]        = 1'bx;
        start[1]        = 1'b0;
        slope_search[1] = 1'b0;
        code_stored[1]  = 6'b011010;
        slope_stored[1] = 4'b1100;
        count_stored[1] = 14'd8180;

        #5 rst_n[1] = 1'b0;
        #1 checkpoint(1, "reset asserted, reference running");
        wait_ref_cycles(1, 10);
        checkpoint(1, "reset held 10 reference cycles");

        rst_n[1] = 1'b1;
        wait_ref_cycles(1, 1);
        checkpoint(1, "reset released 1 reference cycle");
        wait_ref_cycles(1, 2);
        checkpoint(1, "reset released 3 reference cycles");
        wait_ref_cycles(1, 100);
        checkpoint(1, "reset released 103 reference cycles");
        finished[1] = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    // A unit that never finishes leaves both figures out, and the bench fails.
    initial begin
        unknown_outputs = 0;
        checkpoints     = 0;
        fork
            wait (finished[0] === 1'b1 && finished[1] === 1'b1);
            #2ms;
        join_any
        if (!(finished[0] === 1'b1 && finished[1] === 1'b1))
            $fatal(1, "reset test did not finish within 2 ms of simulated time");
        $display("");
        $display("checkpoints     = %0d", checkpoints);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
