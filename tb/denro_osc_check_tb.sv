// ----------------------------------------------------------------------------
// denro_osc_check_tb.sv  Self-checking testbench of the oscillator model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// Computed delays keep Verilator's default scheduling, which allows a zero delay.
/* verilator lint_off ZERODLY */

module denro_osc_check_tb;

    // ------------------------------------------------------------------------
    // Model parameters
    // ------------------------------------------------------------------------

    // Every term is far from its fitted size, so that each one moves the
    // frequency by well over the tolerance at the points checked below.
    localparam real T_NOM_C        = 25.0;
    localparam real V_NOM          = 1.8;
    localparam real I_UNIT_A       = 90.0e-9;
    localparam real I_TC1          = 4.0e-4;
    localparam real I_TC2          = -2.0e-6;
    localparam real I_TC3          = 3.0e-8;
    localparam real I_VC           = -5.0e-2;
    localparam real I_VC2          = 0.5;
    localparam real FIXED_UNITS    = 65.875;
    localparam real SEGMENT_UNITS_0 = 1.01;
    localparam real SEGMENT_UNITS_1 = 1.98;
    localparam real SEGMENT_UNITS_2 = 4.03;
    localparam real SEGMENT_UNITS_3 = 7.96;
    localparam real SEGMENT_UNITS_4 = 16.05;
    localparam real SEGMENT_UNITS_5 = 31.9;
    localparam real SLOPE_S0       = 0.02;
    localparam real SLOPE_S1       = 1.5e-3;
    localparam real SLOPE_S2       = -4.0e-6;
    localparam real K_C            = 1.1e-12;
    localparam real K_TC1          = 2.0e-4;
    localparam real K_TC2          = -1.0e-6;
    localparam real K_TC3          = -2.0e-8;
    localparam real K_VC           = 4.0e-2;
    localparam real K_VC2          = -0.4;
    localparam real K_HOT          = 1.4e-4;
    localparam real T_HOT_C        = 65.0;
    localparam real K_COLD         = 1.35e-4;
    localparam real T_COLD_C       = 15.0;
    localparam real TD_S           = 5.4e-9;
    localparam real TD_TC1         = 6.0e-4;
    localparam real TD_VC          = -0.27;
    localparam real TD_VC2         = 4.0;
    localparam real START_DELAY_S  = 1.0e-6;

    // ------------------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------------------

    localparam real     FREQUENCY_TOLERANCE = 1.0e-6;     // relative
    localparam realtime EDGE_TOLERANCE      = 0.001ns;
    localparam int      CYCLES              = 4;
    localparam realtime WATCHDOG            = 200us;

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------

    logic       en   = 1'b0;
    logic [5:0] trim = 6'd45;
    logic [3:0] slope = 4'd8;
    real        temp_c = 110.0;
    real        vdda   = 1.68;
    logic       clk;

    denro_osc #(
        .T_NOM_C(T_NOM_C), .V_NOM(V_NOM),
        .I_UNIT_A(I_UNIT_A), .I_TC1(I_TC1), .I_TC2(I_TC2), .I_TC3(I_TC3), .I_VC(I_VC), .I_VC2(I_VC2),
        .FIXED_UNITS(FIXED_UNITS),
        .SEGMENT_UNITS_0(SEGMENT_UNITS_0), .SEGMENT_UNITS_1(SEGMENT_UNITS_1),
        .SEGMENT_UNITS_2(SEGMENT_UNITS_2), .SEGMENT_UNITS_3(SEGMENT_UNITS_3),
        .SEGMENT_UNITS_4(SEGMENT_UNITS_4), .SEGMENT_UNITS_5(SEGMENT_UNITS_5),
        .SLOPE_S0(SLOPE_S0), .SLOPE_S1(SLOPE_S1), .SLOPE_S2(SLOPE_S2),
        .K_C(K_C), .K_TC1(K_TC1), .K_TC2(K_TC2), .K_TC3(K_TC3), .K_VC(K_VC), .K_VC2(K_VC2),
        .K_HOT(K_HOT), .T_HOT_C(T_HOT_C), .K_COLD(K_COLD), .T_COLD_C(T_COLD_C),
        .TD_S(TD_S), .TD_TC1(TD_TC1), .TD_VC(TD_VC), .TD_VC2(TD_VC2),
        .START_DELAY_S(START_DELAY_S)
    ) oscillator (
        .EN      (en),
        .TRIM    (trim),
        .SLOPE   (slope),
        .temp_c  (temp_c),
        .vdda    (vdda),
        .CLK_OUT (clk)
    );

    // ------------------------------------------------------------------------
    // Expected frequency
    // ------------------------------------------------------------------------

    // Errors of the slope segments and the tilt, as set in the instance
    real slope_weight_error [0:3] = '{0.0, 0.0, 0.0, 0.0};
    real tilt                     = 0.0;

    function automatic real expected_hz(input logic [5:0] code, input logic [3:0] slope_code,
                                        input real t, input real v);
        real dt, dv, units, steps, current, charge, delay_s, hot, cold;
        dt = t - T_NOM_C;
        dv = v - V_NOM;
        steps = -8.0;
        for (int k = 0; k < 4; k++)
            steps += slope_code[k] * (2.0 ** k) * (1.0 + slope_weight_error[k]);
        units = FIXED_UNITS + code[0] * SEGMENT_UNITS_0 + code[1] * SEGMENT_UNITS_1 + code[2] * SEGMENT_UNITS_2
                + code[3] * SEGMENT_UNITS_3 + code[4] * SEGMENT_UNITS_4 + code[5] * SEGMENT_UNITS_5
                + (SLOPE_S0 + SLOPE_S1 * dt + SLOPE_S2 * dt ** 2) * steps;
        current = I_UNIT_A * units * (1.0 + I_TC1 * dt + I_TC2 * dt ** 2 + I_TC3 * dt ** 3 + tilt * dt)
                  * (1.0 + I_VC * dv + I_VC2 * dv ** 2);
        hot  = (t > T_HOT_C)  ? t - T_HOT_C  : 0.0;
        cold = (t < T_COLD_C) ? T_COLD_C - t : 0.0;
        charge = K_C * (1.0 + K_TC1 * dt + K_TC2 * dt ** 2 + K_TC3 * dt ** 3) * (1.0 + K_VC * dv + K_VC2 * dv ** 2)
                 * (1.0 - K_HOT * hot - K_COLD * cold);
        delay_s = TD_S * (1.0 + TD_TC1 * dt) * (1.0 + TD_VC * dv + TD_VC2 * dv ** 2);
        return 0.5 / (charge / current + delay_s);
    endfunction

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int      failures = 0;
    int      case_failures;
    int      edges = 0;
    realtime last_rise = 0.0;
    realtime last_fall = 0.0;

    always @(posedge clk) begin
        edges++;
        last_rise = $realtime;
    end

    always @(negedge clk) begin
        edges++;
        last_fall = $realtime;
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("miss: %s (t = %0.3f us)", what, $realtime / 1000.0);
        end
    endtask

    task automatic case_begin;
        case_failures = failures;
    endtask

    task automatic case_end(input string name);
        $display("case %-22s %s", name, (failures == case_failures) ? "pass" : "fail");
    endtask

    function automatic real abs_real(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // Frequency over CYCLES whole cycles, after two cycles at the new setting
    task automatic measure(input logic [5:0] code, input logic [3:0] slope_code, input real t, input real v,
                           output real measured);
        realtime first;
        trim   = code;
        slope  = slope_code;
        temp_c = t;
        vdda   = v;
        repeat (2) @(posedge clk);
        first = $realtime;
        repeat (CYCLES) @(posedge clk);
        measured = CYCLES * 1.0e9 / ($realtime - first);
    endtask

    task automatic check_frequency(input logic [5:0] code, input logic [3:0] slope_code, input real t, input real v);
        real measured, expected;
        measure(code, slope_code, t, v, measured);
        expected = expected_hz(code, slope_code, t, v);
        check(abs_real(measured / expected - 1.0) <= FREQUENCY_TOLERANCE,
              $sformatf("code %0d, slope %0d at %0.1f C and %0.2f V: %0.6f MHz, expected %0.6f MHz",
                        code, slope_code, t, v, measured * 1e-6, expected * 1e-6));
    endtask

    task automatic set_slope_errors(input real segment_0, input real segment_3, input real tilt_per_k);
        slope_weight_error[0] = segment_0;
        slope_weight_error[3] = segment_3;
        tilt = tilt_per_k;
        for (int k = 0; k < 4; k++)
            oscillator.slope_error[k] = slope_weight_error[k];
        oscillator.tilt_error = tilt;
    endtask

    task automatic check_start(input realtime enabled_at);
        @(posedge clk);
        check(abs_real($realtime - enabled_at - START_DELAY_S * 1.0e9) <= EDGE_TOLERANCE,
              $sformatf("first edge %0.4f ns after EN, expected %0.4f ns",
                        $realtime - enabled_at, START_DELAY_S * 1.0e9));
    endtask

    task automatic check_quiet(input realtime span, input logic level, input string what);
        int edges_before;
        edges_before = edges;
        #(span);
        check(edges == edges_before, $sformatf("%s: %0d edges", what, edges - edges_before));
        check(clk === level, $sformatf("%s: CLK_OUT is %b, expected %b", what, clk, level));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    logic    unknown_probe = 1'bx;
    realtime event_time;
    real     hot_nominal, hot_steep, cold_nominal, cold_steep;

    initial begin
        case_begin();
        check_quiet(3us, 1'b0, "EN low from the start");
        case_end("enable_low");

        case_begin();
        en = 1'b1;
        event_time = $realtime;
        check_start(event_time);
        case_end("start_delay");

        // Both hinges, the supply curvature and segments of both sizes
        case_begin();
        check_frequency(6'd45, 4'd8, 110.0, 1.68);
        check_frequency(6'd9, 4'd8, -30.0, 1.95);
        check_frequency(6'd63, 4'd8, 40.0, 1.8);
        case_end("frequency");

        // Slope segments of both sizes, then with weight errors and a tilt
        case_begin();
        check_frequency(6'd32, 4'd13, 110.0, 1.8);
        check_frequency(6'd32, 4'd2, -30.0, 1.8);
        set_slope_errors(0.2, -0.05, 3.0e-5);
        check_frequency(6'd40, 4'd15, 125.0, 1.98);
        check_frequency(6'd40, 4'd1, -40.0, 1.62);
        set_slope_errors(0.0, 0.0, 0.0);
        case_end("slope");

        // A slope code above 8 raises f at 125 C and lowers it at -40 C.
        case_begin();
        measure(6'd32, 4'd8, 125.0, 1.8, hot_nominal);
        measure(6'd32, 4'd12, 125.0, 1.8, hot_steep);
        measure(6'd32, 4'd8, -40.0, 1.8, cold_nominal);
        measure(6'd32, 4'd12, -40.0, 1.8, cold_steep);
        check(hot_steep > hot_nominal, $sformatf("slope 12 at 125 C: %0.6f MHz, slope 8: %0.6f MHz",
                                                 hot_steep * 1e-6, hot_nominal * 1e-6));
        check(cold_steep < cold_nominal, $sformatf("slope 12 at -40 C: %0.6f MHz, slope 8: %0.6f MHz",
                                                   cold_steep * 1e-6, cold_nominal * 1e-6));
        case_end("slope_tilt");

        // EN falls a quarter period into the high phase
        case_begin();
        @(posedge clk);
        #(0.25e9 / expected_hz(trim, slope, temp_c, vdda));
        en = 1'b0;
        event_time = $realtime;
        #(EDGE_TOLERANCE);
        check(clk === 1'b0, "CLK_OUT still high after EN fell");
        check(abs_real(last_fall - event_time) <= EDGE_TOLERANCE,
              $sformatf("CLK_OUT fell %0.4f ns after EN", last_fall - event_time));
        check_quiet(5us, 1'b0, "EN low after running");
        case_end("enable_fall");

        case_begin();
        en = 1'b1;
        event_time = $realtime;
        check_start(event_time);
        check_frequency(6'd9, 4'd8, 70.0, 1.62);
        case_end("re_enable");

        // A two-state simulator cannot hold an unknown code, so the case is
        // reported apart rather than passed.
        if (!$isunknown(unknown_probe)) begin
            $display("case %-22s two-state", "unknown_code");
        end else begin
            case_begin();
            en = 1'b0;
            #1us;
            trim = 6'bx;
            en   = 1'b1;
            check_quiet(START_DELAY_S * 1.0e9 + 3000.0, 1'b0, "unknown code from enable");
            trim = 6'd20;
            event_time = $realtime;
            #(EDGE_TOLERANCE);
            check(abs_real(last_rise - event_time) <= EDGE_TOLERANCE && clk === 1'b1,
                  "CLK_OUT did not rise when the code became known");
            check_frequency(6'd20, 4'd8, 0.0, 1.8);

            @(posedge clk);
            #10;
            slope = 4'bx;
            check_quiet(2us, 1'b1, "slope code unknown while high");
            slope = 4'd8;
            event_time = $realtime;
            #(EDGE_TOLERANCE);
            check(abs_real(last_fall - event_time) <= EDGE_TOLERANCE && clk === 1'b0,
                  "CLK_OUT did not fall when the slope code became known");
            check_frequency(6'd20, 4'd8, 25.0, 1.8);
            case_end("unknown_code");
        end

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $display("miss: watchdog reached");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
