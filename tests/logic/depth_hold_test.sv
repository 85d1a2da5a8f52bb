// Stopped-reference depth load test
`timescale 1ns / 1ps

module depth_hold_test;

    logic fb = 1'b0;
    logic rst_n = 1'b0;
    logic ref_lost = 1'b0;
    logic locked = 1'b1;
    logic idle_at_zero = 1'b1;
    logic taken = 1'b1;
    logic force_depth, force_load;
    int   failures = 0;

    depth_hold dut (
        .fb           (fb),
        .rst_n        (rst_n),
        .ref_lost     (ref_lost),
        .locked       (locked),
        .idle_at_zero (idle_at_zero),
        .taken        (taken),
        .loader_depth (2'd0),
        .loader_load  (1'b0),
        .depth        (),
        .word_load    (),
        .force_depth  (force_depth),
        .force_load   (force_load)
    );

    always #10 fb = ~fb;

    task automatic expect_true(input bit condition, input string what);
        if (!condition) failures++;
        $display("depth_hold_test: %s  %s", condition ? "ok    " : "FAILED", what);
    endtask

    localparam int DEPTH = 0;
    localparam int LOAD = 1;

    function automatic logic output_of(input int which);
        return which == DEPTH ? force_depth : force_load;
    endfunction

    // Count fb cycles until an output reaches a level, up to a limit
    task automatic cycles_until(input int limit, input int which, input logic level, output int cycles);
        cycles = 0;
        while (output_of(which) !== level && cycles < limit) begin
            @(posedge fb);
            #1 cycles++;
        end
    endtask

    // Count the cycles in which an output stays at a level, up to a limit
    task automatic cycles_steady(input int limit, input int which, input logic level, output int cycles);
        cycles = 0;
        while (output_of(which) === level && cycles < limit) begin
            @(posedge fb);
            #1 cycles++;
        end
    endtask

    // Raise ref_lost and expect no force within 20 cycles
    task automatic expect_no_force(input string what);
        bit forced = 1'b0;
        @(negedge fb) ref_lost = 1'b1;
        repeat (20) begin
            @(posedge fb);
            #1 if (force_depth || force_load) forced = 1'b1;
        end
        ref_lost = 1'b0;
        expect_true(!forced, what);
    endtask

    initial begin
        int cycles;
        #25 rst_n = 1'b1;
        repeat (10) @(posedge fb);

        $display("depth_hold_test: reference lost in lock at depth 0");
        @(negedge fb) ref_lost = 1'b1;
        cycles_until(10, DEPTH, 1'b1, cycles);
        expect_true(cycles <= 4, $sformatf("depth forced %0d fb cycles after the flag, at most 4", cycles));
        expect_true(!force_load, "word_load waits a cycle after the depth");
        cycles_until(3, LOAD, 1'b1, cycles);
        cycles_steady(10, LOAD, 1'b1, cycles);
        expect_true(cycles == 4, $sformatf("word_load high for %0d fb cycles, 4", cycles));
        cycles_steady(20, LOAD, 1'b0, cycles);
        expect_true(cycles == 20, "a single word_load pulse");

        $display("depth_hold_test: reference back, stale taken");
        ref_lost = 1'b0;
        cycles_steady(50, DEPTH, 1'b1, cycles);
        expect_true(cycles == 50, "the depth stays forced while taken has not fallen");

        $display("depth_hold_test: reference domain loads depth 1");
        taken = 1'b0;
        repeat (10) @(posedge fb);
        expect_true(force_depth, "the depth stays forced while the reference domain loads");
        taken = 1'b1;
        cycles_until(10, DEPTH, 1'b0, cycles);
        expect_true(!force_depth && cycles <= 4, $sformatf("the depth is given back %0d fb cycles after taken", cycles));
        expect_true(!force_load, "no word_load at the hand-back");

        $display("depth_hold_test: losses that must not force");
        repeat (10) @(posedge fb);
        locked = 1'b0;
        repeat (4) @(posedge fb);
        expect_no_force("no force out of lock");
        locked = 1'b1;
        idle_at_zero = 1'b0;
        repeat (4) @(posedge fb);
        expect_no_force("no force while a pair is waiting or the depth is above 0");

        $display("depth_hold_failures = %0d", failures);
        $finish;
    end

    // Give up on a test that hangs
    initial begin
        #100000;
        $display("depth_hold_test: timed out");
        $display("depth_hold_failures = 99");
        $finish;
    end

endmodule
