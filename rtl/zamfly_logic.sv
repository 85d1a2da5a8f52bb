// zamfly control logic

module zamfly_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        pfd_dn,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        trip_a,
    input  logic        trip_b,
    input  logic        trip_c,
    input  logic        trip_d,
    input  logic        trip_seen,
    input  logic        stretching,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        cal_fail,
    output logic [2:0]  band,
    output logic [1:0]  pump_code,
    output logic        pump_en,
    output logic        preset,
    output logic [4:0]  preset_code,
    output logic [4:0]  word,
    output logic [1:0]  depth,
    output logic        word_load,
    output logic        selector_run,
    output logic [3:0]  threshold,
    output logic [4:0]  trim_a,
    output logic [4:0]  trim_b,
    output logic [4:0]  trim_c,
    output logic [4:0]  trim_d,
    output logic        trim_mode,
    output logic        clear,
    output logic        hold_stretch,
    // release is a keyword of SystemVerilog, so the port keeps its name escaped.
    output logic        \release
);

    logic        rst_n_ref;
    logic        beat;
    logic        acknowledge;
    logic        top_fb;
    logic        ref_lost_fb;
    logic        request_fb;
    logic [9:0]  synced;
    logic        top;
    logic        request;
    logic        ref_lost;
    logic        lost_seen;
    logic        force_depth;
    logic        force_load;
    logic        forced;
    logic        idle_at_zero;
    logic        taken;
    logic [1:0]  depth_loaded;
    logic        word_load_ref;
    logic [3:0]  trip;
    logic        trip_seen_ref;
    logic        stretching_ref;

    logic        window_run;
    logic        window_long;
    logic        window_paired;
    logic        window_done;
    logic        window_unstable;
    logic [11:0] window_count;
    logic        locked_ref;
    logic        pump_en_ref;
    logic        preset_ref;
    logic        loop_closed;
    logic        trim_start;
    logic        trim_done;
    logic        clear_request;
    logic        running;
    logic        hold;
    logic        hold_ref;
    logic        hold_ready;
    logic [15:0] trip_count;
    logic        override_enable;
    logic [2:0]  override_band;
    logic        override_written;

    reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_n_sync (rst_n_ref)
    );

    // Heartbeat for the watchdog in the fb domain
    heartbeat reference_beat (
        .clk         (ref_clk),
        .rst_n       (rst_n_ref),
        .request     (request),
        .beat        (beat),
        .acknowledge (acknowledge),
        .lost        (ref_lost)
    );

    fb_counter fb_domain (
        .fb          (fb),
        .rst_n       (rst_n),
        .heartbeat   (beat),
        .acknowledge (acknowledge),
        .locked      (locked_ref),
        .pfd_dn      (pfd_dn),
        .top         (top_fb),
        .ref_lost    (ref_lost_fb),
        .request     (request_fb)
    );

    // Bring the slow fb-domain bits and the comparator flags onto the reference
    bit_sync #(.WIDTH(10)) inputs_sync (
        .clk   (ref_clk),
        .rst_n (rst_n_ref),
        .in    ({force_depth, ref_lost_fb, top_fb, request_fb, trip_d, trip_c, trip_b, trip_a, trip_seen,
                 stretching}),
        .out   (synced)
    );

    assign {forced, lost_seen, top, request, trip, trip_seen_ref, stretching_ref} = synced;

    // Load depth 1 from the fb domain while the reference is stopped at depth 0
    depth_hold stopped_depth (
        .fb           (fb),
        .rst_n        (rst_n),
        .ref_lost     (ref_lost_fb),
        .locked       (locked_ref),
        .idle_at_zero (idle_at_zero),
        .taken        (taken),
        .loader_depth (depth_loaded),
        .loader_load  (word_load_ref),
        .depth        (depth),
        .word_load    (word_load),
        .force_depth  (force_depth),
        .force_load   (force_load)
    );

    window_counter window (
        .clk         (ref_clk),
        .rst_n       (rst_n_ref),
        .top         (top),
        .run         (window_run),
        .long_window (window_long),
        .paired      (window_paired),
        .discard     (ref_lost),
        .done        (window_done),
        .unstable    (window_unstable),
        .count       (window_count)
    );

    sequencer control (
        .clk             (ref_clk),
        .rst_n           (rst_n_ref),
        .restart         (override_written),
        .override_enable (override_enable),
        .override_band   (override_band),
        .ref_lost        (ref_lost),
        .window_run      (window_run),
        .window_long     (window_long),
        .window_paired   (window_paired),
        .window_done     (window_done),
        .window_unstable (window_unstable),
        .window_count    (window_count),
        .locked          (locked_ref),
        .loop_closed     (loop_closed),
        .trim_start      (trim_start),
        .trim_done       (trim_done),
        .clear_request   (clear_request),
        .running         (running),
        .hold            (hold),
        .hold_ready      (hold_ready),
        .band            (band),
        .pump_code       (pump_code),
        .pump_en         (pump_en_ref),
        .preset          (preset_ref),
        .preset_code     (preset_code),
        .selector_run    (selector_run),
        .cal_fail        (cal_fail)
    );

    lock_detect lock (
        .clk         (ref_clk),
        .rst_n       (rst_n_ref),
        .enable      (loop_closed),
        .ref_lost    (ref_lost),
        .window_done (window_done),
        .count       (window_count),
        .locked      (locked_ref)
    );

    // Hold over while the reference is stopped. The reference domain has no clock then, so
    // the fb-domain flag itself drops locked, stops the pump and holds the stretch until the
    // reference domain has taken over. The preset stays open, so C1 keeps the last lock point.
    assign locked       = locked_ref & ~ref_lost_fb;
    assign pump_en      = pump_en_ref & ~ref_lost_fb;
    assign preset       = preset_ref;
    assign hold_stretch = ref_lost_fb | hold;
    assign hold_ref     = hold | lost_seen;

    trim_search trim (
        .clk       (ref_clk),
        .rst_n     (rst_n_ref),
        .start     (trim_start),
        .trip      (trip),
        .trim_mode (trim_mode),
        .done      (trim_done),
        .trim_a    (trim_a),
        .trim_b    (trim_b),
        .trim_c    (trim_c),
        .trim_d    (trim_d)
    );

    stretch_release stretch (
        .clk             (ref_clk),
        .rst_n           (rst_n_ref),
        .enable          (running),
        .clear_request   (clear_request),
        .hold            (hold_ref),
        .locked          (locked_ref),
        .trip_seen       (trip_seen_ref),
        .stretching      (stretching_ref),
        .clear           (clear),
        .release_stretch (\release ),
        .trip_count      (trip_count)
    );

    registers register_block (
        .clk              (ref_clk),
        .rst_n            (rst_n_ref),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_we           (reg_we),
        .reg_rdata        (reg_rdata),
        .locked           (locked_ref),
        .cal_fail         (cal_fail),
        .stretching       (stretching_ref),
        .band             (band),
        .pump_code        (pump_code),
        .preset_code      (preset_code),
        .trip_count       (trip_count),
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

endmodule
