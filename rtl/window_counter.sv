// Reference cycles per fb window

module window_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        top,          // fb counter top bit after the synchroniser
    input  logic        run,
    input  logic        long_window,  // 1,024 fb edges in place of 256
    input  logic        paired,       // report only counts that the next window confirms
    input  logic        discard,      // drop the window in progress
    output logic        done,
    output logic        unstable,     // with done: paired windows never agreed
    output logic [11:0] count
);

    typedef enum logic [1:0] {IDLE, ALIGN, COUNT} state_t;

    // Two windows agree within two counts, and eight windows in a row that do not
    // agree end the measurement.
    localparam logic [11:0] AGREEMENT = 12'd2;
    localparam logic [2:0]  ATTEMPTS  = 3'd7;

    state_t      state;
    logic        top_last;
    logic        rise;
    logic [11:0] cycles;
    logic [1:0]  edges_left;
    logic [11:0] limit;
    logic        ended;
    logic [11:0] ended_count;
    logic        have_last;
    logic [11:0] last_count;
    logic [11:0] difference;
    logic [2:0]  misses;

    assign rise  = top & ~top_last;

    // Give up on a window at twice its nominal length
    assign limit = long_window ? 12'd2047 : 12'd511;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) top_last <= 1'b0;
        else        top_last <= top;
    end

    // Count from one rising edge of the top bit to the next, or the fourth
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            cycles      <= '0;
            edges_left  <= '0;
            ended       <= 1'b0;
            ended_count <= '0;
        end else begin
            ended <= 1'b0;
            case (state)
                IDLE: begin
                    cycles <= '0;
                    if (run) state <= ALIGN;
                end

                ALIGN: begin
                    if (!run) begin
                        state <= IDLE;
                    end else if (discard) begin
                        cycles <= '0;
                    end else if (rise) begin
                        state      <= COUNT;
                        cycles     <= 12'd1;
                        edges_left <= long_window ? 2'd3 : 2'd0;
                    end else if (cycles == limit) begin
                        ended       <= 1'b1;
                        ended_count <= limit;
                        cycles      <= '0;
                    end else begin
                        cycles <= cycles + 12'd1;
                    end
                end

                COUNT: begin
                    if (!run) begin
                        state <= IDLE;
                    end else if (discard) begin
                        state  <= ALIGN;
                        cycles <= '0;
                    end else if (rise && edges_left == 2'd0) begin
                        ended       <= 1'b1;
                        ended_count <= cycles;
                        cycles      <= 12'd1;
                        edges_left  <= long_window ? 2'd3 : 2'd0;
                    end else if (cycles == limit) begin
                        ended       <= 1'b1;
                        ended_count <= limit;
                        state       <= ALIGN;
                        cycles      <= '0;
                    end else begin
                        if (rise) edges_left <= edges_left - 2'd1;
                        cycles <= cycles + 12'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign difference = ended_count > last_count ? ended_count - last_count : last_count - ended_count;

    // Pass each window on, or in paired mode only one that agrees with the window before.
    // A gap of the reference too short for the watchdog still spoils one window, and the
    // pair keeps that window out of the calibration.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done       <= 1'b0;
            unstable   <= 1'b0;
            count      <= '0;
            have_last  <= 1'b0;
            last_count <= '0;
            misses     <= '0;
        end else begin
            done     <= 1'b0;
            unstable <= 1'b0;
            if (!run || discard) begin
                have_last <= 1'b0;
                misses    <= '0;
            end else if (ended) begin
                last_count <= ended_count;
                have_last  <= 1'b1;
                if (!paired || (have_last && difference <= AGREEMENT)) begin
                    done      <= 1'b1;
                    count     <= ended_count;
                    have_last <= 1'b0;
                    misses    <= '0;
                end else if (have_last) begin
                    if (misses == ATTEMPTS) begin
                        done      <= 1'b1;
                        unstable  <= 1'b1;
                        count     <= ended_count;
                        have_last <= 1'b0;
                        misses    <= '0;
                    end else begin
                        misses <= misses + 3'd1;
                    end
                end
            end
        end
    end

endmodule
