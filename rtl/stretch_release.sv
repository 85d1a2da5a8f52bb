// Trip flag clear and stretch release

module stretch_release (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear_request, // also releases the stretch, at the end of the trim
    input  logic        hold,          // a lost reference holds the stretch
    input  logic        locked,
    input  logic        trip_seen,    // synchronised
    input  logic        stretching,   // synchronised
    output logic        clear,
    output logic        release_stretch,
    output logic [15:0] trip_count
);

    // 1 us at 50 MHz
    localparam logic [5:0] QUIET_CYCLES = 6'd50;

    // The synchronisers show the flag from before a clear for three more cycles.
    localparam logic [1:0] BLANK_CYCLES = 2'd3;

    logic [5:0] quiet;
    logic [1:0] blank;
    logic       seen;

    assign seen = enable && trip_seen && blank == 0;

    // Read trip_seen and clear it. A trip during the clear keeps the flag set, so it is
    // read and counted again once the blanking ends.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear      <= 1'b0;
            blank      <= '0;
            trip_count <= '0;
        end else begin
            clear <= seen || clear_request;
            if (seen || clear_request) blank <= BLANK_CYCLES;
            else if (blank != 0)       blank <= blank - 2'd1;
            if (seen) trip_count <= trip_count + 16'd1;
        end
    end

    // Release once the stretch has run 1 us with no new trip and in lock. The wait starts
    // again at the end of each clear, because a trip between the read and the clear leaves
    // no mark.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet           <= '0;
            release_stretch <= 1'b0;
        end else begin
            release_stretch <= clear_request;
            if (!enable || !stretching || seen || clear || hold || !locked) begin
                quiet <= '0;
            end else if (quiet == QUIET_CYCLES - 6'd1) begin
                quiet           <= '0;
                release_stretch <= 1'b1;
            end else begin
                quiet <= quiet + 6'd1;
            end
        end
    end

endmodule
