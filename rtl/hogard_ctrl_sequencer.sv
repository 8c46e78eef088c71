// Start-up, calibration and lock sequencer

module hogard_ctrl_sequencer #(
    parameter int CYCLE_WIDTH = 9,
    parameter int START_WAIT = 184,
    parameter int BAND_SETTLE = 16,
    parameter int BAND_WINDOW = 64,
    parameter int BAND_TARGET = 1280,
    parameter int BAND_LIMIT = 24,
    parameter int CODE_SETTLE = 8,
    parameter int SHORT_EXPECTED = 256,
    parameter int LONG_EXPECTED = 1024,
    parameter int RATIO_TOLERANCE = 2,
    parameter int TAP_SETTLE = 32,
    parameter int MID_SETTLE = 256,
    parameter int GAIN_WINDOW = 320,
    parameter int RELEASE_SETTLE = 32,
    parameter int ACQUIRE_TIMEOUT = 1600,
    parameter int REACQUIRE_TIMEOUT = 800
) (
    input  logic                   clk,
    input  logic                   rst_n,

    input  logic                   enable,
    input  logic                   start,
    input  logic                   bist_freq,
    input  logic                   bist_duty,
    input  logic                   manual,
    input  logic                   manual_force,
    input  logic [2:0]             manual_sel,
    input  logic [2:0]             manual_band,
    input  logic [3:0]             manual_ilfd,
    input  logic [3:0]             manual_icp,

    input  logic                   lost,
    input  logic                   detector_locked,
    input  logic                   detector_lol,
    output logic                   lock_enable,
    output logic                   active,
    input  logic [CYCLE_WIDTH-1:0] cycles,
    input  logic [15:0]            monitor,
    input  logic                   ratio_done_toggle,
    input  logic [CYCLE_WIDTH-1:0] ratio_result,
    output logic                   ratio_request_toggle,
    output logic                   ratio_long,
    input  logic                   dcm_out,

    output logic                   en,
    output logic [2:0]             band,
    output logic [3:0]             ilfd_code,
    output logic [3:0]             icp_code,
    output logic                   vctrl_force,
    output logic [2:0]             vctrl_sel,
    output logic                   mon_en,
    output logic                   dcm_en,
    output logic [5:0]             dcm_tap,
    output logic                   dcm_chop,
    output logic                   dcm_clk,

    output logic                   lock,
    output logic                   lol,
    output logic                   busy,
    output logic [1:0]             cal_error,
    output logic [CYCLE_WIDTH-1:0] gain,
    output logic [15:0]            freq_count,
    output logic                   freq_fail,
    output logic [6:0]             duty
);

    // Forcing taps
    localparam logic [2:0] TAP_LOW_OUTER  = 3'd0;
    localparam logic [2:0] TAP_MID        = 3'd2;
    localparam logic [2:0] TAP_HIGH_OUTER = 3'd4;

    // Measurement modes
    localparam logic [1:0] MODE_MONITOR = 2'd0;
    localparam logic [1:0] MODE_CYCLES  = 2'd1;
    localparam logic [1:0] MODE_SHORT   = 2'd2;
    localparam logic [1:0] MODE_LONG    = 2'd3;

    // Calibration errors
    localparam logic [1:0] ERROR_BAND = 2'd1;
    localparam logic [1:0] ERROR_ILFD = 2'd2;
    localparam logic [1:0] ERROR_LOCK = 2'd3;

    typedef enum logic [4:0] {
        OFF,
        MANUAL_START,
        BAND_TRY,
        BAND_ZERO,
        BAND_PICK,
        SWEEP,
        EDGE_PICK,
        EDGE_HIGH,
        EDGE_LOW,
        GAIN_LOW,
        GAIN_HIGH,
        RELEASE,
        ACQUIRE,
        LOCKED,
        REACQUIRE_HELD,
        REACQUIRE_MID,
        REACQUIRE_CLOSED,
        HOLD,
        FAILED
    } state_t;

    state_t      state;
    logic        restart;
    logic [7:0]  powered;
    logic        warm;

    // Measurement unit
    logic        job_start;
    logic [1:0]  job_mode;
    logic [9:0]  job_settle;
    logic [9:0]  job_length;
    logic        job_done;
    logic [15:0] job_value;
    logic        job_timed_out;
    logic        job_busy;

    // Calibrated codes
    logic [2:0]  cal_band;
    logic [3:0]  cal_ilfd;
    logic [3:0]  cal_icp;

    // Band search
    logic [2:0]  band_bits;
    logic [1:0]  band_position;
    logic [2:0]  band_trial;
    logic [15:0] slow_count;
    logic        slow_valid;
    logic [15:0] fast_count;
    logic        fast_valid;
    logic [15:0] slow_distance;
    logic [15:0] fast_distance;

    // ILFD sweep and edge tests
    logic [4:0]  sweep_code;
    logic [4:0]  run_start;
    logic [4:0]  run_length;
    logic [4:0]  best_start;
    logic [4:0]  best_length;
    logic [4:0]  window_low;
    logic [4:0]  window_high;
    logic [4:0]  window_sum;
    logic [4:0]  window_middle;
    logic        window_odd;
    logic [1:0]  candidate;
    logic        fail_high;
    logic [4:0]  candidate_code;
    logic        candidate_valid;
    logic signed [CYCLE_WIDTH-1:0] short_error;
    logic signed [CYCLE_WIDTH-1:0] long_error;
    logic        short_pass;
    logic        long_pass;
    logic [CYCLE_WIDTH-1:0] gain_low;
    logic [3:0]  gain_icp;

    // Timeouts
    logic [10:0] timeout;
    logic        after_calibration;

    // Self-tests
    logic        freq_pending;
    logic        duty_pending;
    logic        quiet;
    logic        freq_mon;
    logic        freq_busy;
    logic        freq_done;
    logic [15:0] freq_result;
    logic        freq_result_fail;
    logic        duty_busy;
    logic        duty_done;
    logic [6:0]  duty_result;
    logic        calibration_mon;
    logic        forced;
    logic [2:0]  forced_sel;

    hogard_ctrl_measure #(.CYCLE_WIDTH(CYCLE_WIDTH)) measure (
        .clk, .rst_n,
        .start(job_start), .abort(restart || !enable), .mode(job_mode), .settle(job_settle), .length(job_length),
        .lost, .cycles, .monitor,
        .ratio_done_toggle, .ratio_result, .ratio_request_toggle, .ratio_long,
        .done(job_done), .value(job_value), .timed_out(job_timed_out), .busy(job_busy)
    );

    hogard_ctrl_gain_rule gain_rule (.gain, .icp_code(gain_icp));

    assign warm    = powered == 8'(START_WAIT);
    assign restart = start || state == OFF || (state == HOLD && !manual);
    assign quiet   = state == LOCKED || state == HOLD || state == FAILED;

    hogard_ctrl_freq_test freq_test (
        .clk, .rst_n, .start(freq_pending && quiet && !freq_busy && !freq_done), .abort(!quiet), .lost, .monitor,
        .mon_en(freq_mon), .busy(freq_busy), .done(freq_done), .count(freq_result), .fail(freq_result_fail)
    );

    hogard_ctrl_duty_test duty_test (
        .clk, .rst_n, .start(duty_pending && quiet && !duty_busy && !duty_done), .abort(!quiet), .dcm_out,
        .dcm_en, .dcm_tap, .dcm_chop, .dcm_clk, .busy(duty_busy), .done(duty_done), .duty(duty_result)
    );

    // Band search arithmetic
    assign band_trial    = band_bits | (3'd1 << band_position);
    assign slow_distance = slow_count > 16'(BAND_TARGET) ? slow_count - 16'(BAND_TARGET) : 16'(BAND_TARGET) - slow_count;
    assign fast_distance = fast_count - 16'(BAND_TARGET);

    // Window and candidates
    // Candidates are the middle code and its neighbours inside the window. After the middle code
    // fails at V_hi' the faster neighbour (lower code) is tried first, otherwise the slower one.
    assign window_low    = best_start;
    assign window_high   = best_start + best_length - 1'b1;
    assign window_sum    = window_low + window_high;
    assign window_middle = window_sum >> 1;
    assign window_odd    = window_sum[0];

    always_comb begin
        case (candidate)
            2'd0:    candidate_code = window_middle;
            2'd1:    candidate_code = window_odd || !fail_high ? window_middle + 1'b1 : window_middle - 1'b1;
            default: candidate_code = fail_high ? window_middle + 1'b1 : window_middle - 1'b1;
        endcase
        candidate_valid = candidate_code >= window_low && candidate_code <= window_high
                          && !(candidate == 2'd2 && window_odd) && candidate != 2'd3;
    end

    // Ratio tests, read modulo 512 ILFD cycles
    assign short_error = $signed(job_value[CYCLE_WIDTH-1:0] - CYCLE_WIDTH'(SHORT_EXPECTED));
    assign long_error  = $signed(job_value[CYCLE_WIDTH-1:0] - CYCLE_WIDTH'(LONG_EXPECTED));
    assign short_pass  = !job_timed_out && short_error >= -RATIO_TOLERANCE && short_error <= RATIO_TOLERANCE;
    assign long_pass   = !job_timed_out && long_error >= -RATIO_TOLERANCE && long_error <= RATIO_TOLERANCE;

    // Outputs to the loop
    assign band      = manual ? manual_band : cal_band;
    assign ilfd_code = manual ? manual_ilfd : cal_ilfd;
    assign icp_code  = manual ? manual_icp : cal_icp;
    assign mon_en    = calibration_mon || freq_mon;
    assign vctrl_force = forced;
    assign vctrl_sel   = forced_sel;

    // Time since en rose, so that a start during start-up still waits for the oscillator
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            powered <= '0;
        else if (!en)
            powered <= '0;
        else if (!warm)
            powered <= powered + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state             <= OFF;
            en                <= 1'b0;
            forced            <= 1'b1;
            forced_sel        <= TAP_MID;
            calibration_mon   <= 1'b0;
            cal_band          <= 3'd4;
            cal_ilfd          <= 4'd8;
            cal_icp           <= 4'd4;
            job_start         <= 1'b0;
            job_mode          <= MODE_MONITOR;
            job_settle        <= '0;
            job_length        <= '0;
            band_bits         <= '0;
            band_position     <= '0;
            slow_count        <= '0;
            slow_valid        <= 1'b0;
            fast_count        <= '0;
            fast_valid        <= 1'b0;
            sweep_code        <= '0;
            run_start         <= '0;
            run_length        <= '0;
            best_start        <= '0;
            best_length       <= '0;
            candidate         <= '0;
            fail_high         <= 1'b0;
            gain_low          <= '0;
            gain              <= '0;
            lock_enable       <= 1'b0;
            timeout           <= '0;
            after_calibration <= 1'b0;
            lock              <= 1'b0;
            lol               <= 1'b0;
            cal_error         <= '0;
            freq_pending      <= 1'b0;
            duty_pending      <= 1'b0;
            freq_count        <= '0;
            freq_fail         <= 1'b0;
            duty              <= '0;
        end else begin
            job_start <= 1'b0;
            lol       <= 1'b0;

            // Self-test requests and results
            if (bist_freq && enable)
                freq_pending <= 1'b1;
            if (bist_duty && enable)
                duty_pending <= 1'b1;
            if (freq_done) begin
                freq_pending <= 1'b0;
                freq_count   <= freq_result;
                freq_fail    <= freq_result_fail;
            end
            if (duty_done) begin
                duty_pending <= 1'b0;
                duty         <= duty_result;
            end

            if (!enable) begin
                // Power down with vctrl held at V_mid
                state           <= OFF;
                en              <= 1'b0;
                forced          <= 1'b1;
                forced_sel      <= TAP_MID;
                calibration_mon <= 1'b0;
                lock_enable     <= 1'b0;
                lock            <= 1'b0;
                freq_pending    <= 1'b0;
                duty_pending    <= 1'b0;
            end else if (restart) begin
                // Power up, hold vctrl at V_mid and try band 4 once the oscillator has started
                // A band search from a running loop also waits MID_SETTLE, because vctrl may start as
                // high as V_hi' and the force buffer pulls it down by only 0.26 to 0.35 V a microsecond.
                en              <= 1'b1;
                forced          <= 1'b1;
                forced_sel      <= TAP_MID;
                calibration_mon <= 1'b1;
                lock_enable     <= 1'b0;
                lock            <= 1'b0;
                cal_error       <= '0;
                band_bits       <= '0;
                band_position   <= 2'd2;
                slow_valid      <= 1'b0;
                fast_valid      <= 1'b0;
                cal_band        <= 3'd4;
                cal_ilfd        <= 4'd8;
                job_start       <= 1'b1;
                job_mode        <= MODE_MONITOR;
                job_settle      <= 10'(!warm ? START_WAIT : manual ? TAP_SETTLE : MID_SETTLE);
                if (manual) begin
                    job_length <= '0;
                    state      <= MANUAL_START;
                end else begin
                    job_length <= 10'(BAND_WINDOW);
                    state      <= BAND_TRY;
                end
            end else begin
                case (state)
                    // Manual codes skip calibration
                    MANUAL_START:
                        if (job_done) begin
                            calibration_mon <= 1'b0;
                            if (manual_force) begin
                                state <= HOLD;
                            end else begin
                                job_start  <= 1'b1;
                                job_mode   <= MODE_MONITOR;
                                job_settle <= '0;
                                job_length <= '0;
                                state      <= RELEASE;
                            end
                        end

                    // Binary search for the last band at or below the target
                    BAND_TRY:
                        if (job_done) begin
                            if (job_value <= 16'(BAND_TARGET)) begin
                                band_bits  <= band_trial;
                                slow_count <= job_value;
                                slow_valid <= 1'b1;
                            end else begin
                                fast_count <= job_value;
                                fast_valid <= 1'b1;
                            end
                            if (band_position != '0) begin
                                band_position <= band_position - 1'b1;
                                cal_band      <= (job_value <= 16'(BAND_TARGET) ? band_trial : band_bits)
                                                 | (3'd1 << (band_position - 1'b1));
                                job_start     <= 1'b1;
                                job_mode      <= MODE_MONITOR;
                                job_settle    <= 10'(BAND_SETTLE);
                                job_length    <= 10'(BAND_WINDOW);
                            end else if (job_value > 16'(BAND_TARGET) && !slow_valid) begin
                                cal_band   <= 3'd0;
                                job_start  <= 1'b1;
                                job_mode   <= MODE_MONITOR;
                                job_settle <= 10'(BAND_SETTLE);
                                job_length <= 10'(BAND_WINDOW);
                                state      <= BAND_ZERO;
                            end else begin
                                state <= BAND_PICK;
                            end
                        end

                    // Band 0 was never measured
                    BAND_ZERO:
                        if (job_done) begin
                            slow_count <= job_value;
                            slow_valid <= 1'b1;
                            state      <= BAND_PICK;
                        end

                    // Keep the band whose centre is nearer the target
                    BAND_PICK: begin
                        if (fast_valid && (!slow_valid || fast_distance < slow_distance)) begin
                            cal_band <= band_bits + 1'b1;
                        end else begin
                            cal_band <= band_bits;
                        end
                        if ((fast_valid && (!slow_valid || fast_distance < slow_distance) ? fast_distance : slow_distance)
                            > 16'(BAND_LIMIT)) begin
                            cal_error       <= ERROR_BAND;
                            calibration_mon <= 1'b0;
                            state           <= FAILED;
                        end else begin
                            sweep_code  <= '0;
                            run_length  <= '0;
                            best_length <= '0;
                            cal_ilfd    <= 4'd0;
                            job_start   <= 1'b1;
                            job_mode    <= MODE_SHORT;
                            job_settle  <= 10'(BAND_SETTLE);
                            state       <= SWEEP;
                        end
                    end

                    // Short ratio test of every ILFD code at V_mid, keeping the longest run that passes
                    SWEEP:
                        if (job_done) begin
                            if (short_pass) begin
                                run_length <= run_length + 1'b1;
                                if (run_length == '0)
                                    run_start <= sweep_code;
                                if (run_length + 1'b1 > best_length) begin
                                    best_length <= run_length + 1'b1;
                                    best_start  <= run_length == '0 ? sweep_code : run_start;
                                end
                            end else begin
                                run_length <= '0;
                            end
                            if (sweep_code != 5'd15) begin
                                sweep_code <= sweep_code + 1'b1;
                                cal_ilfd   <= 4'(sweep_code + 1'b1);
                                job_start  <= 1'b1;
                                job_mode   <= MODE_SHORT;
                                job_settle <= 10'(CODE_SETTLE);
                            end else begin
                                candidate <= '0;
                                fail_high <= 1'b0;
                                state     <= EDGE_PICK;
                            end
                        end

                    // Try the next candidate at V_hi'
                    EDGE_PICK:
                        if (best_length == '0 || candidate == 2'd3) begin
                            cal_error       <= ERROR_ILFD;
                            forced_sel      <= TAP_MID;
                            calibration_mon <= 1'b0;
                            state           <= FAILED;
                        end else if (!candidate_valid) begin
                            candidate <= candidate + 1'b1;
                        end else begin
                            cal_ilfd   <= 4'(candidate_code);
                            forced_sel <= TAP_HIGH_OUTER;
                            job_start  <= 1'b1;
                            job_mode   <= MODE_LONG;
                            job_settle <= 10'(TAP_SETTLE);
                            state      <= EDGE_HIGH;
                        end

                    EDGE_HIGH:
                        if (job_done) begin
                            if (long_pass) begin
                                forced_sel <= TAP_LOW_OUTER;
                                job_start  <= 1'b1;
                                job_mode   <= MODE_LONG;
                                job_settle <= 10'(TAP_SETTLE);
                                state      <= EDGE_LOW;
                            end else begin
                                if (candidate == '0)
                                    fail_high <= 1'b1;
                                candidate <= candidate + 1'b1;
                                state     <= EDGE_PICK;
                            end
                        end

                    // Keep the first candidate that holds both outer taps
                    EDGE_LOW:
                        if (job_done) begin
                            if (long_pass) begin
                                calibration_mon <= 1'b0;
                                job_start       <= 1'b1;
                                job_mode        <= MODE_CYCLES;
                                job_settle      <= '0;
                                job_length      <= 10'(GAIN_WINDOW);
                                state           <= GAIN_LOW;
                            end else begin
                                candidate <= candidate + 1'b1;
                                state     <= EDGE_PICK;
                            end
                        end

                    // Count ILFD cycles at V_lo' and V_hi'
                    GAIN_LOW:
                        if (job_done) begin
                            gain_low   <= job_value[CYCLE_WIDTH-1:0];
                            forced_sel <= TAP_HIGH_OUTER;
                            job_start  <= 1'b1;
                            job_mode   <= MODE_CYCLES;
                            job_settle <= 10'(TAP_SETTLE);
                            job_length <= 10'(GAIN_WINDOW);
                            state      <= GAIN_HIGH;
                        end

                    GAIN_HIGH:
                        if (job_done) begin
                            gain       <= job_value[CYCLE_WIDTH-1:0] - gain_low;
                            forced_sel <= TAP_MID;
                            job_start  <= 1'b1;
                            job_mode   <= MODE_MONITOR;
                            job_settle <= 10'(RELEASE_SETTLE);
                            job_length <= '0;
                            state      <= RELEASE;
                        end

                    // Close the loop from V_mid
                    RELEASE:
                        if (job_done) begin
                            if (!manual)
                                cal_icp <= gain_icp;
                            forced            <= 1'b0;
                            lock_enable       <= 1'b1;
                            timeout           <= 11'(ACQUIRE_TIMEOUT);
                            after_calibration <= 1'b1;
                            state             <= ACQUIRE;
                        end

                    ACQUIRE, REACQUIRE_HELD, REACQUIRE_CLOSED:
                        if (detector_locked) begin
                            lock  <= 1'b1;
                            state <= LOCKED;
                        end else if (timeout != '0) begin
                            timeout <= timeout - 1'b1;
                        end else if (after_calibration) begin
                            forced      <= 1'b1;
                            forced_sel  <= TAP_MID;
                            lock_enable <= 1'b0;
                            cal_error   <= ERROR_LOCK;
                            state       <= FAILED;
                        end else begin
                            // Recalibrate with the oscillator already running
                            forced          <= 1'b1;
                            forced_sel      <= TAP_MID;
                            calibration_mon <= 1'b1;
                            lock_enable     <= 1'b0;
                            band_bits       <= '0;
                            band_position   <= 2'd2;
                            slow_valid      <= 1'b0;
                            fast_valid      <= 1'b0;
                            cal_band        <= 3'd4;
                            cal_ilfd        <= 4'd8;
                            job_start       <= 1'b1;
                            job_mode        <= MODE_MONITOR;
                            job_settle      <= 10'(MID_SETTLE);
                            job_length      <= 10'(BAND_WINDOW);
                            if (manual)
                                state <= RELEASE;
                            else
                                state <= BAND_TRY;
                        end

                    // Watch the loop
                    // A lost reference is waited out with the loop closed, because the PFD held the
                    // pump. A loss of lock starts again from V_mid.
                    LOCKED:
                        if (lost) begin
                            lock              <= 1'b0;
                            after_calibration <= 1'b0;
                            timeout           <= 11'(REACQUIRE_TIMEOUT);
                            state             <= REACQUIRE_HELD;
                        end else if (detector_lol) begin
                            lock              <= 1'b0;
                            lol               <= 1'b1;
                            after_calibration <= 1'b0;
                            forced            <= 1'b1;
                            forced_sel        <= TAP_MID;
                            lock_enable       <= 1'b0;
                            job_start         <= 1'b1;
                            job_mode          <= MODE_MONITOR;
                            job_settle        <= 10'(RELEASE_SETTLE);
                            job_length        <= '0;
                            state             <= REACQUIRE_MID;
                        end

                    REACQUIRE_MID:
                        if (job_done) begin
                            forced      <= 1'b0;
                            lock_enable <= 1'b1;
                            timeout     <= 11'(REACQUIRE_TIMEOUT);
                            state       <= REACQUIRE_CLOSED;
                        end

                    // Manual codes with vctrl held at the chosen tap
                    HOLD: begin
                        forced_sel <= manual_sel;
                        if (!manual_force) begin
                            forced_sel <= TAP_MID;
                            job_start  <= 1'b1;
                            job_mode   <= MODE_MONITOR;
                            job_settle <= 10'(RELEASE_SETTLE);
                            job_length <= '0;
                            state      <= RELEASE;
                        end
                    end

                    // Stay with vctrl at V_mid until restarted
                    FAILED: ;

                    default:
                        state <= OFF;
                endcase
            end
        end

    assign busy = !(state == OFF || quiet) || freq_busy || duty_busy || freq_pending || duty_pending;

    // Ask for the next clock while anything is left to do
    assign active = !(state == OFF || quiet) || restart || (!enable && state != OFF) || (en && !warm)
                    || (state == HOLD && forced_sel != manual_sel) || job_start || job_busy || lol
                    || freq_pending || duty_pending || freq_busy || duty_busy || freq_done || duty_done;

endmodule
