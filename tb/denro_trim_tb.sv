// ----------------------------------------------------------------------------
// denro_trim_tb.sv  Self-checking testbench of the trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module denro_trim_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam realtime REF_HALF_PERIOD = 3.90625ns;
    localparam real     TARGET_HZ       = 4.0e6;
    localparam real     REF_HZ          = 128.0e6;
    localparam real     WINDOW_CYCLES   = 32.0;
    localparam real     TEMP_C          = 25.0;
    localparam real     VDDA            = 1.8;

    localparam int      SWEEP_POINTS    = 212;
    localparam int      SEARCH_LIMIT    = 16384;    // reference cycles
    localparam int      TIMEOUT_LIMIT   = 4200;     // reference cycles
    localparam int      MAX_CASES       = 24;

    // Each count is a whole number of reference periods between two sampled
    // oscillator edges, so it lies within one count of the true ratio. Two
    // counts compared in the last step can therefore swap their order when
    // their true distances from 1024 differ by less than 2 counts.
    localparam real     COUNT_TOLERANCE = 2.0;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic       clk_ref;
    logic       ref_running;
    logic       rst_n;
    logic       start;
    logic [5:0] code_stored;
    logic       osc_en;
    logic       osc_stuck_high;
    logic       osc_out;
    logic       osc_clk;
    logic       probe_en;
    logic [5:0] probe_code;
    logic       probe_clk;
    real        temp_c;
    real        vdda;

    logic [5:0] trim;
    logic [5:0] code_found;
    logic       busy;
    logic       done;
    logic       timed_out;
    logic       out_of_range;

    assign osc_clk = osc_stuck_high | osc_out;

    // ------------------------------------------------------------------------
    // Design and models
    // ------------------------------------------------------------------------

    denro_trim dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .osc_clk     (osc_clk),
        .start       (start),
        .code_stored (code_stored),
        .trim        (trim),
        .code_found  (code_found),
        .busy        (busy),
        .done        (done),
        .timed_out   (timed_out),
        .out_of_range(out_of_range)
    );

    denro_osc oscillator (
        .EN      (osc_en),
        .TRIM    (trim),
        .temp_c  (temp_c),
        .vdda    (vdda),
        .CLK_OUT (osc_out)
    );

    // Second instance with the same offsets, stepped through every code to
    // tabulate the frequency that the search should find
    denro_osc probe (
        .EN      (probe_en),
        .TRIM    (probe_code),
        .temp_c  (temp_c),
        .vdda    (vdda),
        .CLK_OUT (probe_clk)
    );

    // ------------------------------------------------------------------------
    // Reference clock
    // ------------------------------------------------------------------------

    // Stopping the reference leaves clk_ref low
    initial begin
        clk_ref = 1'b0;
        forever begin
            #(REF_HALF_PERIOD);
            if (ref_running || clk_ref) clk_ref = ~clk_ref;
        end
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int    failures;
    int    case_count;
    string case_names    [MAX_CASES];
    int    case_failures [MAX_CASES];
    int    case_start_failures;

    real   frequency [0:63];

    real   residual_max;
    real   residual_sum;
    real   residual_step_max;
    int    nearest_hits;
    int    neighbour_hits;
    int    within_1pct;
    int    ties_seen  = 0;
    int    tie_misses = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("miss: %s (t = %0.3f us)", what, $realtime / 1000.0);
        end
    endtask

    task automatic case_begin(input string name);
        case_names[case_count] = name;
        case_start_failures    = failures;
    endtask

    task automatic case_end;
        case_failures[case_count] = failures - case_start_failures;
        case_count++;
    endtask

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic set_offset(input real rc_scale);
        oscillator.rc_scale = rc_scale;
        probe.rc_scale      = rc_scale;
    endtask

    // A code change reaches the model at its next half period, so the period
    // is read over the third cycle after the change.
    task automatic characterise;
        realtime t_rise;
        for (int code = 0; code < 64; code++) begin
            @(posedge probe_clk);
            probe_code = 6'(code);
            repeat (2) @(posedge probe_clk);
            t_rise = $realtime;
            @(posedge probe_clk);
            frequency[code] = 1.0e9 / ($realtime - t_rise);
        end
    endtask

    function automatic real count_of(input int code);
        return WINDOW_CYCLES * REF_HZ / frequency[code];
    endfunction

    function automatic real count_distance(input int code);
        real distance;
        distance = count_of(code) - WINDOW_CYCLES * REF_HZ / TARGET_HZ;
        return (distance < 0.0) ? -distance : distance;
    endfunction

    function automatic real residual(input int code);
        real error;
        error = frequency[code] / TARGET_HZ - 1.0;
        return (error < 0.0) ? -error : error;
    endfunction

    function automatic int nearest_code;
        int best;
        best = 0;
        for (int code = 1; code < 64; code++)
            if (residual(code) < residual(best)) best = code;
        return best;
    endfunction

    // The nearest code, or its neighbour when the two counts lie within the
    // count tolerance of each other
    function automatic bit acceptable(input int code, input int nearest);
        real gap;
        if (code == nearest) return 1'b1;
        if (code != nearest + 1 && code != nearest - 1) return 1'b0;
        gap = count_distance(code) - count_distance(nearest);
        return gap < COUNT_TOLERANCE;
    endfunction

    task automatic pulse_start;
        start = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1;
        start = 1'b0;
    endtask

    // Start a search and wait for busy to fall, within a cycle count
    task automatic run_search(output bit ended, output realtime duration);
        realtime t_start;
        int      cycles;
        t_start = $realtime;
        pulse_start();
        check(busy === 1'b1 && done === 1'b0 && timed_out === 1'b0, "start pulse did not begin a search");
        cycles = 0;
        while (busy && cycles < SEARCH_LIMIT) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1;
        ended    = !busy;
        duration = $realtime - t_start;
    endtask

    task automatic wait_osc_edges(input int edges);
        repeat (edges) @(posedge osc_out);
    endtask

    // Offset at which a period of nominal at rc_scale 1.0, and slow at 1.2,
    // becomes 250 ns
    function automatic real scale_for(input real nominal, input real slow);
        return 1.0 + 0.2 * (1.0 / TARGET_HZ - nominal) / (slow - nominal);
    endfunction

    // One trimmed part at a process offset, judged on the model's own table
    // for that offset. Mean and shares are taken over the uniform sweep.
    task automatic trim_point(input real scale, input bit uniform);
        bit      ended;
        realtime duration;
        int      code;
        int      nearest;
        real     step;

        set_offset(scale);
        wait_osc_edges(3);
        fork
            characterise();
            run_search(ended, duration);
        join

        code    = code_found;
        nearest = nearest_code();
        check(ended && done && !timed_out, $sformatf("rc_scale %0.4f: search did not end with done", scale));
        check(trim == code_found, $sformatf("rc_scale %0.4f: trim %0d differs from code_found %0d", scale, trim, code_found));
        check(out_of_range === 1'b0, $sformatf("rc_scale %0.4f: code %0d flagged out of range", scale, code));
        check(acceptable(code, nearest),
              $sformatf("rc_scale %0.4f: code %0d (%0.4f MHz), nearest %0d (%0.4f MHz)",
                        scale, code, frequency[code] / 1.0e6, nearest, frequency[nearest] / 1.0e6));

        step = (code < 63) ? frequency[code + 1] / frequency[code] - 1.0
                           : frequency[code] / frequency[code - 1] - 1.0;
        if (residual(code) > residual_max) residual_max = residual(code);
        if (residual(code) / step > residual_step_max) residual_step_max = residual(code) / step;
        if (code != nearest && acceptable(code, nearest)) neighbour_hits++;
        if (uniform) begin
            residual_sum += residual(code);
            if (code == nearest) nearest_hits++;
            if (residual(code) <= 0.01) within_1pct++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    real     scale_code0;
    real     scale_code63;
    real     period_nominal [0:63];
    real     period_slow    [0:63];
    real     step_max;
    int      sweep_points;
    int      boundary_points;

    bit      ended;
    realtime duration;
    realtime reference_duration;
    int      reference_code;
    int      restarts;
    realtime t_disturbed;
    int      clean_code;
    real     clean_scale;

    initial begin
        failures       = 0;
        case_count     = 0;
        ref_running    = 1'b1;
        rst_n          = 1'b1;
        start          = 1'b0;
        code_stored    = 6'd21;
        osc_en         = 1'b0;
        probe_en       = 1'b0;
        osc_stuck_high = 1'b0;
        probe_code     = 6'd0;
        temp_c         = TEMP_C;
        vdda           = VDDA;

        // Power-on reset, then the oscillator, whose model holds its clock
        // while the trim code is unknown
        #2 rst_n = 1'b0;
        #50;
        osc_en   = 1'b1;
        probe_en = 1'b1;
        #200;
        rst_n = 1'b1;
        #1500;

        // --------------------------------------------------------------------
        // Trim range of the model
        // --------------------------------------------------------------------

        // The model's period is affine in rc_scale, so two tables give the
        // offset that puts any code, or the midpoint of two, at 4.00 MHz.
        // They only place the points, and each point is judged on its own
        // table.
        for (int point = 0; point < 2; point++) begin
            set_offset(point == 0 ? 1.0 : 1.2);
            characterise();
            for (int code = 0; code < 64; code++)
                if (point == 0) period_nominal[code] = 1.0 / frequency[code];
                else            period_slow[code]    = 1.0 / frequency[code];
        end

        step_max = 0.0;
        for (int code = 0; code < 63; code++)
            if (period_nominal[code] / period_nominal[code + 1] - 1.0 > step_max)
                step_max = period_nominal[code] / period_nominal[code + 1] - 1.0;

        scale_code0  = scale_for(period_nominal[0], period_slow[0]);
        scale_code63 = scale_for(period_nominal[63], period_slow[63]);
        $display("trim range: rc_scale %0.4f (code 0) to %0.4f (code 63)", scale_code0, scale_code63);

        // --------------------------------------------------------------------
        // Process sweep across the trim range
        // --------------------------------------------------------------------

        // 211 intervals, a prime, so the points fall at every phase of the
        // code steps and none sits on an exact tie of the true counts.
        residual_max      = 0.0;
        residual_sum      = 0.0;
        residual_step_max = 0.0;
        nearest_hits      = 0;
        neighbour_hits    = 0;
        within_1pct       = 0;
        sweep_points      = 0;
        boundary_points   = 0;

        case_begin("sweep_nearest_code");
        for (int point = 0; point < SWEEP_POINTS; point++) begin
            trim_point(scale_code0 + (scale_code63 - scale_code0) * point / (SWEEP_POINTS - 1), 1'b1);
            sweep_points++;
        end
        case_end();

        // Offsets at which codes c and c + 1 lie equally far from 1024 counts
        case_begin("boundary_nearest_code");
        for (int code = 0; code < 63; code++) begin
            trim_point(scale_for((period_nominal[code] + period_nominal[code + 1]) / 2.0,
                                 (period_slow[code] + period_slow[code + 1]) / 2.0), 1'b0);
            boundary_points++;
        end
        case_end();

        // --------------------------------------------------------------------
        // Saturation beyond the trim range
        // --------------------------------------------------------------------

        case_begin("saturation_code_0");
        for (int point = 0; point < 2; point++) begin
            real scale;
            scale = scale_code0 * (point == 0 ? 0.97 : 0.85);
            set_offset(scale);
            wait_osc_edges(3);
            run_search(ended, duration);
            check(ended && done && !timed_out, $sformatf("rc_scale %0.4f: search did not end with done", scale));
            check(code_found == 6'd0 && trim == 6'd0, $sformatf("rc_scale %0.4f: code %0d, expected 0", scale, code_found));
            check(out_of_range === 1'b1, $sformatf("rc_scale %0.4f: code 0 beyond the range not flagged", scale));
        end
        case_end();

        case_begin("saturation_code_63");
        for (int point = 0; point < 2; point++) begin
            real scale;
            scale = scale_code63 * (point == 0 ? 1.03 : 1.15);
            set_offset(scale);
            wait_osc_edges(3);
            run_search(ended, duration);
            check(ended && done && !timed_out, $sformatf("rc_scale %0.4f: search did not end with done", scale));
            check(code_found == 6'd63 && trim == 6'd63, $sformatf("rc_scale %0.4f: code %0d, expected 63", scale, code_found));
            check(out_of_range === 1'b1, $sformatf("rc_scale %0.4f: code 63 beyond the range not flagged", scale));
        end
        case_end();

        // --------------------------------------------------------------------
        // Start while busy
        // --------------------------------------------------------------------

        // The offset puts 4.00 MHz a quarter step above a code, so no count
        // of the search lies within the count tolerance of a decision.
        set_offset((scale_code0 + scale_code63) / 2.0);
        characterise();
        clean_code = 0;
        for (int code = 0; code < 63; code++)
            if (frequency[code] <= TARGET_HZ) clean_code = code;
        clean_scale = (scale_code0 + scale_code63) / 2.0 * frequency[clean_code]
                      / (TARGET_HZ * (1.0 - 0.25 * (frequency[clean_code + 1] / frequency[clean_code] - 1.0)));
        set_offset(clean_scale);

        // A restart would add at least one 34-cycle window, so the disturbed
        // search must end within one oscillator period of the undisturbed one.
        case_begin("start_while_busy_ignored");
        fork
            characterise();
            begin
                wait_osc_edges(3);
                run_search(ended, reference_duration);
            end
        join
        reference_code = code_found;
        check(ended && done && reference_code == nearest_code(),
              $sformatf("undisturbed search found %0d, nearest %0d", reference_code, nearest_code()));

        // Pulses stop 2 us before the expected end, so that none is still in
        // the synchroniser when busy falls
        wait_osc_edges(3);
        t_disturbed = $realtime;
        fork
            run_search(ended, duration);
            begin
                restarts = 0;
                #3000;
                while (busy && $realtime - t_disturbed < reference_duration - 2000.0) begin
                    pulse_start();
                    restarts++;
                    #4900;
                end
            end
        join
        check(restarts >= 5, $sformatf("only %0d start pulses during the search", restarts));
        check(ended && done && !timed_out, "disturbed search did not end with done");
        check(code_found == reference_code,
              $sformatf("disturbed search found %0d, undisturbed %0d", code_found, reference_code));
        check(duration - reference_duration < 1.0e9 / frequency[reference_code] + 4.0 * REF_HALF_PERIOD &&
              reference_duration - duration < 1.0e9 / frequency[reference_code] + 4.0 * REF_HALF_PERIOD,
              $sformatf("disturbed search took %0.3f us, undisturbed %0.3f us", duration / 1000.0, reference_duration / 1000.0));
        case_end();

        // --------------------------------------------------------------------
        // Power cycle with the reference stopped
        // --------------------------------------------------------------------

        case_begin("power_cycle_stored_code");
        code_stored = 6'(reference_code ^ 6'b101010);

        // Power loss: the reference and the oscillator stop, and the state
        // behind the outputs goes unknown
        ref_running = 1'b0;
        osc_en      = 1'b0;
        #20;
        force dut.reset_sync  = 'x;
        force dut.busy        = 'x;
        force dut.found_valid = 'x;
        force dut.code_found  = 'x;
        force dut.trial       = 'x;
        force dut.timed_out   = 'x;
        #1;
        release dut.reset_sync;
        release dut.busy;
        release dut.found_valid;
        release dut.code_found;
        release dut.trial;
        release dut.timed_out;
        #100;

        rst_n = 1'b0;
        #1;
        check(trim === code_stored, $sformatf("reset, reference stopped: trim %b, stored %b", trim, code_stored));
        check(done === 1'b0 && busy === 1'b0 && timed_out === 1'b0, "reset, reference stopped: flags not clear");
        osc_en = 1'b1;
        #2000;
        check(trim === code_stored, $sformatf("reset held: trim %b, stored %b", trim, code_stored));

        rst_n = 1'b1;
        #2000;
        check(trim === code_stored, $sformatf("reset released, reference stopped: trim %b, stored %b", trim, code_stored));
        check(done === 1'b0 && busy === 1'b0 && timed_out === 1'b0, "reset released: flags not clear");
        code_stored = ~code_stored;
        #1;
        check(trim === code_stored, $sformatf("stored code changed: trim %b, stored %b", trim, code_stored));

        ref_running = 1'b1;
        #5000;
        check(trim === code_stored && done === 1'b0 && busy === 1'b0,
              $sformatf("reference restarted without start: trim %b, stored %b", trim, code_stored));
        run_search(ended, duration);
        check(ended && done && code_found == reference_code && trim == reference_code,
              $sformatf("search after the power cycle found %0d, expected %0d", code_found, reference_code));
        case_end();

        // --------------------------------------------------------------------
        // Stopped or dead oscillator
        // --------------------------------------------------------------------

        case_begin("dead_oscillator_timeout");
        osc_en = 1'b0;
        #100;
        run_search(ended, duration);
        check(ended, "search with the oscillator off did not end");
        check(timed_out === 1'b1 && done === 1'b0, "oscillator off: timed_out not set or done set");
        check(trim === code_stored, $sformatf("oscillator off: trim %b, stored %b", trim, code_stored));
        check(code_found === 6'd0, $sformatf("oscillator off: code_found %0d left from the last search", code_found));
        check(duration < (TIMEOUT_LIMIT * 2.0 * REF_HALF_PERIOD),
              $sformatf("oscillator off: timeout after %0.3f us", duration / 1000.0));
        case_end();

        case_begin("stuck_high_oscillator_timeout");
        osc_stuck_high = 1'b1;
        #100;
        run_search(ended, duration);
        check(ended && timed_out === 1'b1 && done === 1'b0, "oscillator stuck high: no timeout");
        check(trim === code_stored, $sformatf("oscillator stuck high: trim %b, stored %b", trim, code_stored));
        osc_stuck_high = 1'b0;
        case_end();

        case_begin("oscillator_stops_mid_search");
        osc_en = 1'b1;
        #2000;
        fork
            run_search(ended, duration);
            begin
                #30000;
                osc_en = 1'b0;
            end
        join
        check(ended && timed_out === 1'b1 && done === 1'b0, "oscillator stopped mid-search: no timeout");
        check(trim === code_stored, $sformatf("oscillator stopped mid-search: trim %b, stored %b", trim, code_stored));
        case_end();

        case_begin("good_search_clears_timeout");
        osc_en = 1'b1;
        #2000;
        run_search(ended, duration);
        check(ended && done === 1'b1 && timed_out === 1'b0, "good search after a timeout: done not set or timed_out kept");
        check(code_found == reference_code && trim == code_found,
              $sformatf("good search after a timeout: code %0d, expected %0d", code_found, reference_code));
        case_end();

        // --------------------------------------------------------------------
        // Start held high
        // --------------------------------------------------------------------

        case_begin("start_held_high");
        start = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1 check(busy === 1'b1, "held start did not begin a search");
        wait (!busy);
        #100000;
        check(!busy && done && code_found == reference_code, "held start restarted the search");
        start = 1'b0;
        case_end();

        // A tester that aborts a search by reset with start still high
        case_begin("start_held_through_reset");
        repeat (4) @(posedge clk_ref);
        start = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1 check(busy === 1'b1, "start did not begin a search");
        repeat (200) @(posedge clk_ref);
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        repeat (100) @(posedge clk_ref);
        #1 check(busy === 1'b0 && done === 1'b0 && trim === code_stored,
                 $sformatf("start held through reset began a search: busy %b, trim %0d", busy, trim));
        start = 1'b0;
        case_end();

        // --------------------------------------------------------------------
        // Exact ties in the last comparison
        // --------------------------------------------------------------------

        case_begin("tie_to_lower_code");
        check(ties_seen > 0, "no exact tie met in the sweeps");
        check(tie_misses == 0, $sformatf("%0d ties went to the upper code", tie_misses));
        case_end();

        // --------------------------------------------------------------------
        // Results
        // --------------------------------------------------------------------

        $display("");
        for (int index = 0; index < case_count; index++)
            $display("case %-32s %s", case_names[index], case_failures[index] == 0 ? "pass" : "miss");
        $display("");
        $display("sweep_points          = %0d", sweep_points);
        $display("boundary_points       = %0d", boundary_points);
        $display("nearest_share_pct     = %0.2f", 100.0 * nearest_hits / sweep_points);
        $display("within_1pct_share_pct = %0.2f", 100.0 * within_1pct / sweep_points);
        $display("neighbour_picks       = %0d", neighbour_hits);
        $display("residual_mean_pct     = %0.4f", 100.0 * residual_sum / sweep_points);
        $display("residual_max_pct      = %0.4f", 100.0 * residual_max);
        $display("residual_max_steps    = %0.3f", residual_step_max);
        $display("model_step_max_pct    = %0.4f", 100.0 * step_max);
        $display("ties_seen             = %0d", ties_seen);
        $display("failures              = %0d", failures);
        $finish;
    end

    // Every final comparison whose two counts lie equally far from the
    // target must keep the lower code.
    always @(posedge clk_ref)
        if (dut.window_end && dut.final_step && !dut.stalled &&
            dut.distance_upper == dut.distance_lower) begin
            ties_seen++;
            #1 if (dut.code_found != dut.result) begin
                tie_misses++;
                $display("miss: tie %0d/%0d gave code %0d, lower %0d", dut.count_lower, dut.count_upper,
                         dut.code_found, dut.result);
            end
        end

    // Simulated-time limit, far beyond the longest run
    initial begin
        #50ms;
        $fatal(1, "testbench did not finish within 50 ms of simulated time");
    end

endmodule
