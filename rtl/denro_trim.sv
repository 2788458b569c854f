// ----------------------------------------------------------------------------
// denro_trim.sv  Successive-approximation trim searches for DENRO
// ----------------------------------------------------------------------------

module denro_trim (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        osc_clk,
    input  logic        start,
    input  logic        slope_search,
    input  logic [5:0]  code_stored,
    input  logic [3:0]  slope_stored,
    input  logic [13:0] count_stored,
    output logic [5:0]  trim,
    output logic [3:0]  slope,
    output logic [5:0]  code_found,
    output logic [3:0]  slope_found,
    output logic [13:0] count_found,
    output logic        busy,
    output logic        counting,
    output logic        done,
    output logic        timed_out,
    output logic        out_of_range
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    // The first edge after a code change closes a cycle begun at the old
    // code, so the window opens on the third edge, after two whole cycles.
    localparam int          COUNT_WIDTH   = 14;
    localparam int          EDGE_WIDTH    = 8;
    localparam int          SKIP_EDGES    = 3;
    localparam int          SHORT_EDGES   = 32;
    localparam int          LONG_EDGES    = 256;

    // 32 cycles of 4.00 MHz against 128 MHz
    localparam logic [COUNT_WIDTH-1:0] SHORT_TARGET = COUNT_WIDTH'(1024);
    localparam logic [COUNT_WIDTH-1:0] SHORT_FULL   = COUNT_WIDTH'(4095);
    localparam logic [COUNT_WIDTH-1:0] LONG_FULL    = '1;

    // A result whose nearest count lies more than 1% from the target is
    // flagged: 10 counts from 1024 in the frequency search, which leaves the
    // part outside the specification, and 82 counts (1% of 8192) from
    // count_stored in the slope search, which only a slope beyond the range
    // of SLOPE leaves. A slope search that ends at code 0 or 15 within 82
    // counts is not flagged.
    localparam logic [COUNT_WIDTH-1:0] SHORT_RANGE  = COUNT_WIDTH'(10);
    localparam logic [COUNT_WIDTH-1:0] LONG_RANGE   = COUNT_WIDTH'(82);

    typedef enum logic [1:0] {
        IDLE,
        SKIP,
        MEASURE,
        RESOLVE
    } phase_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // Assertion is asynchronous and clears every flag at once, so trim and
    // slope fall back to the stored codes without a single clk_ref edge.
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
    logic                   slope_mode;    // search begun with slope_search high
    logic [COUNT_WIDTH-1:0] target;
    logic [2:0]             bit_index;
    logic                   final_step;
    logic                   final_upper;   // last comparison measures result + 1
    logic [5:0]             trial;
    logic [5:0]             result;
    logic [EDGE_WIDTH-1:0]  edges;
    logic [COUNT_WIDTH-1:0] ref_count;
    logic [COUNT_WIDTH-1:0] held_distance;
    logic [COUNT_WIDTH-1:0] last_distance;
    logic                   found_valid;

    logic                   long_window;
    logic                   stalled;
    logic                   window_end;
    logic                   keep_bit;
    logic [5:0]             kept_code;
    logic [5:0]             top_code;
    logic [COUNT_WIDTH-1:0] range_counts;
    logic [COUNT_WIDTH-1:0] window_distance;
    logic [COUNT_WIDTH-1:0] distance_lower;
    logic [COUNT_WIDTH-1:0] distance_upper;
    logic [5:0]             nearest_code;
    logic [COUNT_WIDTH-1:0] nearest_distance;

    // The slope search and the count of the chosen code run 256-cycle
    // windows, 8192 counts at 4.00 MHz.
    assign long_window  = slope_mode | counting;
    assign top_code     = slope_mode ? 6'd15 : 6'd63;
    assign range_counts = slope_mode ? LONG_RANGE : SHORT_RANGE;

    // A count that saturates means that the oscillator stopped or never
    // started: 4095 reference cycles (32 us) in a 32-cycle step, a window
    // under 1 MHz or a skip under 94 kHz, and 16383 (128 us) in a 256-cycle
    // step, a window under 2 MHz. The search then ends with timed_out
    // instead of done, and trim and slope keep the stored codes, so a dead
    // part never reads as code 63.
    assign stalled    = (phase != IDLE) && (ref_count == (long_window ? LONG_FULL : SHORT_FULL));
    assign window_end = (phase == MEASURE) && osc_rise &&
                        (edges == (long_window ? EDGE_WIDTH'(LONG_EDGES - 1) : EDGE_WIDTH'(SHORT_EDGES - 1)));

    // A count at or above the target means a slow part, which keeps the bit
    // in both searches: more DAC current, or more PTAT current when hot.
    assign keep_bit  = (ref_count >= target);
    assign kept_code = keep_bit ? trial : (trial & ~(6'b1 << bit_index));

    // The distances of the last two windows are registered, and the nearest
    // code is chosen one reference cycle after the last window closes. With
    // a target from a register, the subtraction and the comparison in one
    // cycle missed setup at the slow corner by 2 ns.
    assign window_distance = keep_bit ? ref_count - target : target - ref_count;

    // Nearest count to the target, tie to the lower code
    assign distance_lower   = final_upper ? held_distance : last_distance;
    assign distance_upper   = final_upper ? last_distance : held_distance;
    assign nearest_code     = (distance_upper < distance_lower) ? result + 1'b1 : result;
    assign nearest_distance = (distance_upper < distance_lower) ? distance_upper : distance_lower;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= IDLE;
            slope_mode    <= 1'b0;
            target        <= SHORT_TARGET;
            bit_index     <= 3'd5;
            final_step    <= 1'b0;
            final_upper   <= 1'b0;
            trial         <= 6'd0;
            result        <= 6'd0;
            edges         <= '0;
            ref_count     <= '0;
            held_distance <= '0;
            last_distance <= '0;
            code_found    <= 6'd0;
            slope_found   <= 4'd0;
            count_found   <= '0;
            busy          <= 1'b0;
            counting      <= 1'b0;
            found_valid   <= 1'b0;
            timed_out     <= 1'b0;
            out_of_range  <= 1'b0;
        end else begin

            // Reference counter, held at its limit by the stall below
            if (phase != IDLE && !stalled)
                ref_count <= ref_count + 1'b1;

            if (phase != IDLE && osc_rise)
                edges <= edges + 1'b1;

            case (phase)

                // slope_search and count_stored are static pins of the tester.
                // They are read here, two reference cycles after start rises,
                // and the count is held so that no long path starts at a pin.
                IDLE: begin
                    if (start_rise) begin
                        phase         <= SKIP;
                        slope_mode    <= slope_search;
                        target        <= slope_search ? count_stored : SHORT_TARGET;
                        bit_index     <= slope_search ? 3'd3 : 3'd5;
                        final_step    <= 1'b0;
                        trial         <= slope_search ? 6'b001000 : 6'b100000;
                        result        <= 6'd0;
                        edges         <= '0;
                        ref_count     <= '0;
                        busy          <= 1'b1;
                        counting      <= 1'b0;
                        found_valid   <= 1'b0;
                        timed_out     <= 1'b0;
                        out_of_range  <= 1'b0;
                        code_found    <= 6'd0;
                        slope_found   <= 4'd0;
                        count_found   <= '0;
                    end
                end

                // Settling after a code change
                SKIP: begin
                    if (stalled) begin
                        phase     <= IDLE;
                        busy      <= 1'b0;
                        counting  <= 1'b0;
                        timed_out <= 1'b1;
                    // Counting from 1 puts exactly 1024, or 8192, on the closing edge at 4.00 MHz
                    end else if (osc_rise && edges == EDGE_WIDTH'(SKIP_EDGES - 1)) begin
                        phase     <= MEASURE;
                        edges     <= '0;
                        ref_count <= COUNT_WIDTH'(1);
                    end
                end

                MEASURE: begin
                    if (stalled) begin
                        phase     <= IDLE;
                        busy      <= 1'b0;
                        counting  <= 1'b0;
                        timed_out <= 1'b1;
                    end else if (window_end) begin
                        edges     <= '0;
                        ref_count <= '0;

                        // Count of the chosen code, the last step of the frequency search
                        if (counting) begin
                            phase       <= IDLE;
                            busy        <= 1'b0;
                            counting    <= 1'b0;
                            found_valid <= 1'b1;
                            count_found <= ref_count;

                        end else if (final_step) begin
                            phase         <= RESOLVE;
                            last_distance <= window_distance;

                        end else if (bit_index != 3'd0) begin
                            phase     <= SKIP;
                            bit_index <= bit_index - 1'b1;
                            trial     <= kept_code | (6'b1 << (bit_index - 1'b1));

                        // Last bit at the top code, which has no upper neighbour. Its
                        // distance is set out of reach, so the top code is kept.
                        end else if (kept_code == top_code) begin
                            phase         <= RESOLVE;
                            final_upper   <= 1'b0;
                            held_distance <= '1;
                            last_distance <= window_distance;
                            result        <= kept_code;

                        // Last bit: one of result and result + 1 is already measured
                        end else begin
                            phase         <= SKIP;
                            final_step    <= 1'b1;
                            final_upper   <= keep_bit;
                            held_distance <= window_distance;
                            result        <= kept_code;
                            trial         <= keep_bit ? kept_code + 1'b1 : kept_code;
                        end
                    end
                end

                // The slope search ends here. The frequency search counts
                // its chosen code, and counting rises with code_found.
                RESOLVE: begin
                    final_step   <= 1'b0;
                    out_of_range <= nearest_distance > range_counts;
                    if (slope_mode) begin
                        phase       <= IDLE;
                        busy        <= 1'b0;
                        found_valid <= 1'b1;
                        slope_found <= nearest_code[3:0];
                    end else begin
                        phase      <= SKIP;
                        counting   <= 1'b1;
                        code_found <= nearest_code;
                        trial      <= nearest_code;
                    end
                end

            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // The stored slope has its MSB inverted, so a blank store reads the
    // nominal code 8. slope_found is a plain code, and the tester inverts
    // its MSB when it stores it.
    logic [3:0] slope_decoded;

    assign slope_decoded = {~slope_stored[3], slope_stored[2:0]};

    // Combinational select, so a part that is only powered and reset drives
    // its stored codes without a running reference clock. Each search moves
    // only its own pins, and the other search's pins keep the stored code.
    assign trim  = (busy & ~slope_mode)        ? trial       :
                   (found_valid & ~slope_mode) ? code_found  :
                                                 code_stored;
    assign slope = (busy & slope_mode)         ? trial[3:0]  :
                   (found_valid & slope_mode)  ? slope_found :
                                                 slope_decoded;
    assign done  = found_valid;

endmodule
