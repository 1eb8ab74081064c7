// ----------------------------------------------------------------------------
// lock_det.sv   lock and drift flags
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module lock_det (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        settled,
    input  logic [3:0]  m,
    input  logic        up,
    input  logic        dn,
    input  logic        win_lo,
    input  logic        win_hi,
    input  logic        count_ready,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic [6:0]  count_window,
    output logic        lock,
    output logic        drift
);

    localparam logic [6:0] WINDOW       = 7'd32;
    localparam logic [1:0] GOOD_WINDOWS = 2'd2;
    localparam logic [1:0] BAD_WINDOWS  = 2'd2;

    logic        counting;
    logic        up_fall;
    logic        dn_fall;
    logic        wide;
    logic [11:0] target;
    logic        match;
    logic [1:0]  good;
    logic [1:0]  bad;
    logic        lo_sync;
    logic        hi_sync;

    assign target       = {3'b000, m, 5'b00000};
    assign match        = count + 12'd1 >= target && count <= target + 12'd1;
    assign count_window = WINDOW;
    assign count_start  = enable && !counting && count_ready;

    // Pulse width on the falling edge
    // Both detector outputs low half a period after the reference edge means
    // the pulses were narrow. The window logic reads these samples half a
    // cycle later, which leaves them time to settle.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            up_fall <= 1'b0;
            dn_fall <= 1'b0;
        end else begin
            up_fall <= up;
            dn_fall <= dn;
        end
    end

    // Window results
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            wide     <= 1'b0;
            good     <= 2'd0;
            bad      <= 2'd0;
            lock     <= 1'b0;
        end else if (!enable) begin
            counting <= 1'b0;
            wide     <= 1'b0;
            good     <= 2'd0;
            bad      <= 2'd0;
            lock     <= 1'b0;
        end else begin
            if (count_start) begin
                counting <= 1'b1;
                wide     <= 1'b0;
            end else if (up_fall || dn_fall) begin
                wide <= 1'b1;
            end

            if (counting && count_done) begin
                counting <= 1'b0;
                if (match && !wide) begin
                    bad <= 2'd0;
                    if (good != GOOD_WINDOWS) good <= good + 2'd1;
                    if (settled && good + 2'd1 >= GOOD_WINDOWS) lock <= 1'b1;
                end else begin
                    good <= 2'd0;
                    if (bad != BAD_WINDOWS) bad <= bad + 2'd1;
                    if (bad + 2'd1 >= BAD_WINDOWS) lock <= 1'b0;
                end
            end
        end
    end

    // Drift
    // A comparator held outside the window for one synchronised sample
    // raises drift. vmon samples once a reference period and holds its
    // outputs for a whole period, which makes more filtering unnecessary.
    sync lo_meta (.clk(clk_ref), .rst_n(rst_n), .d(win_lo), .q(lo_sync));
    sync hi_meta (.clk(clk_ref), .rst_n(rst_n), .d(win_hi), .q(hi_sync));

    assign drift = lock && (lo_sync || hi_sync);

endmodule
