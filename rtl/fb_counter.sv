// Divider-domain counter and reference watchdog

module fb_counter (
    input  logic fb,
    input  logic rst_n,
    input  logic heartbeat,     // toggles every 4 reference cycles
    input  logic acknowledge,   // reference domain's copy of request
    input  logic locked,        // reference domain
    input  logic pfd_dn,        // buffered PFD dn
    output logic top,
    output logic ref_lost,
    output logic request        // toggles once for each loss of the reference
);

    // 16 fb edges without a heartbeat change, four times the toggle interval in lock
    localparam logic [4:0] TIMEOUT = 5'd16;

    logic       rst_n_fb;
    logic [7:0] count;
    logic       beat;
    logic       beat_last;
    logic       acknowledged;
    logic       change;
    logic [4:0] quiet;
    logic       locked_fb;
    logic       dn_at_edge;
    logic       armed;
    logic       missed;

    // Release reset on fb
    reset_sync fb_reset (
        .clk        (fb),
        .rst_n      (rst_n),
        .rst_n_sync (rst_n_fb)
    );

    // Count fb edges
    always_ff @(posedge fb or negedge rst_n_fb) begin
        if (!rst_n_fb) count <= '0;
        else           count <= count + 8'd1;
    end

    assign top = count[7];

    // Bring the heartbeat, the acknowledge and locked onto fb
    bit_sync #(.WIDTH(3)) reference_sync (
        .clk   (fb),
        .rst_n (rst_n_fb),
        .in    ({heartbeat, acknowledge, locked}),
        .out   ({beat, acknowledged, locked_fb})
    );

    assign change = beat != beat_last;

    // Sample dn half an fb period after each rising edge. dn still high then means that no
    // reference edge came since that rising edge. The falling edge is used because the rising
    // edge that raises dn in the PFD reaches these flops through the clock tree, and a late
    // tree would sample the dn pulse of every cycle in lock. Only a loop in lock is watched,
    // because fb outruns the reference while the pump is off during calibration.
    always_ff @(negedge fb or negedge rst_n_fb) begin
        if (!rst_n_fb) dn_at_edge <= 1'b0;
        else           dn_at_edge <= pfd_dn;
    end

    // Disarm the detector at each loss until the reference domain has dropped lock, so the
    // same loss is not flagged twice while locked is still crossing over
    always_ff @(posedge fb or negedge rst_n_fb) begin
        if (!rst_n_fb)      armed <= 1'b0;
        else if (ref_lost)  armed <= 1'b0;
        else if (!locked_fb) armed <= 1'b1;
    end

    assign missed = armed && locked_fb && dn_at_edge;

    // Flag a reference that stops or misses an edge, and hold the flag until the reference
    // domain has answered this loss. The answer can only come from a running reference.
    always_ff @(posedge fb or negedge rst_n_fb) begin
        if (!rst_n_fb) begin
            beat_last <= 1'b0;
            quiet     <= '0;
            ref_lost  <= 1'b0;
            request   <= 1'b0;
        end else begin
            beat_last <= beat;
            if (change)                quiet <= '0;
            else if (quiet != TIMEOUT) quiet <= quiet + 5'd1;

            if (ref_lost) begin
                if (acknowledged == request) begin
                    ref_lost <= 1'b0;
                    quiet    <= '0;
                end
            end else if (missed || (!change && quiet == TIMEOUT - 5'd1)) begin
                ref_lost <= 1'b1;
                request  <= ~request;
            end
        end
    end

endmodule
