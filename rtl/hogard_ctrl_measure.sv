// Settle-and-count unit of the sequencer

module hogard_ctrl_measure #(
    parameter int CYCLE_WIDTH = 9,
    parameter int SUM_WIDTH = 11,
    parameter int GUARD = 3,
    parameter int RATIO_TIMEOUT = 256
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   abort,
    input  logic [1:0]             mode,
    input  logic [9:0]             settle,
    input  logic [9:0]             length,
    input  logic                   lost,
    input  logic [CYCLE_WIDTH-1:0] cycles,
    input  logic [15:0]            monitor,
    input  logic                   ratio_done_toggle,
    input  logic [CYCLE_WIDTH-1:0] ratio_result,
    output logic                   ratio_request_toggle,
    output logic                   ratio_long,
    output logic                   done,
    output logic [15:0]            value,
    output logic                   timed_out,
    output logic                   busy
);

    // Modes
    localparam logic [1:0] MODE_MONITOR = 2'd0;
    localparam logic [1:0] MODE_CYCLES  = 2'd1;
    localparam logic [1:0] MODE_SHORT   = 2'd2;
    localparam logic [1:0] MODE_LONG    = 2'd3;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        DRAIN,
        WINDOW,
        GUARD_WAIT,
        RATIO
    } step_t;

    step_t                  step;
    logic [1:0]             job;
    logic [9:0]             timer;
    logic [9:0]             window;
    logic                   spoiled;
    logic [CYCLE_WIDTH-1:0] first_cycles;
    logic [15:0]            first_monitor;
    logic [15:0]            counted;
    logic                   ratio_seen;
    logic [CYCLE_WIDTH-1:0] cycle_difference;
    logic [SUM_WIDTH-1:0]   sum;
    logic [SUM_WIDTH-1:0]   sum_next;
    logic                   second_half;

    hogard_ctrl_sync ratio_sync (.clk, .rst_n, .d(ratio_done_toggle), .q(ratio_seen));

    assign busy             = step != IDLE;
    assign ratio_long       = job == MODE_LONG;
    assign cycle_difference = cycles - first_cycles;

    // Weigh the monitor count of every cycle, the first half negative and the second positive
    // A window of N cycles then sums to N squared over 4 times the monitor rate per cycle, with the
    // sampling error of each cycle averaged, where a plain count keeps the error of its two ends.
    // The halves hold equal numbers of samples, so the count's starting value cancels, and the
    // sum is kept modulo 2^SUM_WIDTH, which holds any band's result with a short carry chain.
    assign sum_next = second_half ? sum + monitor[SUM_WIDTH-1:0] : sum - monitor[SUM_WIDTH-1:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step                 <= IDLE;
            job                  <= MODE_MONITOR;
            timer                <= '0;
            window               <= '0;
            spoiled              <= 1'b0;
            first_cycles         <= '0;
            first_monitor        <= '0;
            sum                  <= '0;
            second_half          <= 1'b0;
            counted              <= '0;
            ratio_request_toggle <= 1'b0;
            done                 <= 1'b0;
            value                <= '0;
            timed_out            <= 1'b0;
        end else if (abort) begin
            done <= 1'b0;
            step <= IDLE;
        end else begin
            done <= 1'b0;
            case (step)
                IDLE:
                    if (start) begin
                        job    <= mode;
                        timer  <= settle;
                        window <= length;
                        step   <= SETTLE;
                    end

                // Wait, then open the window or ask for the ratio test
                SETTLE:
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else if (job == MODE_SHORT || job == MODE_LONG) begin
                        timer <= 10'(RATIO_TIMEOUT);
                        step  <= DRAIN;
                    end else begin
                        first_cycles  <= cycles;
                        first_monitor <= monitor;
                        sum           <= '0;
                        second_half   <= window <= 10'd1;
                        spoiled       <= 1'b0;
                        timer         <= window;
                        step          <= WINDOW;
                    end

                // Let an abandoned test come back before asking again
                DRAIN:
                    if (ratio_seen == ratio_request_toggle) begin
                        ratio_request_toggle <= ~ratio_request_toggle;
                        timer                <= 10'(RATIO_TIMEOUT);
                        step                 <= RATIO;
                    end else if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        value     <= '0;
                        timed_out <= 1'b1;
                        done      <= 1'b1;
                        step      <= IDLE;
                    end

                // Count over whole clk_half cycles
                WINDOW: begin
                    if (lost)
                        spoiled <= 1'b1;
                    sum         <= sum_next;
                    second_half <= timer - 1'b1 <= (window >> 1);
                    if (timer > 10'd1) begin
                        timer <= timer - 1'b1;
                    end else begin
                        counted <= job == MODE_CYCLES ? 16'(cycle_difference) : 16'(sum_next);
                        timer   <= 10'(GUARD);
                        step    <= GUARD_WAIT;
                    end
                end

                // Hold the result until a loss that ended the window has had time to arrive
                GUARD_WAIT:
                    if (lost || spoiled) begin
                        timer <= '0;
                        step  <= SETTLE;
                    end else if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        value     <= counted;
                        timed_out <= 1'b0;
                        done      <= 1'b1;
                        step      <= IDLE;
                    end

                RATIO:
                    if (ratio_seen == ratio_request_toggle) begin
                        value     <= 16'(ratio_result);
                        timed_out <= 1'b0;
                        done      <= 1'b1;
                        step      <= IDLE;
                    end else if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        value     <= '0;
                        timed_out <= 1'b1;
                        done      <= 1'b1;
                        step      <= IDLE;
                    end

                default:
                    step <= IDLE;
            endcase
        end

endmodule
