// ----------------------------------------------------------------------------
// denro_trim_cosim.sv  Packed-port wrappers of denro_trim for d_cosim
// ----------------------------------------------------------------------------

// vlnggen sorts the ports of the top module, so every signal travels in one
// input vector and one output vector. d_cosim maps the first node of each
// bracketed list to the vector's most significant bit.

// ----------------------------------------------------------------------------
// Reference from a pin
// ----------------------------------------------------------------------------
//
//   din   signal          d_cosim input list
//   ----  --------------  ------------------
//   9:4   code_stored     nodes 1 to 6 (bit 5 first)
//   3     start           node 7
//   2     osc_clk         node 8
//   1     rst_n           node 9
//   0     clk_ref         node 10
//
//   dout  signal          d_cosim output list
//   ----  --------------  -------------------
//   15    out_of_range    node 1
//   14    timed_out       node 2
//   13    done            node 3
//   12    busy            node 4
//   11:6  code_found      nodes 5 to 10 (bit 5 first)
//   5:0   trim            nodes 11 to 16 (bit 5 first)

module denro_trim_cosim (
    input  logic [9:0]  din,
    output logic [15:0] dout
);

    logic [5:0] trim;
    logic [5:0] code_found;
    logic       busy;
    logic       done;
    logic       timed_out;
    logic       out_of_range;

    denro_trim trim_search (
        .clk_ref     (din[0]),
        .rst_n       (din[1]),
        .osc_clk     (din[2]),
        .start       (din[3]),
        .code_stored (din[9:4]),
        .trim        (trim),
        .code_found  (code_found),
        .busy        (busy),
        .done        (done),
        .timed_out   (timed_out),
        .out_of_range(out_of_range)
    );

    assign dout = {out_of_range, timed_out, done, busy, code_found, trim};

endmodule

// ----------------------------------------------------------------------------
// Reference generated inside the model
// ----------------------------------------------------------------------------
// Simulation only, built with --timing and a 1 fs time precision. A 128 MHz
// source on the SPICE side puts four breakpoints into every 7.8 ns of the
// whole-circuit transient and costs about four times the CPU time. Here
// clk_ref runs in Verilog time, and only osc_clk and the outputs cross
// between the simulators.
//
//   din   signal          d_cosim input list
//   ----  --------------  ------------------
//   8:3   code_stored     nodes 1 to 6 (bit 5 first)
//   2     start           node 7
//   1     osc_clk         node 8
//   0     rst_n           node 9
//
//   dout is the same as for denro_trim_cosim.

module denro_trim_cosim_ref (
    input  logic [8:0]  din,
    output logic [15:0] dout
);

    localparam realtime REF_HALF_PERIOD = 3.90625ns;

    logic       clk_ref;
    logic [5:0] trim;
    logic [5:0] code_found;
    logic       busy;
    logic       done;
    logic       timed_out;
    logic       out_of_range;

    initial begin
        clk_ref = 1'b0;
        forever #(REF_HALF_PERIOD) clk_ref = ~clk_ref;
    end

    denro_trim trim_search (
        .clk_ref     (clk_ref),
        .rst_n       (din[0]),
        .osc_clk     (din[1]),
        .start       (din[2]),
        .code_stored (din[8:3]),
        .trim        (trim),
        .code_found  (code_found),
        .busy        (busy),
        .done        (done),
        .timed_out   (timed_out),
        .out_of_range(out_of_range)
    );

    assign dout = {out_of_range, timed_out, done, busy, code_found, trim};

endmodule
