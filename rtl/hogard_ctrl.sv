// HOGARD control logic

module hogard_ctrl (
    // Power-on reset, asynchronous, active low
    input  logic        por_n,

    // Loop
    input  logic        clk_half,
    input  logic        clk_fb,
    input  logic [1:0]  fb_state,
    input  logic        clk_mon,
    input  logic        cp_hold,
    input  logic        dcm_out,
    output logic        en,
    output logic [2:0]  band,
    output logic [3:0]  ilfd_code,
    output logic [3:0]  icp_code,
    output logic        vctrl_force,
    output logic [2:0]  vctrl_sel,
    output logic        mon_en,
    output logic        dcm_en,
    output logic [5:0]  dcm_tap,
    output logic        dcm_chop,
    output logic        dcm_clk,

    // Host
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        lock,
    output logic        irq
);

    // Settings after a reset: enabled, automatic, vctrl at V_mid, manual codes band 4, ILFD 8, pump 4
    localparam logic [16:0] SETTINGS_RESET = {1'b1, 1'b0, 1'b0, 3'd2, 3'd4, 4'd8, 4'd4};

    // Lock window counts that open the lock detector's clock
    localparam logic [4:0] WINDOW_WAKE = 5'd28;
    localparam logic [4:0] WINDOW_DONE = 5'd3;

    logic        rst_half_n;
    logic        rst_fb_n;
    logic        rst_mon_n;
    logic        rst_pclk_n;

    // Counts and the reference watchdog
    logic [6:0]  rise_gray;
    logic [6:0]  fall_gray;
    logic [15:0] monitor_gray;
    logic [15:0] monitor;
    logic [8:0]  cycles;
    logic        half_toggle;
    logic        lost_toggle;
    logic        lost_seen;
    logic        ack_toggle;
    logic        lost;
    logic        ref_lost;
    logic        cp_hold_seen;
    logic        held;
    logic [4:0]  window_count;
    logic        window_end;

    logic        ratio_request_toggle;
    logic        ratio_long;
    logic        ratio_done_toggle;
    logic [8:0]  ratio_result;

    // Host settings
    logic [19:0] command_sent;
    logic        command_request;
    logic        command_ack;
    logic [16:0] levels;
    logic [2:0]  events;
    logic        update;

    // Sequencer and lock detector, on their own gated clocks
    logic        sequencer_clk;
    logic        sequencer_enable;
    logic        sequencer_active;
    logic        watch_clk;
    logic        watch_enable;
    logic        lock_enable;
    logic        detector_locked;
    logic        detector_lol;
    logic        detector_busy;

    logic        core_lock;
    logic        lol;
    logic        lol_toggle;
    logic        busy;
    logic        sequencer_busy;
    logic        report_pending;
    logic [1:0]  cal_error;
    logic [8:0]  gain;
    logic [15:0] freq_count;
    logic        freq_fail;
    logic [6:0]  duty;
    logic [45:0] results;
    logic [45:0] captured;

    // Resets
    hogard_ctrl_reset half_reset (.clk(clk_half), .arst_n(por_n), .rst_n(rst_half_n));
    hogard_ctrl_reset fb_reset (.clk(clk_fb), .arst_n(por_n), .rst_n(rst_fb_n));
    hogard_ctrl_reset mon_reset (.clk(clk_mon), .arst_n(por_n), .rst_n(rst_mon_n));
    hogard_ctrl_reset pclk_reset (.clk(pclk), .arst_n(por_n), .rst_n(rst_pclk_n));

    // Feedback domain
    hogard_ctrl_feedback feedback (
        .clk_fb, .rst_n(rst_fb_n), .half_toggle, .ack_toggle,
        .rise_gray, .fall_gray, .lost_toggle, .ref_lost
    );

    // Monitor domain, which runs only while mon_en is high
    hogard_ctrl_gray_count #(.WIDTH(16)) monitor_count (.clk(clk_mon), .rst_n(rst_mon_n), .gray(monitor_gray));

    hogard_ctrl_ratio ratio (
        .clk_mon, .rst_n(rst_mon_n), .fb_state, .rise_gray, .fall_gray,
        .request_toggle(ratio_request_toggle), .long_window(ratio_long),
        .done_toggle(ratio_done_toggle), .result(ratio_result)
    );

    // Reference loss, pump hold and lock windows, always clocked
    hogard_ctrl_sync #(.WIDTH(2)) loop_sync (
        .clk(clk_half), .rst_n(rst_half_n), .d({lost_toggle, cp_hold}), .q({lost_seen, cp_hold_seen})
    );

    assign lost       = lost_seen != ack_toggle;
    assign window_end = window_count == 5'd31;

    always_ff @(posedge clk_half or negedge rst_half_n)
        if (!rst_half_n) begin
            half_toggle  <= 1'b0;
            ack_toggle   <= 1'b0;
            lol_toggle   <= 1'b0;
            window_count <= '0;
            held         <= 1'b0;
        end else begin
            half_toggle  <= ~half_toggle;
            ack_toggle   <= lost_seen;
            lol_toggle   <= lol_toggle ^ lol;
            window_count <= window_count + 1'b1;
            held         <= cp_hold_seen || (held && !window_end);
        end

    // Host settings
    hogard_ctrl_command #(.LEVELS_RESET(SETTINGS_RESET)) command (
        .clk(clk_half), .rst_n(rst_half_n), .sent(command_sent), .request(command_request), .ack(command_ack),
        .levels, .events, .update
    );

    // Sequencer clock, stopped while it has nothing to do
    assign sequencer_enable = sequencer_active || lost || detector_lol || update;

    hogard_ctrl_clock_gate sequencer_gate (.clk(clk_half), .enable(sequencer_enable), .gated(sequencer_clk));

    hogard_ctrl_gray_sync #(.WIDTH(16), .REGISTERED(1'b1)) monitor_sync (
        .clk(sequencer_clk), .rst_n(rst_half_n), .gray(monitor_gray), .count(monitor)
    );

    hogard_ctrl_sequencer sequencer (
        .clk(sequencer_clk), .rst_n(rst_half_n),
        .enable(levels[16]), .start(events[0]), .bist_freq(events[1]), .bist_duty(events[2]),
        .manual(levels[15]), .manual_force(levels[14]), .manual_sel(levels[13:11]),
        .manual_band(levels[10:8]), .manual_ilfd(levels[7:4]), .manual_icp(levels[3:0]),
        .lost, .detector_locked, .detector_lol, .lock_enable, .active(sequencer_active),
        .cycles, .monitor,
        .ratio_done_toggle, .ratio_result, .ratio_request_toggle, .ratio_long,
        .dcm_out,
        .en, .band, .ilfd_code, .icp_code, .vctrl_force, .vctrl_sel, .mon_en,
        .dcm_en, .dcm_tap, .dcm_chop, .dcm_clk,
        .lock(core_lock), .lol, .busy(sequencer_busy), .cal_error, .gain, .freq_count, .freq_fail, .duty
    );

    // ILFD cycle sampler and lock detector clock
    // Once locked it runs from four cycles before each window's end to three after it, long enough
    // to fill the sampler's pipeline and judge the window.
    assign watch_enable = sequencer_enable || detector_busy
                          || (lock_enable && (window_count >= WINDOW_WAKE || window_count <= WINDOW_DONE));

    hogard_ctrl_clock_gate watch_gate (.clk(clk_half), .enable(watch_enable), .gated(watch_clk));

    hogard_ctrl_ilfd_phase half_phase (
        .clk(watch_clk), .rst_n(rst_half_n), .fb_state, .rise_gray, .fall_gray, .cycles
    );

    hogard_ctrl_lock detector (
        .clk(watch_clk), .rst_n(rst_half_n), .enable(lock_enable), .lost, .window_end, .held, .cycles,
        .locked(detector_locked), .lol(detector_lol), .busy(detector_busy)
    );

    // Lock, dropped without a clock while the reference is lost
    assign lock = core_lock && !ref_lost;

    // Host port
    assign results = {band, ilfd_code, icp_code, cal_error, freq_fail, freq_count, duty, gain};

    hogard_ctrl_report #(.WIDTH(46)) report (
        .clk(clk_half), .rst_n(rst_half_n), .results, .pending(report_pending), .pclk, .presetn, .captured
    );

    // Busy until the host can read the results
    assign busy = sequencer_busy || report_pending;

    hogard_ctrl_apb #(.SETTINGS_RESET(SETTINGS_RESET)) apb (
        .pclk, .presetn, .rst_n(rst_pclk_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .results(captured), .lock, .busy, .lol_toggle, .ref_lost,
        .sent(command_sent), .request(command_request), .ack(command_ack), .irq
    );

endmodule
