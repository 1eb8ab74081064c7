// ----------------------------------------------------------------------------
// gear.sv   bandwidth gear timing
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module gear (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       trim,
    input  logic [7:0] hold1,
    input  logic [7:0] hold2,
    output logic [1:0] code,
    output logic       done
);

    localparam logic [1:0] GEAR1 = 2'd0;
    localparam logic [1:0] GEAR2 = 2'd1;
    localparam logic [1:0] GEAR3 = 2'd2;
    localparam logic [1:0] TRIM  = 2'd3;

    logic [1:0] state;
    logic [7:0] count;

    // Sequence
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= GEAR1;
            count <= 8'd0;
        end else if (trim) begin
            state <= TRIM;
            count <= 8'd0;
        end else if (start || state == TRIM) begin
            state <= GEAR1;
            count <= 8'd0;
        end else if (state == GEAR1 && count + 8'd1 >= hold1) begin
            state <= GEAR2;
            count <= 8'd0;
        end else if (state == GEAR2 && count + 8'd1 >= hold2) begin
            state <= GEAR3;
            count <= 8'd0;
        end else if (state != GEAR3) begin
            count <= count + 8'd1;
        end
    end

    // Output on the falling edge
    // The code moves half a reference period after the count, when the
    // detector's pulses of the rising edge are over, so no pump pulse is
    // cut by a change of cells or of Rz.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            code <= GEAR1;
            done <= 1'b0;
        end else begin
            code <= state;
            done <= state == GEAR3;
        end
    end

endmodule
