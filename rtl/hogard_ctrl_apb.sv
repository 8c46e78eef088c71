// APB register block

module hogard_ctrl_apb #(
    parameter logic [16:0] SETTINGS_RESET = '0
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    input  logic [45:0] results,
    input  logic        lock,
    input  logic        busy,
    input  logic        lol_toggle,
    input  logic        ref_lost,

    output logic [19:0] sent,
    output logic        request,
    input  logic        ack,
    output logic        irq
);

    // Register addresses
    localparam logic [4:0] ADDR_CTRL   = 5'h00;
    localparam logic [4:0] ADDR_STATUS = 5'h04;
    localparam logic [4:0] ADDR_CAL    = 5'h08;
    localparam logic [4:0] ADDR_FREQ   = 5'h0C;
    localparam logic [4:0] ADDR_DUTY   = 5'h10;
    localparam logic [4:0] ADDR_GAIN   = 5'h14;

    logic        write;
    logic        write_ctrl;
    logic        write_cal;
    logic        settings_clk;
    logic [16:0] settings;
    logic        enable;
    logic        manual;
    logic        force_tap;
    logic [2:0]  tap;
    logic [2:0]  manual_band;
    logic [3:0]  manual_ilfd;
    logic [3:0]  manual_icp;
    logic [2:0]  events_pending;
    logic        ack_seen;
    logic        send;
    logic        send_clk;
    logic        lol_seen;
    logic        lol_last;
    logic        lol_sticky;
    logic        ref_lost_set;
    logic        ref_lost_sticky;
    logic        out_of_reset;
    logic        locked;
    logic        running;
    logic        ref_lost_held;

    // Result fields
    logic [2:0]  band;
    logic [3:0]  ilfd_code;
    logic [3:0]  icp_code;
    logic [1:0]  cal_error;
    logic        freq_fail;
    logic [15:0] freq_count;
    logic [6:0]  duty;
    logic [8:0]  gain;

    assign {band, ilfd_code, icp_code, cal_error, freq_fail, freq_count, duty, gain} = results;

    assign pready     = 1'b1;
    assign write      = psel && penable && pwrite;
    assign write_ctrl = write && paddr == ADDR_CTRL;
    assign write_cal  = write && paddr == ADDR_CAL && manual;
    assign settings   = {enable, manual, force_tap, tap, manual_band, manual_ilfd, manual_icp};
    assign irq        = lol_sticky || ref_lost_sticky;

    // Settings, clocked only by their writes
    hogard_ctrl_clock_gate settings_gate (.clk(pclk), .enable(write_ctrl || write_cal), .gated(settings_clk));

    always_ff @(posedge settings_clk or negedge presetn)
        if (!presetn)
            {enable, manual, force_tap, tap, manual_band, manual_ilfd, manual_icp} <= SETTINGS_RESET;
        else if (write_ctrl)
            {enable, manual, force_tap, tap} <= {pwdata[0], pwdata[4], pwdata[5], pwdata[8:6]};
        else
            {manual_band, manual_ilfd, manual_icp} <= {pwdata[2:0], pwdata[6:3], pwdata[10:7]};

    // Send the settings and the start requests to the clk_half domain
    // A snapshot goes out once the last one has been acknowledged, and requests written in the
    // meantime wait in events_pending, so none is lost and none is sent twice.
    hogard_ctrl_sync ack_sync (.clk(pclk), .rst_n(presetn), .d(ack), .q(ack_seen));

    assign send = ack_seen == request && (settings != sent[19:3] || events_pending != '0);

    hogard_ctrl_clock_gate send_gate (.clk(pclk), .enable(send), .gated(send_clk));

    always_ff @(posedge send_clk or negedge presetn)
        if (!presetn) sent <= {SETTINGS_RESET, 3'b000};
        else          sent <= {settings, events_pending};

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            request        <= 1'b0;
            events_pending <= '0;
        end else begin
            if (send)
                request <= ~request;
            events_pending <= (send ? 3'b000 : events_pending) | (write_ctrl ? pwdata[3:1] : 3'b000);
        end

    // Loss of lock, sticky until written with 1
    // The toggle's synchroniser is cleared by the power-on reset alone, because a host reset
    // that cleared it would turn an old loss of lock into a new one.
    hogard_ctrl_sync lol_sync (.clk(pclk), .rst_n, .d(lol_toggle), .q(lol_seen));

    always_ff @(posedge pclk or negedge rst_n)
        if (!rst_n) lol_last <= 1'b0;
        else        lol_last <= lol_seen;

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn)
            lol_sticky <= 1'b0;
        else if (lol_seen != lol_last)
            lol_sticky <= 1'b1;
        else if (write && paddr == ADDR_STATUS && pwdata[1])
            lol_sticky <= 1'b0;

    // Lost reference, set without a clock
    // ref_lost comes from a flip-flop in the clk_fb domain and sets this bit asynchronously, so the
    // bit and irq rise even when pclk is slow or stopped. It can't be cleared while ref_lost holds.
    // The host reset clears it on the first pclk edge after release, and until then the bit is
    // masked by out_of_reset, which keeps it known with no clock.
    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) out_of_reset <= 1'b0;
        else          out_of_reset <= 1'b1;

    always_ff @(posedge pclk or posedge ref_lost)
        if (ref_lost)
            ref_lost_set <= 1'b1;
        else if (!out_of_reset || (write && paddr == ADDR_STATUS && pwdata[2]))
            ref_lost_set <= 1'b0;

    assign ref_lost_sticky = ref_lost_set && out_of_reset;

    hogard_ctrl_sync #(.WIDTH(3)) status_sync (
        .clk(pclk), .rst_n(presetn), .d({lock, busy, ref_lost_sticky}), .q({locked, running, ref_lost_held})
    );

    // Read back
    always_comb begin
        prdata = '0;
        if (psel && !pwrite)
            case (paddr)
                ADDR_CTRL:   prdata = {7'd0, tap, force_tap, manual, 3'd0, enable};
                ADDR_STATUS: prdata = {9'd0, freq_fail, cal_error, running, ref_lost_held, lol_sticky, locked};
                ADDR_CAL:    prdata = {5'd0, icp_code, ilfd_code, band};
                ADDR_FREQ:   prdata = freq_count;
                ADDR_DUTY:   prdata = {9'd0, duty};
                ADDR_GAIN:   prdata = {7'd0, gain};
                default:     prdata = '0;
            endcase
    end

endmodule
