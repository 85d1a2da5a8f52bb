// Shift-and-add multiplier, one multiplier bit a cycle

module serial_multiplier #(
    parameter int A_WIDTH = 12,
    parameter int B_WIDTH = 14,
    parameter int WIDTH   = 34
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [A_WIDTH-1:0] multiplier,
    input  logic [B_WIDTH-1:0] multiplicand,
    input  logic [WIDTH-1:0]   addend,
    output logic               done,
    output logic [WIDTH-1:0]   product
);

    localparam int STEPS = $clog2(A_WIDTH + 1);

    logic [A_WIDTH-1:0] bits;
    logic [WIDTH-1:0]   shifted;
    logic [STEPS-1:0]   bits_left;
    logic               busy;

    // product = multiplier * multiplicand + addend
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits      <= '0;
            shifted   <= '0;
            bits_left <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            product   <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                bits      <= multiplier;
                shifted   <= WIDTH'(multiplicand);
                bits_left <= STEPS'(A_WIDTH);
                busy      <= 1'b1;
                product   <= addend;
            end else if (busy) begin
                if (bits[0]) product <= product + shifted;
                bits      <= bits >> 1;
                shifted   <= shifted << 1;
                bits_left <= bits_left - 1'b1;
                if (bits_left == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
