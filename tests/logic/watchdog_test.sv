// Reference watchdog test
`timescale 1ns / 1ps

module watchdog_test;

    logic ref_clk = 1'b0;
    logic fb = 1'b0;
    logic rst_n = 1'b0;
    logic ref_running = 1'b1;
    logic rst_n_ref;
    logic beat, acknowledge, lost, top, ref_lost, request_fb, request;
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
        .fb          (fb),
        .rst_n       (rst_n),
        .heartbeat   (beat),
        .acknowledge (acknowledge),
        .locked      (1'b0),
        .pfd_dn      (1'b0),
        .top         (top),
        .ref_lost    (ref_lost),
        .request     (request_fb)
    );

    bit_sync request_sync (.clk(ref_clk), .rst_n(rst_n_ref), .in(request_fb), .out(request));

    // 50 MHz reference that can stop, and fb 2% faster
    always #10 if (ref_running || ref_clk) ref_clk = ~ref_clk;
    always #9.8 fb = ~fb;

    always @(posedge fb) fb_edges++;
    always @(posedge ref_clk) if (lost) losses++;

    task automatic expect_true(input bit condition, input string what);
        if (!condition) failures++;
        $display("watchdog_test: %s  %s", condition ? "ok    " : "FAILED", what);
    endtask

    // Stop the reference for a while, then check the flag and the one answer
    task automatic gap(input int nanoseconds);
        int   start_edges;
        int   flagged_after;
        int   losses_before;
        bit   dropped;
        losses_before = losses;
        @(posedge ref_clk);
        ref_running = 1'b0;
        start_edges = fb_edges;
        flagged_after = -1;
        dropped = 1'b0;
        repeat (nanoseconds / 10) begin
            #10;
            if (ref_lost && flagged_after < 0) flagged_after = fb_edges - start_edges;
            if (flagged_after >= 0 && !ref_lost) dropped = 1'b1;
        end
        expect_true(flagged_after >= 12 && flagged_after <= 24,
                    $sformatf("flag %0d fb edges after the last reference edge, 12 to 24", flagged_after));
        expect_true(!dropped, "the flag holds while the reference is stopped");
        ref_running = 1'b1;
        start_edges = fb_edges;
        wait (!ref_lost);
        expect_true(fb_edges - start_edges <= 12,
                    $sformatf("the flag clears %0d fb edges after the reference returns", fb_edges - start_edges));
        repeat (200) @(posedge ref_clk);
        expect_true(losses == losses_before + 1, $sformatf("one loss answered (%0d)", losses - losses_before));
    endtask

    initial begin
        #25 rst_n = 1'b1;

        // Quiet while both clocks run
        repeat (1000) @(posedge ref_clk);
        expect_true(!ref_lost && losses == 0, "no flag while the reference runs");

        $display("watchdog_test: gap of 2 us");
        gap(2000);
        $display("watchdog_test: second gap of 1 us");
        gap(1000);

        $display("watchdog_failures = %0d", failures);
        $finish;
    end

    // Give up on a test that hangs
    initial begin
        #200000;
        $display("watchdog_test: timed out");
        $display("watchdog_failures = 99");
        $finish;
    end

endmodule
