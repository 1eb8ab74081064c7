// ----------------------------------------------------------------------------
// lor_det.sv   loss-of-reference detector on clk_q
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module lor_det (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       clk_q,
    input  logic       rst_n,
    input  logic       arm,
    input  logic       clear,
    input  logic       wide,
    input  logic [3:0] m,
    output logic       lor
);

    logic       toggle;
    logic       ready;
    logic       toggle_meta;
    logic       toggle_sync;
    logic       toggle_last;
    logic [4:0] cycles;
    logic [4:0] threshold;
    logic       arm_n;

    // Reference toggle
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) toggle <= 1'b0;
        else            toggle <= !toggle;
    end

    // Arm and clear
    // The detector is held reset while the ring is stopped and while seq
    // clears it. arm is the ring enable itself. The detector is therefore
    // armed the moment the ring starts at wake, before any reference edge.
    assign arm_n = rst_n && arm && !clear;

    sync arm_sync (
        .clk   (clk_q),
        .rst_n (arm_n),
        .d     (1'b1),
        .q     (ready)
    );

    // Threshold in clk_q cycles
    // A reference edge clears the count up to 3 clk_q cycles late, and lor is
    // a flop after the compare. lor therefore rises threshold + 4 cycles
    // after the last edge. Near lock a period holds N/4 clk_q cycles, and the
    // synchroniser can add one.
    //   N = 16: threshold 7, at most 5 counted, lor at 11 ns (2.75 Tref)
    //   N = 24: threshold 9, at most 7 counted, lor at 8.7 ns (2.2 Tref)
    // The freeze at about 1.25 Tref holds the ring near its lock frequency,
    // and these times hold in every gear. A ring left at its 30% floor would
    // still reach the threshold, but later. The trim, the window check and
    // the renewal keep the ring within about 15% of the target, which still
    // counts below the threshold. During the bias wait and the band search
    // the ring can run at 2.2 GHz (9 cycles a period). 24 is used there,
    // which flags at 12.7 ns at 2.2 GHz.
    assign threshold = wide ? 5'd24 : ({1'b0, m} >> 1) + 5'd3;

    // Count since the last reference edge
    always_ff @(posedge clk_q or negedge arm_n) begin
        if (!arm_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            cycles      <= 5'd0;
            lor         <= 1'b0;
        end else begin
            toggle_meta <= toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
            if (!ready || toggle_sync != toggle_last)
                cycles <= 5'd0;
            else if (cycles != 5'd31)
                cycles <= cycles + 5'd1;
            if (ready && cycles >= threshold)
                lor <= 1'b1;
        end
    end

endmodule
