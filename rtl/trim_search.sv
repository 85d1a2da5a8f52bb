// Comparator offset trim

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] trip,        // cores a to d, synchronised
    output logic       trim_mode,
    output logic       done,
    output logic [4:0] trim_a,
    output logic [4:0] trim_b,
    output logic [4:0] trim_c,
    output logic [4:0] trim_d
);

    // Reference cycles for the trim ladder and the synchroniser to settle after each trial
    localparam logic [4:0] SETTLE = 5'd16;

    logic [4:0] codes [4];
    logic [4:0] trial_bit;
    logic [4:0] wait_count;
    logic       busy;

    assign trim_a = codes[0];
    assign trim_b = codes[1];
    assign trim_c = codes[2];
    assign trim_d = codes[3];

    // Successive approximation on each core's own decision with the inputs shorted. A bit
    // stays set while the core still trips with it, as in the comparator bench's search.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int core = 0; core < 4; core++) codes[core] <= 5'd16;
            trial_bit  <= '0;
            wait_count <= '0;
            busy       <= 1'b0;
            trim_mode  <= 1'b0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                for (int core = 0; core < 4; core++) codes[core] <= 5'b10000;
                trial_bit  <= 5'b10000;
                wait_count <= SETTLE;
                busy       <= 1'b1;
                trim_mode  <= 1'b1;
            end else if (busy) begin
                if (wait_count != 0) begin
                    wait_count <= wait_count - 5'd1;
                end else begin
                    for (int core = 0; core < 4; core++) begin
                        codes[core] <= (trip[core] ? codes[core] : (codes[core] & ~trial_bit))
                                       | (trial_bit >> 1);
                    end
                    trial_bit  <= trial_bit >> 1;
                    wait_count <= SETTLE;
                    if (trial_bit == 5'b00001) begin
                        busy      <= 1'b0;
                        trim_mode <= 1'b0;
                        done      <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
