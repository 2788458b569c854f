// ----------------------------------------------------------------------------
// denro_osc.sv  Real-number model of the DENRO oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// The defaults below come from the model bench at tt (25 C, 1.8 V). The
// bench fits them again at each corner and passes them per instance.
module denro_osc #(
    // ------------------------------------------------------------------------
    // Reference point of the temperature and supply terms
    // ------------------------------------------------------------------------
    parameter real T_NOM_C          = 25.0,
    parameter real V_NOM            = 1.8,

    // ------------------------------------------------------------------------
    // Summed current
    // ------------------------------------------------------------------------
    // I_SUM = I_UNIT(T, V) * (FIXED_UNITS + sum of the selected segments)
    parameter real I_UNIT_A         = 95.024e-9,
    parameter real I_TC1            = 3.7136e-5,     // 1/K
    parameter real I_TC2            = -1.7860e-6,    // 1/K^2
    parameter real I_VC             = -6.6777e-3,    // 1/V
    parameter real FIXED_UNITS      = 66.0,
    parameter real SEGMENT_UNITS_0  = 0.99880,
    parameter real SEGMENT_UNITS_1  = 1.99749,
    parameter real SEGMENT_UNITS_2  = 3.99476,
    parameter real SEGMENT_UNITS_3  = 7.98837,
    parameter real SEGMENT_UNITS_4  = 15.9726,
    parameter real SEGMENT_UNITS_5  = 31.9273,

    // ------------------------------------------------------------------------
    // Charge to threshold
    // ------------------------------------------------------------------------
    // K = C_eff * VTH_eff in coulombs, with the threshold's own terms
    parameter real K_C              = 1.08133e-12,
    parameter real K_TC1            = 1.4632e-5,     // 1/K
    parameter real K_TC2            = -5.6696e-7,    // 1/K^2
    parameter real K_VC             = 4.1483e-4,     // 1/V

    // ------------------------------------------------------------------------
    // Comparator and latch delay
    // ------------------------------------------------------------------------
    // t_d = TD_S * (1 + TD_TC1 * dT) * (1 + TD_VC * dV), the same at every current
    parameter real TD_S             = 5.3937e-9,
    parameter real TD_TC1           = 6.2083e-5,     // 1/K
    parameter real TD_VC            = -2.7104e-1,    // 1/V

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
        return I_UNIT_A * (1.0 + I_TC1 * dt + I_TC2 * dt * dt) * (1.0 + I_VC * dv) * summed_units(code);
    endfunction

    function automatic real charge_constant(input real t, input real v);
        real dt;
        real dv;
        dt = t - T_NOM_C;
        dv = v - V_NOM;
        return K_C * (1.0 + K_TC1 * dt + K_TC2 * dt * dt) * (1.0 + K_VC * dv);
    endfunction

    function automatic real delay(input real t, input real v);
        return TD_S * (1.0 + TD_TC1 * (t - T_NOM_C)) * (1.0 + TD_VC * (v - V_NOM));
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
    // power-up) and then runs on.
    initial CLK_OUT = 1'b0;

    always @(posedge EN) begin : running
        CLK_OUT = 1'b0;
        #(START_DELAY_S * 1.0e9);
        forever begin
            wait (!$isunknown(TRIM));
            CLK_OUT = 1'b1;
            #(half_period(0, TRIM, temp_c, vdda) * 1.0e9);
            wait (!$isunknown(TRIM));
            CLK_OUT = 1'b0;
            #(half_period(1, TRIM, temp_c, vdda) * 1.0e9);
        end
    end

    always @(negedge EN) begin
        disable running;
        CLK_OUT = 1'b0;
    end

endmodule
