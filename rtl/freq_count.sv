// ----------------------------------------------------------------------------
// freq_count.sv   both-edge clk_q count over reference cycles
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module freq_count (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        clk_q,
    input  logic        rst_q_n,
    input  logic        start,
    input  logic [6:0]  window,
    output logic        ready,
    output logic        done,
    output logic [11:0] count
);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] GATE  = 2'd1;
    localparam logic [1:0] DRAIN = 2'd2;

    localparam logic [3:0] DRAIN_LIMIT = 4'd12;

    logic [1:0]  state;
    logic [6:0]  cycles;
    logic [3:0]  drain;
    logic        gate;
    logic        seen;
    logic        active_ref;

    logic        enable_rise;
    logic        enable_fall;
    logic        enable_rise_last;
    logic        enable_fall_last;
    logic [10:0] count_rise;
    logic [10:0] count_fall;
    logic        fall_meta;

    // ------------------------------------------------------------------------
    // Reference side
    // ------------------------------------------------------------------------
    sync active_sync (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     (enable_rise | enable_fall),
        .q     (active_ref)
    );

    assign ready = state == IDLE && !active_ref;

    // The window is held open for exactly the requested reference cycles.
    // Both clk_q edges see it through synchronisers of equal depth, and the
    // counted span differs from the window by at most one clk_q period. A
    // window that the clk_q side never acknowledged, or that it did not close
    // in time, is reported as a count of zero, because the ring has stopped.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state  <= IDLE;
            cycles <= 7'd0;
            drain  <= 4'd0;
            gate   <= 1'b0;
            seen   <= 1'b0;
            done   <= 1'b0;
            count  <= 12'd0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start && ready) begin
                        state  <= GATE;
                        gate   <= 1'b1;
                        seen   <= 1'b0;
                        cycles <= window - 7'd1;
                    end
                end

                GATE: begin
                    if (active_ref) seen <= 1'b1;
                    if (cycles == 7'd0) begin
                        state <= DRAIN;
                        gate  <= 1'b0;
                        drain <= 4'd0;
                    end else begin
                        cycles <= cycles - 7'd1;
                    end
                end

                DRAIN: begin
                    drain <= drain + 4'd1;
                    if (!active_ref || drain == DRAIN_LIMIT) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        if (seen && !active_ref)
                            count <= {1'b0, count_rise} + {1'b0, count_fall};
                        else
                            count <= 12'd0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // clk_q side
    // ------------------------------------------------------------------------
    sync rise_sync (
        .clk   (clk_q),
        .rst_n (rst_q_n),
        .d     (gate),
        .q     (enable_rise)
    );

    always_ff @(negedge clk_q or negedge rst_q_n) begin
        if (!rst_q_n) begin
            fall_meta   <= 1'b0;
            enable_fall <= 1'b0;
        end else begin
            fall_meta   <= gate;
            enable_fall <= fall_meta;
        end
    end

    // Rising edges
    always_ff @(posedge clk_q or negedge rst_q_n) begin
        if (!rst_q_n) begin
            enable_rise_last <= 1'b0;
            count_rise       <= 11'd0;
        end else begin
            enable_rise_last <= enable_rise;
            if (enable_rise && !enable_rise_last)
                count_rise <= 11'd1;
            else if (enable_rise && count_rise != 11'h7ff)
                count_rise <= count_rise + 11'd1;
        end
    end

    // Falling edges
    always_ff @(negedge clk_q or negedge rst_q_n) begin
        if (!rst_q_n) begin
            enable_fall_last <= 1'b0;
            count_fall       <= 11'd0;
        end else begin
            enable_fall_last <= enable_fall;
            if (enable_fall && !enable_fall_last)
                count_fall <= 11'd1;
            else if (enable_fall && count_fall != 11'h7ff)
                count_fall <= count_fall + 11'd1;
        end
    end

endmodule
