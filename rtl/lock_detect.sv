// Lock and loss of lock

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        ref_lost,   // one cycle for each loss the watchdog flagged
    input  logic        window_done,
    input  logic [11:0] count,
    output logic        locked
);

    logic [1:0] good;
    logic       right;

    // Count right within one
    assign right = count >= 12'd255 && count <= 12'd257;

    // Declare lock after four right windows, drop it on a miss
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good   <= '0;
            locked <= 1'b0;
        end else if (!enable || ref_lost) begin
            good   <= '0;
            locked <= 1'b0;
        end else if (window_done) begin
            if (!right) begin
                good   <= '0;
                locked <= 1'b0;
            end else if (good == 2'd3) begin
                locked <= 1'b1;
            end else begin
                good <= good + 2'd1;
            end
        end
    end

endmodule
