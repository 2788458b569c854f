// ----------------------------------------------------------------------------
// denro_osc.sv  Real-number model of the DENRO oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// The defaults below come from the model bench at tt (25 C, 1.8 V), on the
// circuits with the curvature cell. The bench fits them again at each corner
// and passes them per instance.
module denro_osc #(
    // ------------------------------------------------------------------------
    // Reference point of the temperature and supply terms
    // ------------------------------------------------------------------------
    parameter real T_NOM_C          = 25.0,
    parameter real V_NOM            = 1.8,

    // ------------------------------------------------------------------------
    // Summed current
    // ------------------------------------------------------------------------
    // I_SUM = I_UNIT_A * (1 + I_TC1*dT + I_TC2*dT^2 + I_TC3*dT^3) * (1 + I_VC*dV + I_VC2*dV^2)
    //         * (FIXED_UNITS + sum of the selected segments)
    parameter real I_UNIT_A         = 9.50242e-8,
    parameter real I_TC1            = 2.56280e-5,      // 1/K
    parameter real I_TC2            = -1.85684e-6,     // 1/K^2
    parameter real I_TC3            = 1.84841e-9,      // 1/K^3
    parameter real I_VC             = -0.0066777,      // 1/V
    parameter real I_VC2            = -0.0028359,      // 1/V^2
    parameter real FIXED_UNITS      = 66.0,
    parameter real SEGMENT_UNITS_0  = 0.99869,
    parameter real SEGMENT_UNITS_1  = 1.9975,
    parameter real SEGMENT_UNITS_2  = 3.9947,
    parameter real SEGMENT_UNITS_3  = 7.9884,
    parameter real SEGMENT_UNITS_4  = 15.973,
    parameter real SEGMENT_UNITS_5  = 31.927,

    // ------------------------------------------------------------------------
    // Charge to threshold
    // ------------------------------------------------------------------------
    // K = C_eff * VTH_eff in coulombs, with the threshold's own terms
    // K = K_C * (1 + K_TC1*dT + K_TC2*dT^2 + K_TC3*dT^3) * (1 + K_VC*dV + K_VC2*dV^2)
    //         * (1 - K_HOT*max(0, T - T_HOT_C) - K_COLD*max(0, T_COLD_C - T))
    parameter real K_C              = 1.08339e-12,
    parameter real K_TC1            = 1.05186e-5,      // 1/K
    parameter real K_TC2            = -6.54276e-7,     // 1/K^2
    parameter real K_TC3            = 7.18740e-10,     // 1/K^3
    parameter real K_VC             = 4.14834e-4,      // 1/V
    parameter real K_VC2            = -4.99337e-4,     // 1/V^2

    // Curvature cell: hinge currents sunk from VTH beyond each knee
    parameter real K_HOT            = 1.42178e-4,      // 1/K
    parameter real T_HOT_C          = 62.9,
    parameter real K_COLD           = 1.75513e-4,      // 1/K
    parameter real T_COLD_C         = 10.5,

    // ------------------------------------------------------------------------
    // Comparator and latch delay
    // ------------------------------------------------------------------------
    // t_d = TD_S * (1 + TD_TC1*dT) * (1 + TD_VC*dV + TD_VC2*dV^2), the same at every current
    parameter real TD_S             = 5.18226e-9,
    parameter real TD_TC1           = -6.03030e-5,     // 1/K
    parameter real TD_VC            = -0.15967,        // 1/V
    parameter real TD_VC2           = 0.25164,         // 1/V^2

    // First edge after EN rises
    parameter real START_DELAY_S    = 1.0e-6
) (
    input  logic       EN,
    input  logic [5:0] TRIM,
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
    real half_error    [0:1];   // phase 0 holds CLK_OUT high, phase 1 low

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    function automatic real segment_units(input int k);
        case (k)
            0:       return SEGMENT_UNITS_0;
            1:       return SEGMENT_UNITS_1;
            2:       return SEGMENT_UNITS_2;
            3:       return SEGMENT_UNITS_3;
            4:       return SEGMENT_UNITS_4;
            default: return SEGMENT_UNITS_5;
        endcase
    endfunction

    function automatic real summed_units(input logic [5:0] code);
        real units;
        units = FIXED_UNITS;
        for (int k = 0; k < 6; k++)
            if (code[k]) units = units + segment_units(k) * (1.0 + segment_error[k]);
        return units;
    endfunction

    function automatic real summed_current(input logic [5:0] code, input real t, input real v);
        real dt;
        real dv;
        dt = t - T_NOM_C;
        dv = v - V_NOM;
        return I_UNIT_A * (1.0 + I_TC1 * dt + I_TC2 * dt * dt + I_TC3 * dt * dt * dt)
               * (1.0 + I_VC * dv + I_VC2 * dv * dv) * summed_units(code);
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
    function automatic real half_period(input int p, input logic [5:0] code, input real t, input real v);
        return rc_scale * charge_constant(t, v) * (1.0 + half_error[p]) / summed_current(code, t, v) + delay(t, v);
    endfunction

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // An unknown trim code has no summed current, so the clock holds its
    // level until the code is known (a stored code still being read at
    // power-up) and then runs on. A two-state simulator never sees an
    // unknown code, and the computed delays keep the default scheduling
    // of Verilator, which allows a zero delay.
    /* verilator lint_off WAITCONST */
    /* verilator lint_off ZERODLY */
    task automatic run_clock;
        #(START_DELAY_S * 1.0e9);
        forever begin
            wait (!$isunknown(TRIM));
            CLK_OUT = 1'b1;
            #(half_period(0, TRIM, temp_c, vdda) * 1.0e9);
            wait (!$isunknown(TRIM));
            CLK_OUT = 1'b0;
            #(half_period(1, TRIM, temp_c, vdda) * 1.0e9);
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
