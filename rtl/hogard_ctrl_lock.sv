// Lock and loss-of-lock detector

module hogard_ctrl_lock #(
    parameter int CYCLE_WIDTH = 9,
    parameter int EXPECTED = 256,
    parameter int GOOD_WINDOWS = 4,
    parameter int GUARD = 3,
    parameter int LOCK_TOLERANCE = 2
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   enable,
    input  logic                   lost,
    input  logic                   window_end,
    input  logic                   held,
    input  logic [CYCLE_WIDTH-1:0] cycles,
    output logic                   locked,
    output logic                   lol,
    output logic                   busy
);

    logic [CYCLE_WIDTH-1:0]        first;
    logic                          primed;
    logic [1:0]                    guard_timer;
    logic                          pending;
    logic signed [CYCLE_WIDTH-1:0] error;
    logic signed [CYCLE_WIDTH-1:0] pending_error;
    logic                          pending_held;
    logic signed [3:0]             drift;
    logic signed [CYCLE_WIDTH-1:0] sum;
    logic [2:0]                    good;
    logic                          steady;

    assign error  = $signed(cycles - first - CYCLE_WIDTH'(EXPECTED));
    assign sum    = pending_error + $signed({{(CYCLE_WIDTH - 4){drift[3]}}, drift});
    assign steady = !pending_held && pending_error >= -1 && pending_error <= 1;
    assign busy   = pending || lol || (!enable && (locked || primed));

    // Compare ILFD cycles with 64 reference cycles at the end of every window
    // A window is judged GUARD cycles after it closes, so that a reference loss whose report
    // arrives just after the close throws the window away instead of calling a loss of lock.
    // The clock of this block only runs around window ends once the loop is locked.
    // The sum restarts from 0 when lock is declared, because the phase that acquisition began from
    // can leave it at -2 to +2 once the loop has settled. In lock it may then reach 1 from the
    // sampler and 1 from the last of the settling. A step of one reference period (4 ILFD cycles)
    // gives at least 3, so a tolerance of 2 reports it whatever the count phase, where 3 would not.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first         <= '0;
            primed        <= 1'b0;
            guard_timer   <= '0;
            pending       <= 1'b0;
            pending_error <= '0;
            pending_held  <= 1'b0;
            drift         <= '0;
            good          <= '0;
            locked        <= 1'b0;
            lol           <= 1'b0;
        end else begin
            lol <= 1'b0;
            if (!enable || lost) begin
                primed  <= 1'b0;
                pending <= 1'b0;
                drift   <= '0;
                good    <= '0;
                locked  <= 1'b0;
            end else begin
                // Close a window and open the next
                if (window_end) begin
                    first  <= cycles;
                    primed <= 1'b1;
                    if (primed) begin
                        pending       <= 1'b1;
                        pending_error <= error;
                        pending_held  <= held;
                        guard_timer   <= 2'(GUARD);
                    end
                end

                // Judge the closed window
                if (pending && !window_end) begin
                    if (guard_timer != '0) begin
                        guard_timer <= guard_timer - 1'b1;
                    end else begin
                        pending <= 1'b0;
                        if (!locked) begin
                            if (steady && sum >= -1 && sum <= 1) begin
                                drift <= 4'(sum);
                                good  <= good + 1'b1;
                                if (good == 3'(GOOD_WINDOWS - 1)) begin
                                    locked <= 1'b1;
                                    drift  <= '0;
                                end
                            end else begin
                                drift <= '0;
                                good  <= '0;
                            end
                        end else if (pending_held || sum < -LOCK_TOLERANCE || sum > LOCK_TOLERANCE) begin
                            locked <= 1'b0;
                            lol    <= 1'b1;
                            drift  <= '0;
                            good   <= '0;
                        end else begin
                            drift <= 4'(sum);
                        end
                    end
                end
            end
        end

endmodule
