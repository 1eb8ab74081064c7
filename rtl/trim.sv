// ----------------------------------------------------------------------------
// trim.sv   bias DAC code from a forced count difference
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module trim (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start_full,
    input  logic        start_renew,
    input  logic [3:0]  current,
    input  logic [3:0]  m,
    input  logic        count_ready,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        count_start,
    output logic [6:0]  count_window,
    output logic [3:0]  code,
    output logic [1:0]  pump_force,
    output logic        done,
    output logic        fail,
    output logic [3:0]  result
);

    localparam logic [6:0] WINDOW = 7'd64;
    localparam logic [3:0] SETTLE = 4'd8;
    localparam logic [3:0] START  = 4'd8;

    // 4.39 M counts in Q8, 5 MHz over 64 cycles times 1.0905 for (Cz+Cp)/Cz and the Cp pole
    localparam logic [10:0] TARGET_Q8 = 11'd1123;

    localparam logic [1:0] FORCE_OFF = 2'b00;
    localparam logic [1:0] FORCE_UP  = 2'b10;
    localparam logic [1:0] FORCE_DN  = 2'b01;

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] UP_WAIT  = 3'd1;
    localparam logic [2:0] UP_COUNT = 3'd2;
    localparam logic [2:0] DN_WAIT  = 3'd3;
    localparam logic [2:0] DN_COUNT = 3'd4;
    localparam logic [2:0] SEARCH   = 3'd5;

    // DAC law (16 + code) / (31 - code) in Q8
    function automatic logic [8:0] gain(input logic [3:0] c);
        case (c)
            4'd0:    gain = 9'd132;
            4'd1:    gain = 9'd145;
            4'd2:    gain = 9'd159;
            4'd3:    gain = 9'd174;
            4'd4:    gain = 9'd190;
            4'd5:    gain = 9'd207;
            4'd6:    gain = 9'd225;
            4'd7:    gain = 9'd245;
            4'd8:    gain = 9'd267;
            4'd9:    gain = 9'd291;
            4'd10:   gain = 9'd317;
            4'd11:   gain = 9'd346;
            4'd12:   gain = 9'd377;
            4'd13:   gain = 9'd412;
            4'd14:   gain = 9'd452;
            default: gain = 9'd496;
        endcase
    endfunction

    logic [2:0]  state;
    logic [3:0]  wait_cycles;
    logic        counting;
    logic        final_pass;
    logic [11:0] up_count;
    logic [11:0] difference;
    logic [3:0]  candidate;
    logic [3:0]  last;
    logic [3:0]  best;
    logic [28:0] best_error;
    logic [28:0] predicted;
    logic [28:0] wanted;
    logic [28:0] error;
    logic        waiting;
    logic        counted;

    assign count_window = WINDOW;
    assign waiting      = state == UP_WAIT || state == DN_WAIT;
    assign count_start  = waiting && wait_cycles == 4'd0 && !counting && count_ready;
    assign counted      = counting && count_done;

    // The difference scales with the DAC gain. Each candidate is compared as
    // difference * gain(candidate) against target * gain(measured code).
    assign predicted = {21'(difference) * 21'(gain(candidate)), 8'd0};
    assign wanted    = 29'(TARGET_Q8) * 29'(m) * 29'(gain(code));
    assign error     = predicted > wanted ? predicted - wanted : wanted - predicted;

    always_comb begin
        case (state)
            UP_WAIT, UP_COUNT: pump_force = FORCE_UP;
            DN_WAIT, DN_COUNT: pump_force = FORCE_DN;
            default:           pump_force = FORCE_OFF;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            wait_cycles <= 4'd0;
            counting    <= 1'b0;
            final_pass  <= 1'b0;
            code        <= START;
            up_count    <= 12'd0;
            difference  <= 12'd0;
            candidate   <= 4'd0;
            last        <= 4'd0;
            best        <= 4'd0;
            best_error  <= 29'h1fffffff;
            done        <= 1'b0;
            fail        <= 1'b0;
            result      <= START;
        end else if (abort) begin
            state    <= IDLE;
            counting <= 1'b0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (waiting && wait_cycles != 4'd0)
                wait_cycles <= wait_cycles - 4'd1;
            if (count_start)
                counting <= 1'b1;

            case (state)
                IDLE: begin
                    if (start_full || start_renew) begin
                        state       <= UP_WAIT;
                        code        <= start_full ? START : current;
                        final_pass  <= start_renew;
                        fail        <= 1'b0;
                        wait_cycles <= SETTLE;
                    end
                end

                UP_WAIT: if (count_start) state <= UP_COUNT;

                UP_COUNT: begin
                    if (counted) begin
                        counting    <= 1'b0;
                        up_count    <= count;
                        state       <= DN_WAIT;
                        wait_cycles <= SETTLE;
                    end
                end

                DN_WAIT: if (count_start) state <= DN_COUNT;

                DN_COUNT: begin
                    if (counted) begin
                        counting <= 1'b0;
                        if (up_count <= count) begin
                            fail  <= 1'b1;
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            difference <= up_count - count;
                            state      <= SEARCH;
                            best_error <= 29'h1fffffff;
                            candidate  <= final_pass && code != 4'd0 ? code - 4'd1 : 4'd0;
                            last       <= final_pass && code != 4'd15 ? code + 4'd1 : 4'd15;
                        end
                    end
                end

                // One candidate a cycle
                SEARCH: begin
                    if (error < best_error) begin
                        best_error <= error;
                        best       <= candidate;
                    end
                    if (candidate == last) begin
                        if (final_pass) begin
                            result <= error < best_error ? candidate : best;
                            state  <= IDLE;
                            done   <= 1'b1;
                        end else begin
                            code        <= error < best_error ? candidate : best;
                            final_pass  <= 1'b1;
                            state       <= UP_WAIT;
                            wait_cycles <= SETTLE;
                        end
                    end else begin
                        candidate <= candidate + 4'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
