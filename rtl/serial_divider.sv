// Restoring divider, one quotient bit a cycle

module serial_divider #(
    parameter int WIDTH = 34
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);

    localparam int STEPS = $clog2(WIDTH + 1);

    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] divisor;
    logic [STEPS-1:0] bits_left;
    logic             busy;
    logic [WIDTH:0]   trial;

    assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            bits_left <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= '0;
                divisor   <= denominator;
                quotient  <= numerator;
                bits_left <= STEPS'(WIDTH);
                busy      <= 1'b1;
            end else if (busy) begin
                // Shift the next numerator bit in and keep the difference when it fits
                if (!trial[WIDTH]) begin
                    remainder <= trial[WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end
                bits_left <= bits_left - 1'b1;
                if (bits_left == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
