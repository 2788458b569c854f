// ----------------------------------------------------------------------------
// denro_trim.sv  Successive-approximation trim search for DENRO
// ----------------------------------------------------------------------------

module denro_trim (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       osc_clk,
    input  logic       start,
    input  logic [5:0] code_stored,
    output logic [5:0] trim,
    output logic [5:0] code_found,
    output logic       busy,
    output logic       done,
    output logic       timed_out,
    output logic       out_of_range
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    // The first edge after a code change closes a cycle begun at the old
    // code, so the window opens on the third edge, after two whole cycles.
    localparam int          COUNT_WIDTH   = 12;
    localparam int          SKIP_EDGES    = 3;
    localparam int          WINDOW_EDGES  = 32;

    // 32 cycles of 4.00 MHz against 128 MHz
    localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT = COUNT_WIDTH'(1024);
    localparam logic [COUNT_WIDTH-1:0] COUNT_FULL   = '1;

    // A result whose count lies more than 10 counts (1%) from the target
    // cannot be trimmed into the specification and is flagged.
    localparam logic [COUNT_WIDTH-1:0] RANGE_COUNTS = COUNT_WIDTH'(10);

    typedef enum logic [1:0] {
        IDLE,
        SKIP,
        MEASURE
    } phase_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // Assertion is asynchronous and clears every flag at once, so trim falls
    // back to code_stored without a single clk_ref edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Input synchronisers and edge detection
    // ------------------------------------------------------------------------

    logic [1:0] osc_sync;
    logic       osc_last;
    logic [1:0] start_sync;
    logic       start_last;
    logic       osc_rise;
    logic       start_rise;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            osc_sync   <= 2'b00;
            osc_last   <= 1'b0;
            // Start reads as high through reset, so a start held high at
            // release is not taken as a new request.
            start_sync <= 2'b11;
            start_last <= 1'b1;
        end else begin
            osc_sync   <= {osc_sync[0], osc_clk};
            osc_last   <= osc_sync[1];
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end
    end

    assign osc_rise   = osc_sync[1] & ~osc_last;
    assign start_rise = start_sync[1] & ~start_last;

    // ------------------------------------------------------------------------
    // Search state
    // ------------------------------------------------------------------------

    phase_t                 phase;
    logic [2:0]             bit_index;
    logic                   final_step;
    logic                   final_upper;   // last comparison measures result + 1
    logic [5:0]             trial;
    logic [5:0]             result;
    logic [5:0]             edges;
    logic [COUNT_WIDTH-1:0] ref_count;
    logic [COUNT_WIDTH-1:0] held_count;
    logic                   found_valid;

    logic                   stalled;
    logic                   window_end;
    logic                   keep_bit;
    logic [5:0]             kept_code;
    logic [COUNT_WIDTH-1:0] count_lower;
    logic [COUNT_WIDTH-1:0] count_upper;
    logic [COUNT_WIDTH-1:0] distance_lower;
    logic [COUNT_WIDTH-1:0] distance_upper;

    // A count that saturates (4095 reference cycles, 32 us) means that the
    // oscillator stopped or never started: a measurement window runs under
    // 1 MHz, or a settling skip under 94 kHz. The search then ends with
    // timed_out instead of done, and trim keeps code_stored, so a dead part
    // never reads as code 63.
    assign stalled    = (phase != IDLE) && (ref_count == COUNT_FULL);
    assign window_end = (phase == MEASURE) && osc_rise && (edges == 6'(WINDOW_EDGES - 1));

    assign keep_bit  = (ref_count >= TARGET_COUNT);
    assign kept_code = keep_bit ? trial : (trial & ~(6'b1 << bit_index));

    // Nearest count to the target, tie to the lower code
    assign count_lower    = final_upper ? held_count : ref_count;
    assign count_upper    = final_upper ? ref_count  : held_count;
    assign distance_lower = (count_lower >= TARGET_COUNT) ? count_lower - TARGET_COUNT
                                                          : TARGET_COUNT - count_lower;
    assign distance_upper = (count_upper >= TARGET_COUNT) ? count_upper - TARGET_COUNT
                                                          : TARGET_COUNT - count_upper;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= IDLE;
            bit_index    <= 3'd5;
            final_step   <= 1'b0;
            final_upper  <= 1'b0;
            trial        <= 6'd0;
            result       <= 6'd0;
            edges        <= 6'd0;
            ref_count    <= '0;
            held_count   <= '0;
            code_found   <= 6'd0;
            busy         <= 1'b0;
            found_valid  <= 1'b0;
            timed_out    <= 1'b0;
            out_of_range <= 1'b0;
        end else begin

            // Reference counter, saturating
            if (phase != IDLE && ref_count != COUNT_FULL)
                ref_count <= ref_count + 1'b1;

            if (phase != IDLE && osc_rise)
                edges <= edges + 1'b1;

            case (phase)

                IDLE: begin
                    if (start_rise) begin
                        phase        <= SKIP;
                        bit_index    <= 3'd5;
                        final_step   <= 1'b0;
                        trial        <= 6'b100000;
                        result       <= 6'd0;
                        edges        <= 6'd0;
                        ref_count    <= '0;
                        busy         <= 1'b1;
                        found_valid  <= 1'b0;
                        timed_out    <= 1'b0;
                        out_of_range <= 1'b0;
                        code_found   <= 6'd0;
                    end
                end

                // Settling after a code change
                SKIP: begin
                    if (stalled) begin
                        phase     <= IDLE;
                        busy      <= 1'b0;
                        timed_out <= 1'b1;
                    // Counting from 1 puts exactly 1024 on the closing edge at 4.00 MHz
                    end else if (osc_rise && edges == 6'(SKIP_EDGES - 1)) begin
                        phase     <= MEASURE;
                        edges     <= 6'd0;
                        ref_count <= COUNT_WIDTH'(1);
                    end
                end

                MEASURE: begin
                    if (stalled) begin
                        phase     <= IDLE;
                        busy      <= 1'b0;
                        timed_out <= 1'b1;
                    end else if (window_end) begin
                        edges     <= 6'd0;
                        ref_count <= '0;

                        if (final_step) begin
                            phase        <= IDLE;
                            busy         <= 1'b0;
                            found_valid  <= 1'b1;
                            code_found   <= (distance_upper < distance_lower) ? result + 1'b1 : result;
                            out_of_range <= ((distance_upper < distance_lower) ? distance_upper
                                                                                : distance_lower) > RANGE_COUNTS;

                        end else if (bit_index != 3'd0) begin
                            phase     <= SKIP;
                            bit_index <= bit_index - 1'b1;
                            trial     <= kept_code | (6'b1 << (bit_index - 1'b1));

                        // Last bit: one of result and result + 1 is already measured
                        end else if (kept_code == 6'd63) begin
                            phase        <= IDLE;
                            busy         <= 1'b0;
                            found_valid  <= 1'b1;
                            code_found   <= kept_code;
                            out_of_range <= (ref_count - TARGET_COUNT) > RANGE_COUNTS;
                        end else begin
                            phase       <= SKIP;
                            final_step  <= 1'b1;
                            final_upper <= keep_bit;
                            held_count  <= ref_count;
                            result      <= kept_code;
                            trial       <= keep_bit ? kept_code + 1'b1 : kept_code;
                        end
                    end
                end

                default: phase <= IDLE;

            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // Combinational select, so a part that is only powered and reset drives
    // its stored code without a running reference clock.
    assign trim = busy        ? trial      :
                  found_valid ? code_found :
                                code_stored;
    assign done = found_valid;

endmodule
