// Register block

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // Status fields
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        stretching,
    input  logic [2:0]  band,
    input  logic [1:0]  pump_code,
    input  logic [4:0]  preset_code,
    input  logic [15:0] trip_count,

    // Selector word and depth, loaded together
    output logic [4:0]  word,
    output logic [1:0]  depth,
    output logic        word_load,

    // Stretch held over a lost reference
    input  logic        hold,
    output logic        hold_ready,
    input  logic        forced,        // synchronised, depth 1 forced from the fb domain
    output logic        idle_at_zero,  // depth 0 presented and no new pair waiting
    output logic        taken,

    output logic [3:0]  threshold,
    output logic        override_enable,
    output logic [2:0]  override_band,
    output logic        override_written
);

    localparam logic [2:0] WORD_ADDR      = 3'd0;
    localparam logic [2:0] DEPTH_ADDR     = 3'd1;
    localparam logic [2:0] THRESHOLD_ADDR = 3'd2;
    localparam logic [2:0] OVERRIDE_ADDR  = 3'd3;
    localparam logic [2:0] STATUS_ADDR    = 3'd4;
    localparam logic [2:0] TRIPS_ADDR     = 3'd5;

    // Hold word_load high and then low for four cycles each. The selector samples it with
    // a two-flop synchroniser on its own output edges, 5 ns apart at the slowest word.
    localparam logic [2:0] LOAD_CYCLES = 3'd4;

    typedef enum logic [1:0] {IDLE, SETUP, HIGH, LOW} load_t;

    logic [4:0]  word_value;
    logic [1:0]  depth_value;
    logic        refused;
    logic        accept;
    logic        refuse;
    logic [15:0] status;
    logic [15:0] read_value;
    load_t       load_state;
    logic [2:0]  load_count;
    logic        hold_depth;
    logic [1:0]  depth_target;
    logic        forced_last;
    logic        reload;
    logic        start_load;
    logic [1:0]  write_wait;

    // Check a write against its field
    always_comb begin
        accept = 1'b0;
        if (reg_we) begin
            case (reg_addr)
                WORD_ADDR:      accept = reg_wdata >= 16'd16 && reg_wdata <= 16'd24;
                DEPTH_ADDR:     accept = reg_wdata <= 16'd2;
                THRESHOLD_ADDR: accept = reg_wdata <= 16'd15;
                OVERRIDE_ADDR:  accept = reg_wdata <= 16'd15;
                default:        accept = 1'b0;
            endcase
        end
    end

    assign refuse = reg_we && !accept;

    // Keep the old value of a refused write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_value       <= 5'd16;
            depth_value      <= 2'd1;
            threshold        <= 4'd8;
            override_enable  <= 1'b0;
            override_band    <= 3'd0;
            override_written <= 1'b0;
        end else begin
            override_written <= 1'b0;
            if (accept) begin
                case (reg_addr)
                    WORD_ADDR:      word_value  <= reg_wdata[4:0];
                    DEPTH_ADDR:     depth_value <= reg_wdata[1:0];
                    THRESHOLD_ADDR: threshold   <= reg_wdata[3:0];
                    OVERRIDE_ADDR: begin
                        override_enable  <= reg_wdata[3];
                        override_band    <= reg_wdata[2:0];
                        override_written <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Flag a refused write until status is read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                 refused <= 1'b0;
        else if (refuse)                            refused <= 1'b1;
        else if (!reg_we && reg_addr == STATUS_ADDR) refused <= 1'b0;
    end

    // Read one cycle after the address
    assign status = {2'b00, preset_code, pump_code, band, refused, stretching, cal_fail, locked};

    always_comb begin
        case (reg_addr)
            WORD_ADDR:      read_value = {11'd0, word_value};
            DEPTH_ADDR:     read_value = {14'd0, depth_value};
            THRESHOLD_ADDR: read_value = {12'd0, threshold};
            OVERRIDE_ADDR:  read_value = {12'd0, override_enable, override_band};
            STATUS_ADDR:    read_value = status;
            TRIPS_ADDR:     read_value = trip_count;
            default:        read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= read_value;
    end

    // Stretch a lost reference by at least one step. A depth of 0 is loaded as 1 from the
    // loss until the stretch has been released after lock, so the selector only ever sees
    // the depth change through a full load.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                   hold_depth <= 1'b0;
        else if (hold)                hold_depth <= 1'b1;
        else if (!stretching)         hold_depth <= 1'b0;
    end

    assign depth_target = hold_depth && depth_value == 2'd0 ? 2'd1 : depth_value;
    assign hold_ready   = load_state == IDLE && depth != 2'd0;

    // Hand the depth over with the fb domain, which loads depth 1 itself whenever the reference
    // stops at depth 0 with no new pair waiting, in the middle of a load too. While the depth
    // is forced the loader only raises the depth under the word already presented, so both
    // loads carry the same word, and a new word is loaded once the force ends.
    assign idle_at_zero = depth == 2'd0 && word == word_value && write_wait == 2'd0;
    assign taken        = load_state == IDLE && (depth != 2'd0 || !(hold || hold_depth));
    assign start_load   = write_wait == 2'd0
                          && (forced ? depth != depth_target
                                     : reload || word != word_value || depth != depth_target);

    // Start a written pair three cycles after the write. forced lags the fb domain by two
    // reference edges, which are the first two edges after a return, so a load that starts
    // sooner can present a new word under the fb domain's pulse.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            write_wait <= '0;
        else if (accept && (reg_addr == WORD_ADDR || reg_addr == DEPTH_ADDR))
            write_wait <= 2'd2;
        else if (write_wait != 2'd0)
            write_wait <= write_wait - 2'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            forced_last <= 1'b0;
            reload      <= 1'b0;
        end else begin
            forced_last <= forced;
            if (forced_last && !forced)                reload <= 1'b1;
            else if (load_state == IDLE && start_load) reload <= 1'b0;
        end
    end

    // Present word and depth together, then pulse word_load. Both stay steady from a cycle
    // before the pulse until the next load, so the selector never captures a mix.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word       <= 5'd16;
            depth      <= 2'd1;
            word_load  <= 1'b0;
            load_state <= IDLE;
            load_count <= '0;
        end else begin
            case (load_state)
                IDLE: begin
                    if (start_load) begin
                        word       <= forced ? word : word_value;
                        depth      <= depth_target;
                        load_state <= SETUP;
                    end
                end

                SETUP: begin
                    word_load  <= 1'b1;
                    load_count <= LOAD_CYCLES - 3'd1;
                    load_state <= HIGH;
                end

                HIGH: begin
                    if (load_count != 0) begin
                        load_count <= load_count - 3'd1;
                    end else begin
                        word_load  <= 1'b0;
                        load_count <= LOAD_CYCLES - 3'd1;
                        load_state <= LOW;
                    end
                end

                LOW: begin
                    if (load_count != 0) load_count <= load_count - 3'd1;
                    else                 load_state <= IDLE;
                end

                default: load_state <= IDLE;
            endcase
        end
    end

endmodule
