// Missed-reference detector test
`timescale 1ns / 1ps

module detector_test;

    logic ref_clk = 1'b0;
    logic fb = 1'b0;
    logic rst_n = 1'b0;
    logic ref_running = 1'b1;
    logic locked = 1'b0;
    logic up = 1'b0;
    logic dn = 1'b0;
    logic pfd_dn;
    logic fb_tree = 1'b0;
    real  tree_delay = 0.0;
    logic rst_n_ref;
    logic beat, acknowledge, lost, top, ref_lost, request_fb, request;
    logic grid = 1'b0;
    real  fb_delay = 3.0;
    bit   fb_fast = 1'b0;
    int   failures = 0;
    int   losses = 0;
    int   fb_edges = 0;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_n_ref));

    heartbeat reference_beat (
        .clk         (ref_clk),
        .rst_n       (rst_n_ref),
        .request     (request),
        .beat        (beat),
        .acknowledge (acknowledge),
        .lost        (lost)
    );

    fb_counter fb_domain (
        .fb          (fb_tree),
        .rst_n       (rst_n),
        .heartbeat   (beat),
        .acknowledge (acknowledge),
        .locked      (locked),
        .pfd_dn      (pfd_dn),
        .top         (top),
        .ref_lost    (ref_lost),
        .request     (request_fb)
    );

    bit_sync request_sync (.clk(ref_clk), .rst_n(rst_n_ref), .in(request_fb), .out(request));

    // 50 MHz reference that can stop, and fb at a set delay from its grid or 5% fast
    always #10 grid = ~grid;
    always @(grid) if (ref_running || ref_clk) ref_clk = grid;
    always @(posedge grid) begin
        if (!fb_fast) begin
            fb <= #(fb_delay) 1'b1;
            fb <= #(fb_delay + 10.0) 1'b0;
        end
    end
    always #9.5 if (fb_fast) fb = ~fb;

    // Phase detector with a 0.5 ns reset and 0.2 ns to the buffered dn
    always @(posedge ref_clk) up <= 1'b1;
    always @(posedge fb) dn <= 1'b1;
    always @(posedge up or posedge dn) if (up && dn) #0.5 {up, dn} = 2'b00;
    assign #0.2 pfd_dn = dn;

    // Delay fb to the logic by its clock tree
    always @(fb) fb_tree <= #(tree_delay) fb;

    // Drop lock on each answered loss, as the reference domain does
    always @(posedge fb) fb_edges++;
    always @(posedge ref_clk) if (lost) begin
        losses++;
        locked <= 1'b0;
    end

    task automatic expect_true(input bit condition, input string what);
        if (!condition) failures++;
        $display("detector_test: %s  %s", condition ? "ok    " : "FAILED", what);
    endtask

    // Run both clocks and count flags
    task automatic quiet_run(input int cycles, input string what);
        int flags;
        int losses_before;
        flags = 0;
        losses_before = losses;
        repeat (cycles) begin
            @(posedge fb);
            if (ref_lost) flags++;
        end
        expect_true(flags == 0 && losses == losses_before, $sformatf("no flag %s (%0d)", what, flags));
    endtask

    // Stop the reference for a while in lock, then check the flag and the one answer
    task automatic gap(input int nanoseconds);
        int   start_edges;
        int   flagged_after;
        int   losses_before;
        losses_before = losses;
        @(posedge ref_clk);
        #1 ref_running = 1'b0;
        start_edges = fb_edges;
        flagged_after = -1;
        repeat (nanoseconds / 10) begin
            #10;
            if (ref_lost && flagged_after < 0) flagged_after = fb_edges - start_edges;
        end
        expect_true(flagged_after >= 1 && flagged_after <= 3,
                    $sformatf("flag %0d fb edges after the last reference edge, 1 to 3", flagged_after));
        ref_running = 1'b1;
        wait (!ref_lost);
        repeat (200) @(posedge ref_clk);
        expect_true(losses == losses_before + 1, $sformatf("one loss answered (%0d)", losses - losses_before));
        expect_true(!ref_lost, "the flag clears after the answer");
    endtask

    initial begin
        #25 rst_n = 1'b1;

        // Lock with fb a little behind the reference, then a little ahead
        $display("detector_test: fb 3 ns after the reference, in lock");
        repeat (50) @(posedge ref_clk);
        locked = 1'b1;
        quiet_run(1000, "while both run in lock");
        $display("detector_test: gap of 0.3 us");
        gap(300);

        $display("detector_test: fb 3 ns before the reference, in lock");
        fb_delay = 17.0;
        repeat (50) @(posedge ref_clk);
        locked = 1'b1;
        quiet_run(1000, "while both run in lock");
        $display("detector_test: gap of 0.1 us");
        gap(100);

        // Reach the logic's flops while the PFD's dn pulse is still high
        $display("detector_test: fb 3 ns before the reference, 0.45 ns of clock tree to the logic, in lock");
        tree_delay = 0.45;
        repeat (50) @(posedge ref_clk);
        locked = 1'b1;
        quiet_run(1000, "with the clock tree delay in lock");
        $display("detector_test: gap of 0.1 us with the clock tree delay");
        gap(100);
        tree_delay = 0.0;

        // fb outruns the reference during calibration, with the pump off
        $display("detector_test: fb 5 percent fast, not locked");
        fb_fast = 1'b1;
        quiet_run(2000, "while fb outruns the reference out of lock");

        $display("detector_failures = %0d", failures);
        $finish;
    end

    // Give up on a test that hangs
    initial begin
        #200000;
        $display("detector_test: timed out");
        $display("detector_failures = 99");
        $finish;
    end

endmodule
