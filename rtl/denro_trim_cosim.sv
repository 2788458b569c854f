// ----------------------------------------------------------------------------
// denro_trim_cosim.sv  Packed-port wrappers of denro_trim for d_cosim
// ----------------------------------------------------------------------------

// vlnggen sorts the ports of the top module, so every signal travels in one
// input vector and one output vector. d_cosim maps the first node of each
// bracketed list to the vector's most significant bit.
//
// ngspice's Verilator shim tests each output bit with (1 << i) on an int, so
// a library built from the stock shim reads dout bits 31 to 38
// (count_found[13:6]) wrong. Every signal that a deck reads lies below bit
// 31, and count_found is whole only from a shim that shifts a 64-bit one.

// ----------------------------------------------------------------------------
// Reference from a pin
// ----------------------------------------------------------------------------
//
//   din    signal          d_cosim input list
//   -----  --------------  ------------------
//   28:15  count_stored    nodes 1 to 14 (bit 13 first)
//   14:11  slope_stored    nodes 15 to 18 (bit 3 first)
//   10     slope_search    node 19
//   9:4    code_stored     nodes 20 to 25 (bit 5 first)
//   3      start           node 26
//   2      osc_clk         node 27
//   1      rst_n           node 28
//   0      clk_ref         node 29
//
//   dout   signal          d_cosim output list
//   -----  --------------  -------------------
//   38:25  count_found     nodes 1 to 14 (bit 13 first)
//   24:21  slope_found     nodes 15 to 18 (bit 3 first)
//   20:17  slope           nodes 19 to 22 (bit 3 first)
//   16     counting        node 23
//   15     out_of_range    node 24
//   14     timed_out       node 25
//   13     done            node 26
//   12     busy            node 27
//   11:6   code_found      nodes 28 to 33 (bit 5 first)
//   5:0    trim            nodes 34 to 39 (bit 5 first)

module denro_trim_cosim (
    input  logic [28:0] din,
    output logic [38:0] dout
);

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

    denro_trim trim_search (
        .clk_ref     (din[0]),
        .rst_n       (din[1]),
        .osc_clk     (din[2]),
        .start       (din[3]),
        .code_stored (din[9:4]),
        .slope_search(din[10]),
        .slope_stored(din[14:11]),
        .count_stored(din[28:15]),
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

    assign dout = {count_found, slope_found, slope, counting,
                   out_of_range, timed_out, done, busy, code_found, trim};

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
//   din    signal          d_cosim input list
//   -----  --------------  ------------------
//   27:14  count_stored    nodes 1 to 14 (bit 13 first)
//   13:10  slope_stored    nodes 15 to 18 (bit 3 first)
//   9      slope_search    node 19
//   8:3    code_stored     nodes 20 to 25 (bit 5 first)
//   2      start           node 26
//   1      osc_clk         node 27
//   0      rst_n           node 28
//
//   dout is the same as for denro_trim_cosim.

module denro_trim_cosim_ref (
    input  logic [27:0] din,
    output logic [38:0] dout
);

    localparam realtime REF_HALF_PERIOD = 3.90625ns;

    logic        clk_ref;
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
        .slope_search(din[9]),
        .slope_stored(din[13:10]),
        .count_stored(din[27:14]),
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

    assign dout = {count_found, slope_found, slope, counting,
                   out_of_range, timed_out, done, busy, code_found, trim};

endmodule
