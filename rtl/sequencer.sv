// Start-up and calibration sequencer

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        override_enable,
    input  logic [2:0]  override_band,
    input  logic        ref_lost,        // one cycle for each loss the watchdog flagged

    // Window counter
    output logic        window_run,
    output logic        window_long,
    output logic        window_paired,
    input  logic        window_done,
    input  logic        window_unstable,
    input  logic [11:0] window_count,

    input  logic        locked,
    output logic        loop_closed,
    output logic        trim_start,
    input  logic        trim_done,
    output logic        clear_request,
    output logic        running,
    output logic        hold,            // from a loss of the reference in lock until lock returns
    input  logic        hold_ready,      // the selector holds a depth of at least 1

    // Loop controls
    output logic [2:0]  band,
    output logic [1:0]  pump_code,
    output logic        pump_en,
    output logic        preset,
    output logic [4:0]  preset_code,
    output logic        selector_run,
    output logic        cal_fail
);

    // Ladder taps lie at vdda (24 + code) / 76, so code 14 is vmid and code 18 is the
    // second point, 4 / 76 of the supply above it.
    localparam logic [4:0]  VMID_CODE      = 5'd14;
    localparam logic [4:0]  VMID_HIGH_CODE = 5'd18;
    localparam logic [4:0]  TOP_CODE       = 5'd30;
    localparam logic [2:0]  START_BAND     = 3'd4;
    localparam logic [10:0] BIAS_CYCLES    = 11'd100;
    localparam logic [10:0] BAND_SETTLE    = 11'd32;
    localparam logic [10:0] CLEAR_CYCLES   = 11'd4;

    // After a holdover the loop closes once the selector holds a depth of at least 1, and no
    // sooner than a depth load takes (nine cycles)
    localparam logic [10:0] HOLD_CYCLES    = 11'd16;

    // The ladder drives vctrl through its own resistance and R1 into C1, so every new tap
    // gets 20 us before a count and before the loop closes.
    localparam logic [10:0] PRESET_SETTLE  = 11'd1024;

    // Accept 400 MHz within 12.5% at vmid, over 256 fb edges, with a count of margin so
    // that the window's own error of one never refuses a band inside the range.
    localparam logic [11:0] COUNT_LOCK     = 12'd256;
    localparam logic [11:0] COUNT_FASTEST  = 12'd227;
    localparam logic [11:0] COUNT_SLOWEST  = 12'd293;
    localparam logic [11:0] LONG_LIMIT     = 12'd2047;
    localparam logic [11:0] COUNT_TARGET   = 12'd1024;

    // A gain step of 1,024 counts or more is far outside any ring.
    localparam logic [11:0] STEP_LIMIT     = 12'd1024;

    // Counts beyond the first two points, enough to walk a flat tuning curve to the end
    // of the ladder
    localparam logic [1:0]  REFINE_LIMIT   = 2'd3;

    // Kvco thresholds are held as 2^28 (count difference) / (count product * taps), which is
    // Kvco in MHz/V times 15.52 for taps of 1.8 V / 76. Each sits where the gain target of
    // 4,500 uA*MHz/V falls at the geometric middle of two pump codes (10, 13, 17, 22 uA).
    localparam logic [37:0] KVCO_CODE0     = 38'd6126;
    localparam logic [37:0] KVCO_CODE1     = 38'd4698;
    localparam logic [37:0] KVCO_CODE2     = 38'd3612;

    typedef enum logic [4:0] {
        BIAS, SETTLE, BAND_MEASURE, BAND_DECIDE, GAIN_MEASURE, GAIN_CHECK, SPAN_MULTIPLY,
        GAIN_MULTIPLY, GAIN_DIVIDE, PRESET_MULTIPLY, PRESET_DIVIDE, REFINE_MEASURE,
        NEIGHBOUR_MEASURE, CLOSE, LOCK_WAIT, TRIM, CLEAR, RUN, HOLDOVER, FAIL
    } state_t;

    state_t      state;
    state_t      after_settle;
    logic [10:0] wait_count;

    logic        moving;
    logic        moving_up;
    logic [2:0]  last_band;
    logic [11:0] last_count;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic        high_point;

    logic        slow;
    logic [11:0] error_now;
    logic [11:0] error_last;
    logic        inside_now;
    logic        inside_last;
    logic [2:0]  best_band;
    logic [11:0] best_count;
    logic        decided;

    // Two points of the tuning curve, by tap and count
    logic [4:0]  point_code;
    logic [11:0] point_count;
    logic [4:0]  other_code;
    logic [11:0] other_count;
    logic [1:0]  refines;
    logic        count_again;
    logic        usable;

    // Band, pump code and tap kept while the neighbouring band is tried
    logic        neighbour_tried;
    logic [2:0]  kept_band;
    logic [1:0]  kept_pump_code;
    logic [4:0]  kept_code;

    logic [11:0] gain_step;
    logic        point_slow;
    logic        other_above;
    logic        other_faster;
    logic [11:0] deviation;
    logic [11:0] point_step;
    logic [4:0]  span;
    logic        move_up;
    logic [4:0]  moved_code;
    logic        saturated;
    logic        neighbour_up;
    logic        has_neighbour;
    logic [11:0] multiplier;
    logic [15:0] multiplicand;
    logic [27:0] addend;
    logic        multiply_start;
    logic        multiply_done;
    logic [27:0] product;
    logic [15:0] span_product;
    logic [37:0] numerator;
    logic [37:0] denominator;
    logic        divide_start;
    logic        divide_done;
    logic [37:0] quotient;

    // Step up for a slow ring
    assign slow = window_count > COUNT_LOCK;

    // Pick the nearer of the last two bands, but a band inside the accepted window always
    // wins over one outside it
    assign error_now   = slow ? window_count - COUNT_LOCK : COUNT_LOCK - window_count;
    assign error_last  = last_count > COUNT_LOCK ? last_count - COUNT_LOCK : COUNT_LOCK - last_count;
    assign inside_now  = window_count >= COUNT_FASTEST && window_count <= COUNT_SLOWEST;
    assign inside_last = last_count >= COUNT_FASTEST && last_count <= COUNT_SLOWEST;

    always_comb begin
        decided    = 1'b0;
        best_band  = band;
        best_count = window_count;
        if (override_enable || window_count == COUNT_LOCK) begin
            decided = 1'b1;
        end else if (moving && slow != moving_up) begin
            decided = 1'b1;
            if (inside_last != inside_now ? inside_last : error_last < error_now) begin
                best_band  = last_band;
                best_count = last_count;
            end
        end else if ((slow && band == 3'd7) || (!slow && band == 3'd0)) begin
            decided = 1'b1;
        end
    end

    assign gain_step = count_low - count_high;

    // Interpolate the tap of 400 MHz from the point towards the other one, in taps:
    // span (point_count - 1024) other_count / (1024 (point_count - other_count)),
    // with f = 409,600 / count MHz over 1,024 fb edges
    assign point_slow   = point_count >= COUNT_TARGET;
    assign other_above  = other_code >= point_code;
    assign other_faster = point_count >= other_count;
    assign deviation    = point_slow ? point_count - COUNT_TARGET : COUNT_TARGET - point_count;
    assign point_step   = other_faster ? point_count - other_count : other_count - point_count;
    assign span         = other_above ? other_code - point_code : point_code - other_code;
    assign move_up      = point_slow ^ other_above ^ other_faster;

    // A third count is used only if the ring still speeds up with the tap
    assign usable = window_count < LONG_LIMIT && window_count != other_count
                    && (other_above ? window_count > other_count : window_count < other_count)
                    && (other_above ? window_count - other_count : other_count - window_count) < STEP_LIMIT;

    always_comb begin
        multiplier   = deviation;
        multiplicand = span_product;
        addend       = {7'd0, point_step, 9'd0};
        numerator    = {10'd0, product};
        denominator  = {16'd0, point_step, 10'd0};
        case (state)
            SPAN_MULTIPLY: begin
                multiplier   = {7'd0, span};
                multiplicand = {4'd0, other_count};
                addend       = '0;
            end
            GAIN_MULTIPLY, GAIN_DIVIDE: begin
                multiplier   = point_count;
                addend       = '0;
                numerator    = {point_step[9:0], 28'd0};
                denominator  = {10'd0, product};
            end
            default: ;
        endcase
    end

    // Saturate the interpolated tap to the ladder, never wrapping
    always_comb begin
        saturated = 1'b0;
        if (move_up) begin
            saturated  = quotient > 38'(TOP_CODE - point_code);
            moved_code = saturated ? TOP_CODE : point_code + quotient[4:0];
        end else begin
            saturated  = quotient > 38'(point_code);
            moved_code = saturated ? 5'd0 : point_code - quotient[4:0];
        end
    end

    // Count again at a tap outside the first two points, or beyond the last counted tap
    always_comb begin
        if (refines == 0)
            count_again = moved_code < VMID_CODE || moved_code > VMID_HIGH_CODE;
        else
            count_again = refines != REFINE_LIMIT
                          && (other_above ? moved_code < point_code : moved_code > point_code);
    end

    // A tap beyond the top of the ladder asks for a faster band
    assign neighbour_up  = moved_code == TOP_CODE;
    assign has_neighbour = neighbour_up ? band != 3'd7 : band != 3'd0;

    serial_multiplier #(.A_WIDTH(12), .B_WIDTH(16), .WIDTH(28)) multiply (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (multiply_start),
        .multiplier   (multiplier),
        .multiplicand (multiplicand),
        .addend       (addend),
        .done         (multiply_done),
        .product      (product)
    );

    serial_divider #(.WIDTH(38)) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    assign window_run    = state == BAND_MEASURE || state == GAIN_MEASURE || state == REFINE_MEASURE
                           || state == NEIGHBOUR_MEASURE || loop_closed;
    assign window_long   = state == GAIN_MEASURE || state == REFINE_MEASURE;
    assign window_paired = !loop_closed;
    assign loop_closed   = state == LOCK_WAIT || state == TRIM || state == CLEAR || state == RUN;
    assign trim_start    = state == LOCK_WAIT && locked && !selector_run;
    assign clear_request = state == CLEAR && wait_count == CLEAR_CYCLES;
    assign running       = selector_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= BIAS;
            after_settle    <= BAND_MEASURE;
            wait_count      <= BIAS_CYCLES;
            moving          <= 1'b0;
            moving_up       <= 1'b0;
            last_band       <= START_BAND;
            last_count      <= '0;
            count_low       <= '0;
            count_high      <= '0;
            high_point      <= 1'b0;
            point_code      <= VMID_CODE;
            point_count     <= '0;
            other_code      <= VMID_HIGH_CODE;
            other_count     <= '0;
            refines         <= '0;
            neighbour_tried <= 1'b0;
            kept_band       <= START_BAND;
            kept_pump_code  <= 2'd1;
            kept_code       <= VMID_CODE;
            span_product    <= '0;
            multiply_start  <= 1'b0;
            divide_start    <= 1'b0;
            band            <= START_BAND;
            pump_code       <= 2'd1;
            pump_en         <= 1'b0;
            preset          <= 1'b1;
            preset_code     <= VMID_CODE;
            selector_run    <= 1'b0;
            cal_fail        <= 1'b0;
            hold            <= 1'b0;
        end else if (restart) begin
            state           <= BIAS;
            wait_count      <= BIAS_CYCLES;
            moving          <= 1'b0;
            neighbour_tried <= 1'b0;
            band            <= override_enable ? override_band : START_BAND;
            pump_en         <= 1'b0;
            preset          <= 1'b1;
            preset_code     <= VMID_CODE;
            selector_run    <= 1'b0;
            cal_fail        <= 1'b0;
            hold            <= 1'b0;
        end else if (ref_lost && (state == CLOSE || loop_closed || state == HOLDOVER)) begin
            // Stop the pump and leave the preset open, so C1 keeps the last lock point. The
            // stored tap is stale once the die has warmed since the calibration.
            state      <= HOLDOVER;
            wait_count <= HOLD_CYCLES;
            pump_en    <= 1'b0;
            preset     <= 1'b0;
            hold       <= 1'b1;
        end else begin
            multiply_start <= 1'b0;
            divide_start   <= 1'b0;
            case (state)
                // Wait for the bias, then for vctrl to settle at vmid
                BIAS: begin
                    if (override_enable) band <= override_band;
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 11'd1;
                    end else begin
                        state        <= SETTLE;
                        after_settle <= BAND_MEASURE;
                        wait_count   <= PRESET_SETTLE;
                    end
                end

                SETTLE: begin
                    if (wait_count != 0) wait_count <= wait_count - 11'd1;
                    else                 state <= after_settle;
                end

                BAND_MEASURE: begin
                    if (window_done && window_unstable)  state <= FAIL;
                    else if (window_done)                 state <= BAND_DECIDE;
                end

                // Search the bands from the middle towards 400 MHz at vmid
                BAND_DECIDE: begin
                    if (decided) begin
                        band <= best_band;
                        if (best_count < COUNT_FASTEST || best_count > COUNT_SLOWEST) begin
                            state <= FAIL;
                        end else begin
                            high_point   <= 1'b0;
                            state        <= SETTLE;
                            after_settle <= GAIN_MEASURE;
                            wait_count   <= BAND_SETTLE;
                        end
                    end else begin
                        moving       <= 1'b1;
                        moving_up    <= slow;
                        last_band    <= band;
                        last_count   <= window_count;
                        band         <= slow ? band + 3'd1 : band - 3'd1;
                        state        <= SETTLE;
                        after_settle <= BAND_MEASURE;
                        wait_count   <= BAND_SETTLE;
                    end
                end

                // Count 1,024 fb edges at vmid, then at the second point
                GAIN_MEASURE: begin
                    if (window_done) begin
                        if (window_unstable) begin
                            state <= FAIL;
                        end else if (!high_point) begin
                            count_low    <= window_count;
                            high_point   <= 1'b1;
                            preset_code  <= VMID_HIGH_CODE;
                            state        <= SETTLE;
                            after_settle <= GAIN_MEASURE;
                            wait_count   <= PRESET_SETTLE;
                        end else begin
                            count_high <= window_count;
                            state      <= GAIN_CHECK;
                        end
                    end
                end

                // A ring that does not speed up with vctrl cannot be calibrated
                GAIN_CHECK: begin
                    if (count_low >= LONG_LIMIT || count_high >= count_low || gain_step >= STEP_LIMIT) begin
                        state <= FAIL;
                    end else begin
                        point_code     <= VMID_CODE;
                        point_count    <= count_low;
                        other_code     <= VMID_HIGH_CODE;
                        other_count    <= count_high;
                        refines        <= '0;
                        multiply_start <= 1'b1;
                        state          <= SPAN_MULTIPLY;
                    end
                end

                // Gain and tap from the segment between the two points
                SPAN_MULTIPLY: begin
                    if (multiply_done) begin
                        span_product   <= product[15:0];
                        multiply_start <= 1'b1;
                        state          <= GAIN_MULTIPLY;
                    end
                end

                GAIN_MULTIPLY: begin
                    if (multiply_done) begin
                        divide_start <= 1'b1;
                        state        <= GAIN_DIVIDE;
                    end
                end

                GAIN_DIVIDE: begin
                    if (divide_done) begin
                        if (quotient >= KVCO_CODE0)      pump_code <= 2'd0;
                        else if (quotient >= KVCO_CODE1) pump_code <= 2'd1;
                        else if (quotient >= KVCO_CODE2) pump_code <= 2'd2;
                        else                             pump_code <= 2'd3;
                        multiply_start <= 1'b1;
                        state          <= PRESET_MULTIPLY;
                    end
                end

                PRESET_MULTIPLY: begin
                    if (multiply_done) begin
                        divide_start <= 1'b1;
                        state        <= PRESET_DIVIDE;
                    end
                end

                // A tap outside the two first points is an extrapolation, which the curvature
                // of the tuning curve spoils, so count there too and interpolate again from
                // the nearer first point, and from then on from the last counted tap. A tap
                // that still saturates the ladder sends the calibration once to the
                // neighbouring band.
                PRESET_DIVIDE: begin
                    if (divide_done) begin
                        preset_code  <= moved_code;
                        state        <= SETTLE;
                        wait_count   <= PRESET_SETTLE;
                        after_settle <= CLOSE;
                        if (count_again) begin
                            refines      <= refines + 2'd1;
                            point_code   <= moved_code;
                            after_settle <= REFINE_MEASURE;
                            if (refines != 0) begin
                                other_code  <= point_code;
                                other_count <= point_count;
                            end else if (moved_code > VMID_HIGH_CODE) begin
                                other_code  <= VMID_HIGH_CODE;
                                other_count <= count_high;
                            end else begin
                                other_code  <= VMID_CODE;
                                other_count <= count_low;
                            end
                        end else if (saturated && has_neighbour && !neighbour_tried && !override_enable) begin
                            neighbour_tried <= 1'b1;
                            kept_band       <= band;
                            kept_pump_code  <= pump_code;
                            kept_code       <= moved_code;
                            band            <= neighbour_up ? band + 3'd1 : band - 3'd1;
                            preset_code     <= VMID_CODE;
                            after_settle    <= NEIGHBOUR_MEASURE;
                        end
                    end
                end

                // Keep the first tap and the gain of the first two points if the third count
                // cannot be used
                REFINE_MEASURE: begin
                    if (window_done) begin
                        if (window_unstable) begin
                            state <= FAIL;
                        end else if (!usable) begin
                            state <= CLOSE;
                        end else begin
                            point_count    <= window_count;
                            multiply_start <= 1'b1;
                            state          <= SPAN_MULTIPLY;
                        end
                    end
                end

                // Calibrate the neighbouring band if vmid lies inside its window, or else go
                // back to the saturated tap of the first band
                NEIGHBOUR_MEASURE: begin
                    if (window_done) begin
                        if (window_unstable) begin
                            state <= FAIL;
                        end else if (inside_now) begin
                            high_point   <= 1'b0;
                            state        <= SETTLE;
                            after_settle <= GAIN_MEASURE;
                            wait_count   <= BAND_SETTLE;
                        end else begin
                            band         <= kept_band;
                            pump_code    <= kept_pump_code;
                            preset_code  <= kept_code;
                            state        <= SETTLE;
                            after_settle <= CLOSE;
                            wait_count   <= PRESET_SETTLE;
                        end
                    end
                end

                // Open the preset and start the pump together
                CLOSE: begin
                    preset  <= 1'b0;
                    pump_en <= 1'b1;
                    state   <= LOCK_WAIT;
                end

                // A lock after a holdover returns to the running clock without a new trim
                LOCK_WAIT: begin
                    if (locked) hold <= 1'b0;
                    if (locked && selector_run) state <= RUN;
                    else if (locked)            state <= TRIM;
                end

                TRIM: begin
                    if (trim_done) begin
                        state      <= CLEAR;
                        wait_count <= 2 * CLEAR_CYCLES;
                    end
                end

                // Let every core sample again with trim_mode low, then clear the trip flag and
                // release the stretch latch together, then start the clock. A core whose last
                // trial tripped sets the latch as trim_mode falls.
                CLEAR: begin
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 11'd1;
                    end else begin
                        selector_run <= 1'b1;
                        state        <= RUN;
                    end
                end

                RUN: ;

                HOLDOVER: begin
                    if (wait_count != 0) wait_count <= wait_count - 11'd1;
                    else if (hold_ready) state <= CLOSE;
                end

                FAIL: begin
                    cal_fail <= 1'b1;
                    pump_en  <= 1'b0;
                    preset   <= 1'b1;
                end

                default: state <= FAIL;
            endcase
        end
    end

endmodule
