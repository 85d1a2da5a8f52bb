// Reset test of the control logic
`timescale 1ns / 1ps

module reset_test;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic [3:0]  trips = 4'd0;
    logic        trip_seen = 1'b0;
    logic        stretching = 1'b0;
    logic        pfd_dn = 1'b0;

    logic [15:0] reg_rdata;
    logic        locked, cal_fail, pump_en, preset, word_load, selector_run;
    logic        trim_mode, clear, hold_stretch, release_out;
    logic [2:0]  band;
    logic [1:0]  pump_code, depth;
    logic [4:0]  preset_code, word, trim_a, trim_b, trim_c, trim_d;
    logic [3:0]  threshold;

    logic [66:0] outputs;
    logic [66:0] unknown = '0;
    int          unknowns;

    zamfly_logic dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .fb           (fb),
        .pfd_dn       (pfd_dn),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .trip_a       (trips[0]),
        .trip_b       (trips[1]),
        .trip_c       (trips[2]),
        .trip_d       (trips[3]),
        .trip_seen    (trip_seen),
        .stretching   (stretching),
        .reg_rdata    (reg_rdata),
        .locked       (locked),
        .cal_fail     (cal_fail),
        .band         (band),
        .pump_code    (pump_code),
        .pump_en      (pump_en),
        .preset       (preset),
        .preset_code  (preset_code),
        .word         (word),
        .depth        (depth),
        .word_load    (word_load),
        .selector_run (selector_run),
        .threshold    (threshold),
        .trim_a       (trim_a),
        .trim_b       (trim_b),
        .trim_c       (trim_c),
        .trim_d       (trim_d),
        .trim_mode    (trim_mode),
        .clear        (clear),
        .hold_stretch (hold_stretch),
        .\release     (release_out)
    );

    assign outputs = {reg_rdata, locked, cal_fail, band, pump_code, pump_en, preset, preset_code,
                      word, depth, word_load, selector_run, threshold, trim_a, trim_b, trim_c,
                      trim_d, trim_mode, clear, hold_stretch, release_out};

    // 50 MHz reference and a divider output 2% off it
    always #10 ref_clk = ~ref_clk;
    always #9.8 fb = ~fb;

    // dn high for a quarter of each fb cycle, a little after fb rises
    always @(posedge fb) begin
        #0.2 pfd_dn = 1'b1;
        #4.8 pfd_dn = 1'b0;
    end

    // Mark every output bit that is ever unknown from the first sample on
    task automatic sample(input string when);
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
        $display("reset_test: sampled %s, %0d unknown output bits so far", when, count_unknown());
    endtask

    function automatic int count_unknown();
        int total = 0;
        for (int bit_index = 0; bit_index < $bits(unknown); bit_index++) total += unknown[bit_index];
        return total;
    endfunction

    initial begin
        // Assert reset before the first clock edge, then sample in reset, at the release and
        // long after it
        #2 rst_n = 1'b0;
        #3 sample("in reset before any clock edge");
        repeat (4) @(posedge ref_clk);
        #1 sample("after four reference cycles in reset");
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);
        #1 sample("three cycles after the release");
        repeat (200) @(posedge ref_clk);
        #1 sample("200 cycles after the release");
        repeat (2000) @(posedge ref_clk);
        #1 sample("2,200 cycles after the release");

        unknowns = count_unknown();
        if (unknowns != 0) $display("reset_test: unknown output bits %b", unknown);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
