// Frequency self-test

module hogard_ctrl_freq_test #(
    parameter int WINDOW = 8192,
    parameter int EXPECTED = 10240,
    parameter int TOLERANCE = 1,
    parameter int START_WAIT = 16,
    parameter int GUARD = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        lost,
    input  logic [15:0] monitor,
    output logic        mon_en,
    output logic        busy,
    output logic        done,
    output logic [15:0] count,
    output logic        fail
);

    typedef enum logic [1:0] {
        IDLE,
        WARM,
        WINDOW_OPEN,
        GUARD_WAIT
    } step_t;

    step_t       step;
    logic [13:0] timer;
    logic [1:0]  last;
    logic [1:0]  increment;
    logic [15:0] counted;
    logic        spoiled;

    assign mon_en    = step != IDLE;
    assign busy      = step != IDLE;
    assign increment = monitor[1:0] - last;

    // Count clk_mon over 16384 reference cycles
    // The count adds each cycle's increment of the monitor count, at most two, which keeps the
    // carry chain of an incrementer instead of a 16-bit subtraction at the end.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step    <= IDLE;
            timer   <= '0;
            last    <= '0;
            counted <= '0;
            spoiled <= 1'b0;
            done    <= 1'b0;
            count   <= '0;
            fail    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                step <= IDLE;
            end else begin
                case (step)
                    IDLE:
                        if (start) begin
                            timer <= 14'(START_WAIT);
                            step  <= WARM;
                        end

                    // Let the divide-by-32 start and its count reach this domain
                    WARM:
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            last    <= monitor[1:0];
                            counted <= '0;
                            spoiled <= 1'b0;
                            timer   <= 14'(WINDOW - 1);
                            step    <= WINDOW_OPEN;
                        end

                    WINDOW_OPEN: begin
                        if (lost)
                            spoiled <= 1'b1;
                        last    <= monitor[1:0];
                        counted <= counted + 16'(increment);
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            timer <= 14'(GUARD);
                            step  <= GUARD_WAIT;
                        end
                    end

                    // Count again if the reference went away during the window
                    GUARD_WAIT:
                        if (lost || spoiled) begin
                            timer <= '0;
                            step  <= WARM;
                        end else if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            count <= counted;
                            fail  <= counted < 16'(EXPECTED - TOLERANCE) || counted > 16'(EXPECTED + TOLERANCE);
                            done  <= 1'b1;
                            step  <= IDLE;
                        end

                    default:
                        step <= IDLE;
                endcase
            end
        end

endmodule
