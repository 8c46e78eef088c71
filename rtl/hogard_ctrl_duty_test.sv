// Duty-cycle self-test

module hogard_ctrl_duty_test #(
    parameter int SETTLE = 128,
    parameter int TOP_TAP = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       dcm_out,
    output logic       dcm_en,
    output logic [5:0] dcm_tap,
    output logic       dcm_chop,
    output logic       dcm_clk,
    output logic       busy,
    output logic       done,
    output logic [6:0] duty
);

    typedef enum logic [1:0] {
        IDLE,
        WARM,
        SEARCH
    } step_t;

    step_t      step;
    logic [7:0] timer;
    logic [2:0] slot;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic [5:0] first_code;
    logic [5:0] trial;
    logic [5:0] kept;
    logic       above;

    hogard_ctrl_sync decision_sync (.clk, .rst_n, .d(dcm_out), .q(above));

    assign busy  = step != IDLE;
    assign trial = code | (6'd1 << bit_index);
    assign kept  = above ? trial : code;

    // Search the ladder once with the chopper at 0 and once at 1
    // Each tap gets eight clk_half cycles. The comparator clock rises in cycles 1, 3, 5 and 7,
    // and the decision of cycle 5 has passed the synchroniser when the slot ends.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step       <= IDLE;
            timer      <= '0;
            slot       <= '0;
            bit_index  <= '0;
            code       <= '0;
            first_code <= '0;
            dcm_en     <= 1'b0;
            dcm_tap    <= '0;
            dcm_chop   <= 1'b0;
            dcm_clk    <= 1'b0;
            done       <= 1'b0;
            duty       <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                step    <= IDLE;
                dcm_en  <= 1'b0;
                dcm_clk <= 1'b0;
            end else begin
                case (step)
                    IDLE:
                        if (start) begin
                            dcm_en   <= 1'b1;
                            dcm_chop <= 1'b0;
                            dcm_tap  <= 6'(TOP_TAP / 2);
                            timer    <= 8'(SETTLE);
                            step     <= WARM;
                        end

                    // Let the average settle
                    WARM:
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            code      <= '0;
                            bit_index <= 3'd5;
                            slot      <= '0;
                            dcm_tap   <= 6'd32;
                            dcm_clk   <= 1'b0;
                            step      <= SEARCH;
                        end

                    SEARCH: begin
                        dcm_clk <= ~dcm_clk;
                        slot    <= slot + 1'b1;
                        if (slot == 3'd7) begin
                            if (bit_index != '0) begin
                                code      <= kept;
                                bit_index <= bit_index - 1'b1;
                                dcm_tap   <= kept | (6'd1 << (bit_index - 1'b1));
                            end else if (!dcm_chop) begin
                                first_code <= kept > 6'(TOP_TAP) ? 6'(TOP_TAP) : kept;
                                code       <= '0;
                                bit_index  <= 3'd5;
                                dcm_tap    <= 6'd32;
                                dcm_chop   <= 1'b1;
                            end else begin
                                duty    <= 7'(first_code) + 7'(kept > 6'(TOP_TAP) ? 6'(TOP_TAP) : kept) + 7'd1;
                                dcm_en  <= 1'b0;
                                dcm_clk <= 1'b0;
                                done    <= 1'b1;
                                step    <= IDLE;
                            end
                        end
                    end

                    default:
                        step <= IDLE;
                endcase
            end
        end

endmodule
