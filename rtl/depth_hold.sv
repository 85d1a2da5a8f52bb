// Stretch depth over a stopped reference

module depth_hold (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       ref_lost,       // fb domain
    input  logic       locked,         // reference domain
    input  logic       idle_at_zero,   // reference domain, depth 0 presented and no new pair waiting
    input  logic       taken,          // reference domain, the loader can present the depth again
    input  logic [1:0] loader_depth,   // reference-domain loader
    input  logic       loader_load,
    output logic [1:0] depth,          // both loaders, to the selector
    output logic       word_load,
    output logic       force_depth,
    output logic       force_load
);

    // As the reference domain's load: four fb cycles high, then four low
    localparam logic [2:0] LOAD_CYCLES = 3'd4;

    typedef enum logic [2:0] {FREE, SETUP, HIGH, LOW, OWNED} state_t;

    logic       rst_n_fb;
    logic       locked_fb;
    logic       idle_fb;
    logic       taken_fb;
    logic       seen_busy;
    logic [2:0] count;
    state_t     state;

    reset_sync fb_reset (
        .clk        (fb),
        .rst_n      (rst_n),
        .rst_n_sync (rst_n_fb)
    );

    bit_sync #(.WIDTH(3)) reference_sync (
        .clk   (fb),
        .rst_n (rst_n_fb),
        .in    ({locked, idle_at_zero, taken}),
        .out   ({locked_fb, idle_fb, taken_fb})
    );

    // Load depth 1 with the word already presented when the reference stops in lock at depth 0.
    // The reference domain has no clock then, so its loader's outputs stand still. The depth
    // goes back to that loader once it has shown that it wants the hold and has then loaded a
    // depth of at least 1. Waiting for taken to fall first skips its stale copy from before
    // the loss.
    always_ff @(posedge fb or negedge rst_n_fb) begin
        if (!rst_n_fb) begin
            state       <= FREE;
            force_depth <= 1'b0;
            force_load  <= 1'b0;
            count       <= '0;
            seen_busy   <= 1'b0;
        end else begin
            case (state)
                FREE: begin
                    if (ref_lost && locked_fb && idle_fb) begin
                        force_depth <= 1'b1;
                        state       <= SETUP;
                    end
                end

                SETUP: begin
                    force_load <= 1'b1;
                    count      <= LOAD_CYCLES - 3'd1;
                    seen_busy  <= 1'b0;
                    state      <= HIGH;
                end

                HIGH: begin
                    if (count != 0) begin
                        count <= count - 3'd1;
                    end else begin
                        force_load <= 1'b0;
                        count      <= LOAD_CYCLES - 3'd1;
                        state      <= LOW;
                    end
                end

                LOW: begin
                    if (count != 0) count <= count - 3'd1;
                    else            state <= OWNED;
                end

                OWNED: begin
                    if (!taken_fb) begin
                        seen_busy <= 1'b1;
                    end else if (seen_busy && !ref_lost) begin
                        force_depth <= 1'b0;
                        state       <= FREE;
                    end
                end

                default: state <= FREE;
            endcase
        end
    end

    // Combine both loaders. The reference-domain pulse is masked while the depth is forced,
    // so a loader stopped with word_load high gives the selector a low fb cycle and then a
    // clean edge for depth 1.
    assign depth     = force_depth && loader_depth == 2'd0 ? 2'd1 : loader_depth;
    assign word_load = (loader_load & ~force_depth) | force_load;

endmodule
