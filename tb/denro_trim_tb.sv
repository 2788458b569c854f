// ----------------------------------------------------------------------------
// denro_trim_tb.sv  Self-checking testbench of the trim searches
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
    localparam real     LONG_CYCLES     = 256.0;
    localparam real     TEMP_C          = 25.0;
    localparam real     HOT_C           = 125.0;
    localparam real     VDDA            = 1.8;

    localparam int      SWEEP_POINTS    = 212;
    localparam int      SLOPE_POINTS    = 25;
    localparam real     TILT_SPAN       = 8.0e-5;   // 1/K, either side of 0
    localparam real     LONG_RANGE      = 82.0;     // counts
    localparam int      SEARCH_LIMIT    = 65536;    // reference cycles
    localparam int      TIMEOUT_LIMIT   = 4200;     // reference cycles
    localparam int      LONG_TIMEOUT    = 16600;    // reference cycles
    localparam int      MAX_CASES       = 24;

    // Each count is a whole number of reference periods between two sampled
    // oscillator edges, so it lies within one count of the true ratio. Two
    // counts compared in the last step can therefore swap their order when
    // their true distances from 1024 differ by less than 2 counts. The same
    // holds for the 256-cycle windows.
    localparam real     COUNT_TOLERANCE = 2.0;

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic        clk_ref;
    logic        ref_running;
    logic        rst_n;
    logic        start;
    logic        slope_search;
    logic [5:0]  code_stored;
    logic [3:0]  slope_stored;
    logic [13:0] count_stored;
    logic        osc_en;
    logic        osc_stuck_high;
    logic        osc_out;
    logic        osc_clk;
    logic        probe_en;
    logic [5:0]  probe_code;
    logic [3:0]  probe_slope;
    logic        probe_clk;
    real         temp_c;
    real         vdda;

    logic [5:0]  trim;
    logic [3:0]  slope;
    logic [5:0]  code_found;
    logic [3:0]  slope_found;
    logic [13:0] count_found;
    logic        busy;
    logic        counting;
    logic        done;
    logic        timed_out;
    logic        out_of_range;

    assign osc_clk = osc_stuck_high | osc_out;

    // ------------------------------------------------------------------------
    // Design and models
    // ------------------------------------------------------------------------

    denro_trim dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .osc_clk     (osc_clk),
        .start       (start),
        .slope_search(slope_search),
        .code_stored (code_stored),
        .slope_stored(slope_stored),
        .count_stored(count_stored),
        .trim        (trim),
        .slope       (slope),
        .code_found  (code_found),
        .slope_found (slope_found),
        .count_found (count_found),
        .busy        (busy),
        .counting    (counting),
        .done        (done),
        .timed_out   (timed_out),
        .out_of_range(out_of_range)
    );

    denro_osc oscillator (
        .EN      (osc_en),
        .TRIM    (trim),
        .SLOPE   (slope),
        .temp_c  (temp_c),
        .vdda    (vdda),
        .CLK_OUT (osc_out)
    );

    // Second instance with the same offsets, stepped through every code to
    // tabulate the frequency that the search should find
    denro_osc probe (
        .EN      (probe_en),
        .TRIM    (probe_code),
        .SLOPE   (probe_slope),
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

    real   frequency       [0:63];
    real   slope_frequency [0:15];

    real   residual_max;
    real   residual_sum;
    real   residual_step_max;
    int    nearest_hits;
    int    neighbour_hits;
    int    within_1pct;
    int    ties_seen       = 0;
    int    slope_ties_seen = 0;
    int    tie_misses      = 0;
    real   count_error_max = 0.0;

    int    slope_points             = 0;
    int    slope_nearest_hits       = 0;
    int    slope_within_1step       = 0;
    int    slope_in_range           = 0;
    real   slope_residual_max_steps = 0.0;
    real   slope_residual_max       = 0.0;

    realtime t_counting_rise = -1.0;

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

    task automatic set_tilt(input real tilt);
        oscillator.tilt_error = tilt;
        probe.tilt_error      = tilt;
    endtask

    function automatic logic [3:0] stored_slope_code;
        return {~slope_stored[3], slope_stored[2:0]};
    endfunction

    // A code change reaches the model at its next half period, so the period
    // is read over the third cycle after the change. The probe runs at the
    // stored slope, as the part does in a frequency search.
    task automatic characterise;
        realtime t_rise;
        probe_slope = stored_slope_code();
        for (int code = 0; code < 64; code++) begin
            @(posedge probe_clk);
            probe_code = 6'(code);
            repeat (2) @(posedge probe_clk);
            t_rise = $realtime;
            @(posedge probe_clk);
            frequency[code] = 1.0e9 / ($realtime - t_rise);
        end
    endtask

    // Every slope code at the stored trim code
    task automatic characterise_slope;
        realtime t_rise;
        probe_code = code_stored;
        for (int code = 0; code < 16; code++) begin
            @(posedge probe_clk);
            probe_slope = 4'(code);
            repeat (2) @(posedge probe_clk);
            t_rise = $realtime;
            @(posedge probe_clk);
            slope_frequency[code] = 1.0e9 / ($realtime - t_rise);
        end
    endtask

    function automatic real count_of(input int code);
        return WINDOW_CYCLES * REF_HZ / frequency[code];
    endfunction

    function automatic real long_count_of(input int code);
        return LONG_CYCLES * REF_HZ / frequency[code];
    endfunction

    function automatic real slope_count_of(input int code);
        return LONG_CYCLES * REF_HZ / slope_frequency[code];
    endfunction

    function automatic real slope_distance(input int code, input real target);
        real distance;
        distance = slope_count_of(code) - target;
        return (distance < 0.0) ? -distance : distance;
    endfunction

    // Slope code whose hot count lies nearest to the stored 25 C count
    function automatic int ideal_slope(input real target);
        int best;
        best = 0;
        for (int code = 1; code < 16; code++)
            if (slope_distance(code, target) < slope_distance(best, target)) best = code;
        return best;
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

    // Start a search and wait for busy to fall, within a cycle count. The
    // pins of the other search keep their stored code throughout, and trim
    // keeps code_found while the chosen code is counted.
    task automatic run_search(output bit ended, output realtime duration);
        realtime t_start;
        int      cycles;
        int      held_moves;
        int      count_moves;
        t_start = $realtime;
        pulse_start();
        check(busy === 1'b1 && done === 1'b0 && timed_out === 1'b0, "start pulse did not begin a search");
        cycles      = 0;
        held_moves  = 0;
        count_moves = 0;
        while (busy && cycles < SEARCH_LIMIT) begin
            @(posedge clk_ref);
            cycles++;
            if (slope_search ? (trim !== code_stored) : (slope !== stored_slope_code())) held_moves++;
            if (counting === 1'b1 && trim !== code_found) count_moves++;
        end
        #1;
        ended    = !busy;
        duration = $realtime - t_start;
        check(held_moves == 0, $sformatf("%s search moved the %s pins in %0d reference cycles",
                                         slope_search ? "slope" : "frequency", slope_search ? "trim" : "slope",
                                         held_moves));
        check(count_moves == 0, $sformatf("trim left code_found in %0d reference cycles of the count", count_moves));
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
    // for that offset. Mean and shares are taken over the uniform sweep, and
    // a part trimmed for the slope search is left out of the figures.
    task automatic trim_point(input real scale, input bit uniform, input bit tally);
        bit      ended;
        realtime duration;
        int      code;
        int      nearest;
        real     step;
        real     count_error;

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
        check(counting === 1'b0 && slope === stored_slope_code(),
              $sformatf("rc_scale %0.4f: counting %b, slope %b after done", scale, counting, slope));

        count_error = real'(count_found) - long_count_of(code);
        if (count_error < 0.0) count_error = -count_error;
        check(count_error < COUNT_TOLERANCE,
              $sformatf("rc_scale %0.4f: count_found %0d, %0.2f expected at code %0d",
                        scale, count_found, long_count_of(code), code));
        if (tally) begin
            if (count_error > count_error_max) count_error_max = count_error;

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
        end
    endtask

    // One part trimmed at 25 C and then at the hot insertion, with the stored
    // outputs of the first search fed back as the stored codes of the second.
    // The slope search is judged on the probe's table of the 16 slope codes
    // at the stored trim code.
    task automatic slope_point(input real scale, input real tilt, input bit tally, output int found);
        bit      ended;
        realtime duration;
        int      ideal;
        real     target;
        real     residual_counts;
        real     step_counts;
        real     ideal_distance;
        string   part;

        part = $sformatf("rc_scale %0.4f, tilt %0.2e/K", scale, tilt);

        // 25 C insertion
        temp_c       = TEMP_C;
        slope_search = 1'b0;
        slope_stored = 4'b0000;
        set_tilt(tilt);
        trim_point(scale, 1'b0, 1'b0);

        // Hot insertion
        code_stored  = code_found;
        count_stored = count_found;
        slope_stored = 4'b0000;
        slope_search = 1'b1;
        temp_c       = HOT_C;
        wait_osc_edges(3);
        fork
            characterise_slope();
            run_search(ended, duration);
        join

        found          = slope_found;
        target         = real'(count_stored);
        ideal          = ideal_slope(target);
        ideal_distance = slope_distance(ideal, target);
        check(ended && done && !timed_out, $sformatf("%s: slope search did not end with done", part));
        check(trim === code_stored && slope === slope_found,
              $sformatf("%s: after the slope search trim %0d, slope %0d, stored %0d, found %0d",
                        part, trim, slope, code_stored, slope_found));
        check(found - ideal <= 1 && ideal - found <= 1,
              $sformatf("%s: slope %0d (%0.1f counts), ideal %0d (%0.1f counts), stored count %0d",
                        part, found, slope_count_of(found), ideal, slope_count_of(ideal), count_stored));
        if (ideal_distance > LONG_RANGE + COUNT_TOLERANCE || ideal_distance < LONG_RANGE - COUNT_TOLERANCE)
            check(out_of_range === (ideal_distance > LONG_RANGE),
                  $sformatf("%s: out_of_range %b with the nearest count %0.1f from the stored count",
                            part, out_of_range, ideal_distance));

        if (tally) begin
            slope_points++;
            if (found == ideal) slope_nearest_hits++;
            if (found - ideal <= 1 && ideal - found <= 1) slope_within_1step++;

            // Residual where the stored count lies inside the slope range
            if (target <= slope_count_of(0) && target >= slope_count_of(15)) begin
                slope_in_range++;
                residual_counts = slope_distance(found, target);
                step_counts     = (found < 15) ? slope_count_of(found) - slope_count_of(found + 1)
                                               : slope_count_of(found - 1) - slope_count_of(found);
                if (residual_counts / step_counts > slope_residual_max_steps)
                    slope_residual_max_steps = residual_counts / step_counts;
                if (residual_counts / target > slope_residual_max)
                    slope_residual_max = residual_counts / target;
            end
        end

        slope_search = 1'b0;
        temp_c       = TEMP_C;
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
    int      slope_code;
    real     tilt;
    real     part_scale;

    initial begin
        failures       = 0;
        case_count     = 0;
        ref_running    = 1'b1;
        rst_n          = 1'b1;
        start          = 1'b0;
        slope_search   = 1'b0;
        code_stored    = 6'd21;
        slope_stored   = 4'b0000;
        count_stored   = 14'd8192;
        osc_en         = 1'b0;
        probe_en       = 1'b0;
        osc_stuck_high = 1'b0;
        probe_code     = 6'd0;
        probe_slope    = 4'd8;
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
            trim_point(scale_code0 + (scale_code63 - scale_code0) * point / (SWEEP_POINTS - 1), 1'b1, 1'b1);
            sweep_points++;
        end
        case_end();

        // Offsets at which codes c and c + 1 lie equally far from 1024 counts
        case_begin("boundary_nearest_code");
        for (int code = 0; code < 63; code++) begin
            trim_point(scale_for((period_nominal[code] + period_nominal[code + 1]) / 2.0,
                                 (period_slow[code] + period_slow[code + 1]) / 2.0), 1'b0, 1'b1);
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
        code_stored  = 6'(reference_code ^ 6'b101010);
        slope_stored = 4'b0110;

        // Power loss: the reference and the oscillator stop, and the state
        // behind the outputs goes unknown
        ref_running = 1'b0;
        osc_en      = 1'b0;
        #20;
        force dut.reset_sync  = 'x;
        force dut.busy        = 'x;
        force dut.counting    = 'x;
        force dut.found_valid = 'x;
        force dut.slope_mode  = 'x;
        force dut.code_found  = 'x;
        force dut.slope_found = 'x;
        force dut.count_found = 'x;
        force dut.trial       = 'x;
        force dut.timed_out   = 'x;
        #1;
        release dut.reset_sync;
        release dut.busy;
        release dut.counting;
        release dut.found_valid;
        release dut.slope_mode;
        release dut.code_found;
        release dut.slope_found;
        release dut.count_found;
        release dut.trial;
        release dut.timed_out;
        #100;

        rst_n = 1'b0;
        #1;
        check(trim === code_stored, $sformatf("reset, reference stopped: trim %b, stored %b", trim, code_stored));
        check(slope === 4'b1110, $sformatf("reset, reference stopped: slope %b, stored %b", slope, slope_stored));
        check(done === 1'b0 && busy === 1'b0 && counting === 1'b0 && timed_out === 1'b0,
              "reset, reference stopped: flags not clear");
        osc_en = 1'b1;
        #2000;
        check(trim === code_stored, $sformatf("reset held: trim %b, stored %b", trim, code_stored));
        check(slope === 4'b1110, $sformatf("reset held: slope %b, stored %b", slope, slope_stored));

        rst_n = 1'b1;
        #2000;
        check(trim === code_stored, $sformatf("reset released, reference stopped: trim %b, stored %b", trim, code_stored));
        check(slope === 4'b1110, $sformatf("reset released, reference stopped: slope %b, stored %b", slope, slope_stored));
        check(done === 1'b0 && busy === 1'b0 && counting === 1'b0 && timed_out === 1'b0,
              "reset released: flags not clear");
        code_stored  = ~code_stored;
        slope_stored = ~slope_stored;
        #1;
        check(trim === code_stored, $sformatf("stored code changed: trim %b, stored %b", trim, code_stored));
        check(slope === 4'b0001, $sformatf("stored slope changed: slope %b, stored %b", slope, slope_stored));
        slope_stored = 4'b0000;
        #1;
        check(slope === 4'b1000, $sformatf("blank slope store: slope %b", slope));

        ref_running = 1'b1;
        #5000;
        check(trim === code_stored && slope === 4'b1000 && done === 1'b0 && busy === 1'b0,
              $sformatf("reference restarted without start: trim %b, stored %b, slope %b", trim, code_stored, slope));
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
        // Slope search at the hot insertion
        // --------------------------------------------------------------------

        // Tilts across the span that SLOPE corrects at code 32 and somewhat
        // beyond, each at a process offset of its own, so that the parts
        // spread over the trim codes and the residuals of the 25 C search.
        case_begin("slope_sweep_within_1step");
        for (int point = 0; point < SLOPE_POINTS; point++) begin
            tilt       = TILT_SPAN * (2.0 * point / (SLOPE_POINTS - 1) - 1.0);
            part_scale = scale_code0 + (scale_code63 - scale_code0) * ((point * 11) % SLOPE_POINTS + 0.5) / SLOPE_POINTS;
            slope_point(part_scale, tilt, 1'b1, slope_code);
        end
        case_end();

        // The model's own slope at code 8 needs no change, so the search
        // must stay near 8 wherever the 25 C search left its residual.
        case_begin("slope_nominal_keeps_code_8");
        for (int point = 0; point < 3; point++) begin
            part_scale = scale_code0 + (scale_code63 - scale_code0) * (0.13 + 0.39 * point);
            slope_point(part_scale, 0.0, 1'b0, slope_code);
            check(slope_code >= 7 && slope_code <= 9,
                  $sformatf("rc_scale %0.4f, no tilt: slope code %0d, expected 7 to 9", part_scale, slope_code));
        end
        set_tilt(0.0);
        case_end();

        // Beyond the slope range the search ends at code 0 or 15. It flags
        // out_of_range only where the count still lies more than 82 counts
        // from the stored count.
        case_begin("slope_out_of_range");
        for (int point = 0; point < 4; point++) begin
            tilt = (point == 0) ? -2.5e-4 : (point == 1) ? 2.5e-4 : (point == 2) ? -8.5e-5 : 1.0e-4;
            slope_point(clean_scale, tilt, 1'b0, slope_code);
            check(slope_code == ((point % 2 == 0) ? 15 : 0),
                  $sformatf("tilt %0.2e/K: slope code %0d at the end of the range", tilt, slope_code));
            check(out_of_range === (point < 2),
                  $sformatf("tilt %0.2e/K: out_of_range %b, nearest count %0.1f from the stored count",
                            tilt, out_of_range, slope_distance(slope_code, real'(count_stored))));
        end
        set_tilt(0.0);
        case_end();

        // A blank store reads 8 through reset, and every stored value reads
        // with its MSB inverted
        case_begin("slope_blank_store_code_8");
        slope_stored = 4'b0000;
        rst_n = 1'b0;
        #1;
        check(slope === 4'd8, $sformatf("reset with a blank store: slope %0d", slope));
        for (int stored = 0; stored < 16; stored++) begin
            slope_stored = 4'(stored);
            #1;
            check(slope === (4'(stored) ^ 4'b1000), $sformatf("stored slope %b read as %b", slope_stored, slope));
        end
        slope_stored = 4'b0000;
        #100;
        rst_n = 1'b1;
        #1000;
        check(slope === 4'd8 && done === 1'b0, $sformatf("reset released with a blank store: slope %0d", slope));
        run_search(ended, duration);
        check(ended && done && slope === 4'd8 && slope_found === 4'd0,
              $sformatf("frequency search with a blank store: slope %0d, slope_found %0d", slope, slope_found));
        case_end();

        // --------------------------------------------------------------------
        // Timeouts of the count and of the slope search
        // --------------------------------------------------------------------

        case_begin("count_stops_timeout");
        fork
            run_search(ended, duration);
            begin
                #2000;
                wait (counting === 1'b1 || busy !== 1'b1);
                check(counting === 1'b1, "the frequency search ended without a count");
                #20000;
                osc_en = 1'b0;
            end
        join
        check(ended && timed_out === 1'b1 && done === 1'b0 && counting === 1'b0,
              "oscillator stopped during the count: no timeout");
        check(trim === code_stored && slope === stored_slope_code(),
              $sformatf("oscillator stopped during the count: trim %b, slope %b", trim, slope));
        osc_en = 1'b1;
        #2000;
        case_end();

        case_begin("slope_dead_oscillator_timeout");
        osc_en       = 1'b0;
        slope_search = 1'b1;
        slope_stored = 4'b0101;
        count_stored = 14'd8192;
        temp_c       = HOT_C;
        #100;
        run_search(ended, duration);
        check(ended && timed_out === 1'b1 && done === 1'b0, "slope search, oscillator off: no timeout");
        check(trim === code_stored && slope === 4'b1101 && slope_found === 4'd0,
              $sformatf("slope search, oscillator off: trim %b, slope %b, slope_found %0d", trim, slope, slope_found));
        check(duration < (LONG_TIMEOUT * 2.0 * REF_HALF_PERIOD),
              $sformatf("slope search, oscillator off: timeout after %0.3f us", duration / 1000.0));
        case_end();

        case_begin("oscillator_stops_mid_slope");
        osc_en = 1'b1;
        #2000;
        fork
            run_search(ended, duration);
            begin
                #150000;
                osc_en = 1'b0;
            end
        join
        check(ended && timed_out === 1'b1 && done === 1'b0, "oscillator stopped mid slope search: no timeout");
        check(trim === code_stored && slope === 4'b1101,
              $sformatf("oscillator stopped mid slope search: trim %b, slope %b", trim, slope));
        osc_en       = 1'b1;
        slope_search = 1'b0;
        slope_stored = 4'b0000;
        temp_c       = TEMP_C;
        #2000;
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
        $display("sweep_points                 = %0d", sweep_points);
        $display("boundary_points              = %0d", boundary_points);
        $display("nearest_share_pct            = %0.2f", 100.0 * nearest_hits / sweep_points);
        $display("within_1pct_share_pct        = %0.2f", 100.0 * within_1pct / sweep_points);
        $display("neighbour_picks              = %0d", neighbour_hits);
        $display("residual_mean_pct            = %0.4f", 100.0 * residual_sum / sweep_points);
        $display("residual_max_pct             = %0.4f", 100.0 * residual_max);
        $display("residual_max_steps           = %0.3f", residual_step_max);
        $display("model_step_max_pct           = %0.4f", 100.0 * step_max);
        $display("ties_seen                    = %0d", ties_seen);
        $display("count_error_max              = %0.3f", count_error_max);
        $display("slope_points                 = %0d", slope_points);
        $display("slope_in_range_points        = %0d", slope_in_range);
        $display("slope_nearest_share_pct      = %0.2f", 100.0 * slope_nearest_hits / slope_points);
        $display("slope_within_1step_share_pct = %0.2f", 100.0 * slope_within_1step / slope_points);
        $display("slope_residual_max_steps     = %0.3f", slope_residual_max_steps);
        $display("slope_residual_max_pct       = %0.4f", 100.0 * slope_residual_max);
        $display("slope_ties_seen              = %0d", slope_ties_seen);
        $display("failures                     = %0d", failures);
        $finish;
    end

    // Every final comparison whose two counts lie equally far from the
    // target must keep the lower code.
    always @(posedge clk_ref)
        if (dut.phase == dut.RESOLVE && dut.distance_upper == dut.distance_lower) begin
            if (dut.slope_mode) slope_ties_seen++;
            else                ties_seen++;
            #1 if ((dut.slope_mode ? 6'(dut.slope_found) : dut.code_found) != dut.result) begin
                tie_misses++;
                $display("miss: tie at %0d counts from the target gave code %0d, lower %0d", dut.distance_lower,
                         dut.slope_mode ? 6'(dut.slope_found) : dut.code_found, dut.result);
            end
        end

    // code_found changes in a frequency search only on the clk_ref edge
    // that raises counting, and trim drives it from there on.
    always @(posedge counting) begin
        t_counting_rise = $realtime;
        #1 check(trim === code_found, $sformatf("counting rose with trim %0d, code_found %0d", trim, code_found));
    end

    always @(code_found) begin : code_change
        realtime t_change;
        t_change = $realtime;
        #1 if (busy === 1'b1 && dut.slope_mode === 1'b0 && code_found !== 6'd0)
            check(t_change == t_counting_rise, $sformatf("code_found became %0d without counting rising", code_found));
    end

    // Simulated-time limit, far beyond the longest run
    initial begin
        #200ms;
        $fatal(1, "testbench did not finish within 200 ms of simulated time");
    end

endmodule
