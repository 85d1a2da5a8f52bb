// Holdover load test
`timescale 1ns / 1ps

module holdover_load_test;

    localparam int WRITE_AFTER_RETURN = 0;
    localparam int RETURN_MID_PULSE   = 1;
    localparam int STOP_DURING_LOAD   = 2;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        ref_running = 1'b1;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        ref_lost_fb = 1'b0;
    logic        hold = 1'b0;
    logic        stretching = 1'b0;
    logic        lock_back = 1'b0;
    logic        release_stretch = 1'b0;
    logic        answering = 1'b0;
    logic        lost_seen, forced, hold_ref, hold_ready, idle_at_zero, taken;
    logic        force_depth, force_load;
    logic [1:0]  synced;
    logic [4:0]  word;
    logic [1:0]  depth_loaded;
    logic        word_load_ref;
    logic [1:0]  depth;
    logic        word_load;
    logic [3:0]  threshold;
    logic        override_enable;
    logic [2:0]  override_band;
    logic        override_written;

    int          section = WRITE_AFTER_RETURN;
    int          failures[3] = '{0, 0, 0};
    int          selector_word = 16;
    int          selector_depth = 1;
    realtime     last_load = 0;
    realtime     changed = 0;
    realtime     settle_until = -1;

    bit_sync #(.WIDTH(2)) inputs_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .in    ({force_depth, ref_lost_fb}),
        .out   (synced)
    );

    assign {forced, lost_seen} = synced;
    assign hold_ref = hold | lost_seen;

    registers register_block (
        .clk              (ref_clk),
        .rst_n            (rst_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_we           (reg_we),
        .reg_rdata        (reg_rdata),
        .locked           (1'b1),
        .cal_fail         (1'b0),
        .stretching       (stretching),
        .band             (3'd4),
        .pump_code        (2'd1),
        .preset_code      (5'd14),
        .trip_count       (16'd0),
        .word             (word),
        .depth            (depth_loaded),
        .word_load        (word_load_ref),
        .hold             (hold_ref),
        .hold_ready       (hold_ready),
        .forced           (forced),
        .idle_at_zero     (idle_at_zero),
        .taken            (taken),
        .threshold        (threshold),
        .override_enable  (override_enable),
        .override_band    (override_band),
        .override_written (override_written)
    );

    depth_hold stopped_depth (
        .fb           (fb),
        .rst_n        (rst_n),
        .ref_lost     (ref_lost_fb),
        .locked       (1'b1),
        .idle_at_zero (idle_at_zero),
        .taken        (taken),
        .loader_depth (depth_loaded),
        .loader_load  (word_load_ref),
        .depth        (depth),
        .word_load    (word_load),
        .force_depth  (force_depth),
        .force_load   (force_load)
    );

    // Reference that finishes the period in progress when stopped, and rises half a period
    // after it is started again
    always begin
        wait (ref_running);
        #10 ref_clk = 1'b1;
        #10 ref_clk = 1'b0;
    end

    // fb 3 ns behind the reference grid
    initial begin
        #3;
        forever #10 fb = ~fb;
    end

    // Stand in for the sequencer's hold and the stretch latch
    always @(posedge ref_clk) hold <= lost_seen | (hold & ~lock_back);
    always @(posedge ref_clk) stretching <= hold | ref_lost_fb | (stretching & ~release_stretch);

    // Answer a loss five fb edges after the first reference edge back, as the watchdog does
    always @(posedge ref_clk) begin
        if (ref_lost_fb && !answering) begin
            answering = 1'b1;
            repeat (5) @(posedge fb);
            ref_lost_fb = 1'b0;
            answering = 1'b0;
        end
    end

    // Take the pair 8 ns after each rising edge of word_load, as the selector does
    always @(posedge word_load) begin
        #8;
        selector_word  = word;
        selector_depth = depth;
        last_load      = $realtime;
    end

    // Watch word and depth around each rising edge of word_load
    always @(word or depth) begin
        if ($realtime < settle_until) begin
            failures[section]++;
            $display("holdover_load_test: FAILED  word %0d depth %0d changed %.1f ns after a word_load edge at %.1f ns",
                     word, depth, $realtime - settle_until + 15, $realtime);
        end
        changed = $realtime;
    end

    always @(posedge word_load) begin
        if ($realtime - changed < 20) begin
            failures[section]++;
            $display("holdover_load_test: FAILED  word_load rose %.1f ns after word or depth changed, at %.1f ns",
                     $realtime - changed, $realtime);
        end
        settle_until = $realtime + 15;
    end

    // Count a check, and print it unless it is one of the 40 returns of the sweep that passed
    task automatic expect_true(input bit condition, input string what);
        if (!condition) failures[section]++;
        if (!condition || section != RETURN_MID_PULSE)
            $display("holdover_load_test: %s  %s", condition ? "ok    " : "FAILED", what);
    endtask

    // Write a register at the next reference edge
    task automatic write_at_next_edge(input logic [2:0] address, input logic [15:0] value);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(posedge ref_clk);
        #1 reg_we = 1'b0;
    endtask

    // Stop the reference after the edge just seen, and flag it three fb edges later
    task automatic stop_reference();
        #1 ref_running = 1'b0;
        repeat (3) @(posedge fb);
        ref_lost_fb = 1'b1;
    endtask

    localparam int HAND_BACK = 0;
    localparam int READY = 1;

    // Wait for the hand-back or for hold_ready, up to a limit in ns; false when the limit passes first
    task automatic wait_for(input int limit, input int which, output bit seen);
        realtime start = $realtime;
        seen = 1'b0;
        while (!seen && $realtime - start < limit) begin
            #1 seen = which == HAND_BACK ? force_depth === 1'b0 : hold_ready === 1'b1;
        end
    endtask

    // Let the fb domain give the depth back, then lock, release the stretch and reload depth 0
    task automatic finish_holdover(input int expected_word);
        bit seen;
        wait_for(5000, HAND_BACK, seen);
        expect_true(seen, "the fb domain gives the depth back");
        wait_for(5000, READY, seen);
        expect_true(seen, "hold_ready rises");
        repeat (50) @(posedge ref_clk);
        lock_back = 1'b1;
        repeat (5) @(posedge ref_clk);
        release_stretch = 1'b1;
        repeat (2) @(posedge ref_clk);
        lock_back = 1'b0;
        release_stretch = 1'b0;
        repeat (40) @(posedge ref_clk);
        expect_true(word == expected_word && depth == 0 && selector_word == expected_word && selector_depth == 0,
                    $sformatf("word %0d and depth %0d reach the selector after the release (%0d, %0d)",
                              expected_word, 0, selector_word, selector_depth));
    endtask

    // Stop the reference at cycle `cycle` of the next load of the loader
    task automatic stop_in_load(input int cycle);
        bit seen;
        realtime stop;
        @(posedge ref_clk);
        while (register_block.load_state == 2'd0) @(posedge ref_clk);
        repeat (cycle) @(posedge ref_clk);
        stop = $realtime;
        stop_reference();
        #(400 - ($realtime - stop));
        expect_true(selector_depth == 1 && last_load > stop,
                    $sformatf("stop at cycle %0d of the load: the selector holds depth %0d 0.4 us after the last edge",
                              cycle, selector_depth));
        #200 ref_running = 1'b1;
    endtask

    initial begin
        bit seen;
        realtime returned;
        int new_word;

        #45 rst_n = 1'b1;
        repeat (10) @(posedge ref_clk);
        write_at_next_edge(3'd1, 16'd0);
        repeat (40) @(posedge ref_clk);
        $display("holdover_load_test: locked at word %0d and depth %0d", word, depth);

        $display("holdover_load_test: word written at each of the first six edges after the return");
        section = WRITE_AFTER_RETURN;
        for (int edge_number = 1; edge_number <= 6; edge_number++) begin
            new_word = 17 + edge_number;
            @(posedge ref_clk);
            stop_reference();
            #300;
            if (edge_number == 1) begin
                reg_addr  = 3'd0;
                reg_wdata = 16'(new_word);
                reg_we    = 1'b1;
            end
            ref_running = 1'b1;
            @(posedge ref_clk);
            returned = $realtime;
            if (edge_number == 1) begin
                #1 reg_we = 1'b0;
            end else begin
                repeat (edge_number - 2) @(posedge ref_clk);
                write_at_next_edge(3'd0, 16'(new_word));
            end
            wait_for(1000 - int'($realtime - returned), READY, seen);
            expect_true(seen, $sformatf("write at edge %0d after the return: hold_ready rises within 1 us (%.0f ns)",
                                        edge_number, $realtime - returned));
            finish_holdover(new_word);
        end

        $display("holdover_load_test: return swept over a reference period during the fb-domain load");
        section = RETURN_MID_PULSE;
        for (int written_early = 1; written_early >= 0; written_early--) begin
            for (int offset = 0; offset < 20; offset++) begin
                new_word = word == 23 ? 24 : 23;
                @(negedge ref_clk);
                if (written_early) write_at_next_edge(3'd0, 16'(new_word));
                else @(posedge ref_clk);
                stop_reference();
                #(offset) ref_running = 1'b1;
                if (!written_early) begin
                    reg_addr = 3'd0;
                    reg_wdata = 16'(new_word);
                    reg_we = 1'b1;
                    @(posedge ref_clk);
                    #1 reg_we = 1'b0;
                end
                finish_holdover(new_word);
            end
            if (written_early) $display("holdover_load_test: write at the last edge before the stop, %0d failures so far",
                                        failures[RETURN_MID_PULSE]);
            else $display("holdover_load_test: write at the first edge after the return, %0d failures so far",
                          failures[RETURN_MID_PULSE]);
        end

        $display("holdover_load_test: stop at each cycle of the reload of depth 0 after a release");
        section = STOP_DURING_LOAD;
        for (int cycle = 0; cycle <= 9; cycle++) begin
            @(posedge ref_clk);
            stop_reference();
            #300 ref_running = 1'b1;
            wait_for(5000, HAND_BACK, seen);
            wait_for(5000, READY, seen);
            expect_true(seen, "hold_ready rises after the return");
            repeat (50) @(posedge ref_clk);
            lock_back = 1'b1;
            repeat (5) @(posedge ref_clk);
            release_stretch = 1'b1;
            repeat (2) @(posedge ref_clk);
            lock_back = 1'b0;
            release_stretch = 1'b0;
            stop_in_load(cycle);
            finish_holdover(word);
        end

        $display("holdover_load_test: stop at each cycle of the load after a word write");
        for (int cycle = 0; cycle <= 9; cycle++) begin
            new_word = word == 16 ? 17 : 16;
            @(negedge ref_clk);
            write_at_next_edge(3'd0, 16'(new_word));
            stop_in_load(cycle);
            finish_holdover(new_word);
        end

        $display("write_after_return_failures = %0d", failures[WRITE_AFTER_RETURN]);
        $display("return_mid_pulse_failures = %0d", failures[RETURN_MID_PULSE]);
        $display("stop_during_load_failures = %0d", failures[STOP_DURING_LOAD]);
        $finish;
    end

    // Give up on a test that hangs
    initial begin
        #2000000;
        $display("holdover_load_test: timed out");
        $display("write_after_return_failures = 99");
        $display("return_mid_pulse_failures = 99");
        $display("stop_during_load_failures = 99");
        $finish;
    end

endmodule
