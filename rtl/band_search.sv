// ----------------------------------------------------------------------------
// band_search.sv   band SAR, renewal step and window check
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module band_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start_search,
    input  logic        start_renew,
    input  logic        start_check,
    input  logic [3:0]  m,
    input  logic [3:0]  current,
    input  logic [7:0]  settle,
    input  logic        count_ready,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic [6:0]  count_window,
    output logic [3:0]  band,
    output logic [1:0]  vsel,
    output logic        done,
    output logic        no_band,
    output logic [3:0]  result
);

    localparam logic [6:0] WINDOW       = 7'd32;
    localparam logic [7:0] TRIAL_SETTLE = 8'd8;

    localparam logic [1:0] VPRE        = 2'd0;
    localparam logic [1:0] WINDOW_LOW  = 2'd1;
    localparam logic [1:0] WINDOW_HIGH = 2'd2;

    localparam logic [3:0] IDLE       = 4'd0;
    localparam logic [3:0] SAR_WAIT   = 4'd1;
    localparam logic [3:0] SAR_COUNT  = 4'd2;
    localparam logic [3:0] ZERO_WAIT  = 4'd3;
    localparam logic [3:0] ZERO_COUNT = 4'd4;
    localparam logic [3:0] OLD_WAIT   = 4'd5;
    localparam logic [3:0] OLD_COUNT  = 4'd6;
    localparam logic [3:0] NEW_WAIT   = 4'd7;
    localparam logic [3:0] NEW_COUNT  = 4'd8;
    localparam logic [3:0] LOW_WAIT   = 4'd9;
    localparam logic [3:0] LOW_COUNT  = 4'd10;
    localparam logic [3:0] HIGH_WAIT  = 4'd11;
    localparam logic [3:0] HIGH_COUNT = 4'd12;

    logic [3:0]  state;
    logic [7:0]  wait_cycles;
    logic        counting;
    logic [3:0]  code;
    logic [3:0]  bit_mask;
    logic [11:0] best_error;
    logic [11:0] first_error;
    logic [11:0] low_count;
    logic [11:0] target;
    logic [11:0] error;
    logic        fast;
    logic        waiting;
    logic        counted;

    assign target       = {3'b000, m, 5'b00000};
    assign fast         = count > target;
    assign error        = fast ? count - target : target - count;
    assign count_window = WINDOW;

    assign waiting     = state == SAR_WAIT || state == ZERO_WAIT || state == OLD_WAIT ||
                         state == NEW_WAIT || state == LOW_WAIT  || state == HIGH_WAIT;
    assign count_start = waiting && wait_cycles == 8'd0 && !counting && count_ready;
    assign counted     = counting && count_done;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            wait_cycles <= 8'd0;
            counting    <= 1'b0;
            code        <= 4'd0;
            bit_mask    <= 4'd0;
            band        <= 4'd0;
            vsel        <= VPRE;
            best_error  <= 12'hfff;
            first_error <= 12'd0;
            low_count   <= 12'd0;
            done        <= 1'b0;
            no_band     <= 1'b0;
            result      <= 4'd0;
        end else if (abort) begin
            state    <= IDLE;
            counting <= 1'b0;
            vsel     <= VPRE;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (waiting && wait_cycles != 8'd0)
                wait_cycles <= wait_cycles - 8'd1;
            if (count_start)
                counting <= 1'b1;

            case (state)
                IDLE: begin
                    vsel <= VPRE;
                    if (start_search) begin
                        state       <= SAR_WAIT;
                        code        <= 4'd0;
                        bit_mask    <= 4'b1000;
                        band        <= 4'b1000;
                        best_error  <= 12'hfff;
                        no_band     <= 1'b0;
                        wait_cycles <= TRIAL_SETTLE;
                    end else if (start_renew) begin
                        state       <= OLD_WAIT;
                        band        <= current;
                        result      <= current;
                        wait_cycles <= settle;
                    end else if (start_check) begin
                        state       <= LOW_WAIT;
                        band        <= current;
                        vsel        <= WINDOW_LOW;
                        wait_cycles <= settle;
                    end
                end

                // Successive approximation
                SAR_WAIT: if (count_start) state <= SAR_COUNT;

                SAR_COUNT: begin
                    if (counted) begin
                        counting <= 1'b0;
                        if (error < best_error) begin
                            best_error <= error;
                            result     <= band;
                        end
                        if (fast) code <= band;
                        if (bit_mask == 4'b0001) begin
                            if (!fast && code == 4'd0) begin
                                state       <= ZERO_WAIT;
                                band        <= 4'd0;
                                wait_cycles <= TRIAL_SETTLE;
                            end else begin
                                state <= IDLE;
                                done  <= 1'b1;
                            end
                        end else begin
                            state       <= SAR_WAIT;
                            bit_mask    <= bit_mask >> 1;
                            band        <= (fast ? band : code) | (bit_mask >> 1);
                            wait_cycles <= TRIAL_SETTLE;
                        end
                    end
                end

                // Band 0 after every trial was slow
                ZERO_WAIT: if (count_start) state <= ZERO_COUNT;

                ZERO_COUNT: begin
                    if (counted) begin
                        counting <= 1'b0;
                        if (error < best_error) result <= 4'd0;
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                // Renewal, one band either way
                OLD_WAIT: if (count_start) state <= OLD_COUNT;

                OLD_COUNT: begin
                    if (counted) begin
                        counting    <= 1'b0;
                        first_error <= error;
                        if (fast && band != 4'd15) begin
                            state       <= NEW_WAIT;
                            band        <= band + 4'd1;
                            wait_cycles <= TRIAL_SETTLE;
                        end else if (!fast && error != 12'd0 && band != 4'd0) begin
                            state       <= NEW_WAIT;
                            band        <= band - 4'd1;
                            wait_cycles <= TRIAL_SETTLE;
                        end else begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end
                end

                NEW_WAIT: if (count_start) state <= NEW_COUNT;

                NEW_COUNT: begin
                    if (counted) begin
                        counting <= 1'b0;
                        if (error < first_error) result <= band;
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                // Window ends
                LOW_WAIT: if (count_start) state <= LOW_COUNT;

                LOW_COUNT: begin
                    if (counted) begin
                        counting    <= 1'b0;
                        low_count   <= count;
                        state       <= HIGH_WAIT;
                        vsel        <= WINDOW_HIGH;
                        wait_cycles <= settle;
                    end
                end

                HIGH_WAIT: if (count_start) state <= HIGH_COUNT;

                HIGH_COUNT: begin
                    if (counted) begin
                        counting <= 1'b0;
                        no_band  <= (target < low_count && target < count) ||
                                    (target > low_count && target > count);
                        vsel     <= VPRE;
                        state    <= IDLE;
                        done     <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
