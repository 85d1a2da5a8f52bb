// Reference heartbeat and watchdog answer

module heartbeat (
    input  logic clk,
    input  logic rst_n,
    input  logic request,       // synchronised
    output logic beat,
    output logic acknowledge,
    output logic lost           // one cycle for each loss the watchdog flagged
);

    logic [2:0] count;

    // Toggle every 4 reference cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= count + 3'd1;
    end

    assign beat = count[2];

    // Answer each new request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) acknowledge <= 1'b0;
        else        acknowledge <= request;
    end

    assign lost = request != acknowledge;

endmodule
