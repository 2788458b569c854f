// ----------------------------------------------------------------------------
// denro_osc.sv  Real-number model of the DENRO oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// The defaults below are the model bench's fit at tt (25 C, 1.8 V) on the
// drawn bias leaves, and the row model_defaults holds them to the whole
// circuit there. The bench fits every parameter again at each corner and
// passes them per instance.
module denro_osc #(
    // ------------------------------------------------------------------------
    // Reference point of the temperature and supply terms
    // ------------------------------------------------------------------------
    parameter real T_NOM_C          = 25.0,
    parameter real V_NOM            = 1.8,

    // ------------------------------------------------------------------------
    // Summed current
    // ------------------------------------------------------------------------
    // I_SUM = I_UNIT_A * (1 + I_TC1*dT + I_TC2*dT^2 + I_TC3*dT^3 + tilt_error*dT) * (1 + I_VC*dV + I_VC2*dV^2)
    //         * (FIXED_UNITS + sum of the selected segments + slope step * (SLOPE - SLOPE_NOMINAL))
    parameter real I_UNIT_A         = 9.61585e-8,
    parameter real I_TC1            = -6.90195e-6,     // 1/K
    parameter real I_TC2            = -1.85316e-6,     // 1/K^2
    parameter real I_TC3            = 1.89629e-9,      // 1/K^3
    parameter real I_VC             = -0.00659939,     // 1/V
    parameter real I_VC2            = -0.00292125,     // 1/V^2
    parameter real FIXED_UNITS      = 65.875,
    parameter real SEGMENT_UNITS_0  = 0.998248,
    parameter real SEGMENT_UNITS_1  = 1.9966,
    parameter real SEGMENT_UNITS_2  = 3.99299,
    parameter real SEGMENT_UNITS_3  = 7.98515,
    parameter real SEGMENT_UNITS_4  = 15.966,
    parameter real SEGMENT_UNITS_5  = 31.9138,

    // Slope trim: each step from code 8 moves a slope unit from CTAT to PTAT
    // and adds SLOPE_S0 + SLOPE_S1*dT + SLOPE_S2*dT^2 fixed units
    parameter real SLOPE_S0         = 8.25373e-3,
    parameter real SLOPE_S1         = 7.25555e-4,      // 1/K
    parameter real SLOPE_S2         = -9.82220e-8,     // 1/K^2
    parameter int  SLOPE_NOMINAL    = 8,

    // ------------------------------------------------------------------------
    // Charge to threshold
    // ------------------------------------------------------------------------
    // K = C_eff * VTH_eff in coulombs, with the threshold's own terms
    // K = K_C * (1 + K_TC1*dT + K_TC2*dT^2 + K_TC3*dT^3) * (1 + K_VC*dV + K_VC2*dV^2)
    //         * (1 - K_HOT*max(0, T - T_HOT_C) - K_COLD*max(0, T_COLD_C - T))
    parameter real K_C              = 1.07812e-12,
    parameter real K_TC1            = -2.81949e-5,     // 1/K
    parameter real K_TC2            = -6.86987e-7,     // 1/K^2
    parameter real K_TC3            = 9.97119e-10,     // 1/K^3
    parameter real K_VC             = 4.09967e-4,      // 1/V
    parameter real K_VC2            = -5.01843e-4,     // 1/V^2

    // Curvature cell: hinge currents sunk from VTH beyond each knee
    parameter real K_HOT            = 1.47620e-4,      // 1/K
    parameter real T_HOT_C          = 67.8,
    parameter real K_COLD           = 1.71579e-4,      // 1/K
    parameter real T_COLD_C         = 15.5,

    // ------------------------------------------------------------------------
    // Comparator and latch delay
    // ------------------------------------------------------------------------
    // t_d = TD_S * (1 + TD_TC1*dT) * (1 + TD_VC*dV + TD_VC2*dV^2), the same at every current
    parameter real TD_S             = 5.18758e-9,
    parameter real TD_TC1           = -4.91522e-5,     // 1/K
    parameter real TD_VC            = -0.159734,       // 1/V
    parameter real TD_VC2           = 0.248196,        // 1/V^2

    // First edge after EN rises
    parameter real START_DELAY_S    = 1.0e-6
) (
    input  logic       EN,
    input  logic [5:0] TRIM,
    input  logic [3:0] SLOPE,
    input  real        temp_c,
    input  real        vdda,
    output logic       CLK_OUT
);

    // ------------------------------------------------------------------------
    // Per-instance errors
    // ------------------------------------------------------------------------

    // Testbenches set these by hierarchical reference to draw a process
    // offset (rc_scale scales R*C) or a mismatch sample. Reals start at 0.0,
    // and rc_scale takes its value before any initial block runs.
    real rc_scale = 1.0;
    real segment_error [0:5];   // fractional weight error of DAC segment k
    real slope_error   [0:3];   // fractional weight error of slope segment k
    real tilt_error = 0.0;      // extra linear temperature term of I_SUM, 1/K
    real half_error    [0:1];   // phase 0 holds CLK_OUT high, phase 1 low

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    // Sums are written out, because as loops they took a quarter of the CPU
    // time of 200 instances under the trim logic in Icarus.
    function automatic real summed_units(input logic [5:0] code);
        return FIXED_UNITS
               + (code[0] ? SEGMENT_UNITS_0 * (1.0 + segment_error[0]) : 0.0)
               + (code[1] ? SEGMENT_UNITS_1 * (1.0 + segment_error[1]) : 0.0)
               + (code[2] ? SEGMENT_UNITS_2 * (1.0 + segment_error[2]) : 0.0)
               + (code[3] ? SEGMENT_UNITS_3 * (1.0 + segment_error[3]) : 0.0)
               + (code[4] ? SEGMENT_UNITS_4 * (1.0 + segment_error[4]) : 0.0)
               + (code[5] ? SEGMENT_UNITS_5 * (1.0 + segment_error[5]) : 0.0);
    endfunction

    // Slope steps from the nominal code, each segment with its own error
    function automatic real slope_steps(input logic [3:0] code);
        return -real'(SLOPE_NOMINAL)
               + (code[0] ? 1.0 * (1.0 + slope_error[0]) : 0.0)
               + (code[1] ? 2.0 * (1.0 + slope_error[1]) : 0.0)
               + (code[2] ? 4.0 * (1.0 + slope_error[2]) : 0.0)
               + (code[3] ? 8.0 * (1.0 + slope_error[3]) : 0.0);
    endfunction

    function automatic real summed_current(input logic [5:0] code, input logic [3:0] slope,
                                           input real t, input real v);
        real dt;
        real dv;
        real step;
        dt = t - T_NOM_C;
        dv = v - V_NOM;
        step = SLOPE_S0 + SLOPE_S1 * dt + SLOPE_S2 * dt * dt;
        return I_UNIT_A * (1.0 + I_TC1 * dt + I_TC2 * dt * dt + I_TC3 * dt * dt * dt + tilt_error * dt)
               * (1.0 + I_VC * dv + I_VC2 * dv * dv) * (summed_units(code) + step * slope_steps(slope));
    endfunction

    function automatic real hinge(input real excess);
        return (excess > 0.0) ? excess : 0.0;
    endfunction

    function automatic real charge_constant(input real t, input real v);
        real dt;
        real dv;
        dt = t - T_NOM_C;
        dv = v - V_NOM;
        return K_C * (1.0 + K_TC1 * dt + K_TC2 * dt * dt + K_TC3 * dt * dt * dt)
               * (1.0 + K_VC * dv + K_VC2 * dv * dv)
               * (1.0 - K_HOT * hinge(t - T_HOT_C) - K_COLD * hinge(T_COLD_C - t));
    endfunction

    function automatic real delay(input real t, input real v);
        real dv;
        dv = v - V_NOM;
        return TD_S * (1.0 + TD_TC1 * (t - T_NOM_C)) * (1.0 + TD_VC * dv + TD_VC2 * dv * dv);
    endfunction

    // Half period of phase p in s
    function automatic real half_period(input int p, input logic [5:0] code, input logic [3:0] slope,
                                        input real t, input real v);
        return rc_scale * charge_constant(t, v) * (1.0 + half_error[p]) / summed_current(code, slope, t, v)
               + delay(t, v);
    endfunction

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // Inputs of the half periods last computed. The half periods are
    // computed again only when one of them has changed, because computing
    // them at every edge took a fifth of the CPU time of 200 instances
    // under the trim logic in Icarus.
    logic [5:0] held_trim;
    logic [3:0] held_slope;
    real        held_temp;
    real        held_vdda;
    real        held_scale;
    real        held_tilt;
    real        held_segment     [0:5];
    real        held_slope_error [0:3];
    real        held_half_error  [0:1];
    real        held_period      [0:1];
    logic       held = 1'b0;

    function automatic real current_half_period(input int p);
        if (!held || TRIM !== held_trim || SLOPE !== held_slope || temp_c != held_temp || vdda != held_vdda
            || rc_scale != held_scale || tilt_error != held_tilt
            || segment_error[0] != held_segment[0] || segment_error[1] != held_segment[1]
            || segment_error[2] != held_segment[2] || segment_error[3] != held_segment[3]
            || segment_error[4] != held_segment[4] || segment_error[5] != held_segment[5]
            || slope_error[0] != held_slope_error[0] || slope_error[1] != held_slope_error[1]
            || slope_error[2] != held_slope_error[2] || slope_error[3] != held_slope_error[3]
            || half_error[0] != held_half_error[0] || half_error[1] != held_half_error[1]) begin
            held_trim  = TRIM;
            held_slope = SLOPE;
            held_temp  = temp_c;
            held_vdda  = vdda;
            held_scale = rc_scale;
            held_tilt  = tilt_error;
            for (int k = 0; k < 6; k++) held_segment[k] = segment_error[k];
            for (int k = 0; k < 4; k++) held_slope_error[k] = slope_error[k];
            for (int k = 0; k < 2; k++) held_half_error[k] = half_error[k];
            for (int k = 0; k < 2; k++) held_period[k] = half_period(k, TRIM, SLOPE, temp_c, vdda);
            held = 1'b1;
        end
        return held_period[p];
    endfunction

    // An unknown trim or slope code has no summed current, so the clock holds its
    // level until the code is known (a stored code still being read at
    // power-up) and then runs on. A two-state simulator never sees an
    // unknown code, and the computed delays keep the default scheduling
    // of Verilator, which allows a zero delay.
    /* verilator lint_off WAITCONST */
    /* verilator lint_off ZERODLY */
    task automatic run_clock;
        #(START_DELAY_S * 1.0e9);
        forever begin
            wait (!$isunknown(TRIM) && !$isunknown(SLOPE));
            CLK_OUT = 1'b1;
            #(current_half_period(0) * 1.0e9);
            wait (!$isunknown(TRIM) && !$isunknown(SLOPE));
            CLK_OUT = 1'b0;
            #(current_half_period(1) * 1.0e9);
        end
    endtask
    /* verilator lint_on ZERODLY */
    /* verilator lint_on WAITCONST */

    // The clock runs in a thread that races the fall of EN, so EN low stops
    // it at once. A block disabled from another process does not compile
    // in Verilator.
    initial CLK_OUT = 1'b0;

    always begin : enable
        wait (EN === 1'b1);
        fork
            run_clock();
            wait (EN !== 1'b1);
        join_any
        disable fork;
        CLK_OUT = 1'b0;
    end

endmodule
