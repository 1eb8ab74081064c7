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
    input  logic       cold,
    input  logic [3:0] m,
    output logic       lor
);

    logic       toggle;
    logic       toggle_meta;
    logic       toggle_sync;
    logic       toggle_last;
    logic       reference;
    logic       arm_n;
    logic [4:0] setting_meta;
    logic [4:0] setting_sync;
    logic [4:0] setting_last;
    logic [1:0] quiet;
    logic [1:0] edges;
    logic [5:0] cycles;
    logic [5:0] gap;
    logic [6:0] margin;
    logic [5:0] threshold;
    logic [5:0] threshold_next;

    // ------------------------------------------------------------------------
    // Reference toggle
    // ------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) toggle <= 1'b0;
        else            toggle <= !toggle;
    end

    // The second stage runs on the falling edge of clk_q, which saves a clk_q
    // cycle of latency. It leaves half a cycle to resolve, at least 220 ps
    // at the ring's top.
    always_ff @(posedge clk_q or negedge arm_n) begin
        if (!arm_n) toggle_meta <= 1'b0;
        else        toggle_meta <= toggle;
    end

    always_ff @(negedge clk_q or negedge arm_n) begin
        if (!arm_n) toggle_sync <= 1'b0;
        else        toggle_sync <= toggle_meta;
    end

    // ------------------------------------------------------------------------
    // Arm and clear
    // ------------------------------------------------------------------------
    // arm is the ring enable itself, so the detector counts from the moment
    // the ring starts at wake, before any reference edge.
    assign arm_n = rst_n && arm && !clear;

    // ------------------------------------------------------------------------
    // Ratio and cold flag, synchronised
    // ------------------------------------------------------------------------
    // Both come from clk_ref flops. Their bits may arrive a cycle apart, so
    // the compare waits two quiet cycles after any change.
    always_ff @(posedge clk_q or negedge rst_n) begin
        if (!rst_n) begin
            setting_meta <= 5'b10000;
            setting_sync <= 5'b10000;
            setting_last <= 5'b10000;
        end else begin
            setting_meta <= {cold, m};
            setting_sync <= setting_meta;
            setting_last <= setting_sync;
        end
    end

    // ------------------------------------------------------------------------
    // Threshold
    // ------------------------------------------------------------------------
    // Once a whole reference period has been counted, the threshold is that
    // count G as G + ceil(G/2) + 1, which a period of G + 2 still passes.
    // Before that it is m + 2, twice a period at the target, or the full
    // count while no codes exist and the ring may run far from the target.
    // lor rises thr + 1 to thr + 2 clk_q cycles after the last edge.
    //   ring at band 0's floor at ss, 1.9 a period   G 2   thr 4    3.2 Tref
    //   N = 16 in lock, 4 a period                   G 4   thr 7    2.3 Tref
    //   N = 24 in lock, 6 a period                   G 6   thr 10   2.0 Tref
    assign margin         = {1'b0, gap} + 7'(gap[5:1]) + 7'(gap[0]) + 7'd1;
    assign threshold_next = edges == 2'd3  ? (margin[6] ? 6'd63 : margin[5:0]) :
                            setting_sync[4] ? 6'd63 : {2'b00, setting_sync[3:0]} + 6'd2;

    // ------------------------------------------------------------------------
    // Count since the last reference edge
    // ------------------------------------------------------------------------
    assign reference = toggle_sync != toggle_last;

    always_ff @(posedge clk_q or negedge arm_n) begin
        if (!arm_n) begin
            toggle_last <= 1'b0;
            quiet       <= 2'd0;
            edges       <= 2'd0;
            cycles      <= 6'd0;
            gap         <= 6'd0;
            threshold   <= 6'd63;
            lor         <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            threshold   <= threshold_next;

            if (setting_sync != setting_last || threshold_next != threshold)
                quiet <= 2'd0;
            else if (quiet != 2'd2)
                quiet <= quiet + 2'd1;

            // The first change after arming may be the synchroniser taking
            // up the toggle rather than an edge, so the third gives the first
            // whole period.
            if (reference) begin
                cycles <= 6'd0;
                gap    <= cycles == 6'd63 ? cycles : cycles + 6'd1;
                if (edges != 2'd3) edges <= edges + 2'd1;
            end else if (cycles != 6'd63) begin
                cycles <= cycles + 6'd1;
            end

            if (!reference && quiet == 2'd2 && {1'b0, cycles} + 7'd1 >= {1'b0, threshold})
                lor <= 1'b1;
        end
    end

endmodule
