// ----------------------------------------------------------------------------
// reset_test.sv   unknown outputs of maplock_ctrl around reset
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_test;

    localparam int REF_HALF = 2000;
    localparam int Q_HALF   = 400;

    logic       clk_ref    = 1'b0;
    logic       clk_q      = 1'b0;
    logic       div        = 1'b0;
    logic       rst_n      = 1'b1;
    logic       standby    = 1'b0;
    logic [3:0] reg_addr   = 4'd0;
    logic [7:0] reg_wdata  = 8'd0;
    logic       reg_we     = 1'b0;
    logic       up         = 1'b0;
    logic       dn         = 1'b0;
    logic       freeze_req = 1'b0;
    logic       win_lo     = 1'b0;
    logic       win_hi     = 1'b0;
    logic       wide       = 1'b0;

    logic [7:0] reg_rdata;
    logic       lock;
    logic       lor;
    logic       cal_fail;
    logic       pfd_clear;
    logic [1:0] gear;
    logic [1:0] pump_force;
    logic       freeze;
    logic       stby;
    logic       hold;
    logic       preset;
    logic [1:0] vsel;
    logic [3:0] band;
    logic [3:0] trim;
    logic [3:0] m;
    logic       ring_en;
    logic       count_rst;
    logic       out_en;

    logic [36:0] outputs;
    logic [36:0] unknown;

    maplock_ctrl dut (.*);

    // Clocks
    always #(REF_HALF) clk_ref = !clk_ref;
    always #(Q_HALF)   clk_q   = !clk_q;

    always begin
        #(5 * REF_HALF) div = 1'b1;
        #(5 * REF_HALF) div = 1'b0;
    end

    assign outputs = {reg_rdata, lock, lor, cal_fail, pfd_clear, gear, pump_force,
                      freeze, stby, hold, preset, vsel, band, trim, m, ring_en,
                      count_rst, out_en};

    // Inspection
    function automatic logic [36:0] unknown_bits();
        logic [36:0] bits;
        bits = 37'd0;
        for (int i = 0; i < 37; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) bits[i] = 1'b1;
        return bits;
    endfunction

    task automatic report(input string phase, input logic [36:0] bits);
        $display("%-14s %0d unknown output bits (%b)", phase, $countones(bits), bits);
        unknown = unknown | bits;
    endtask

    initial begin
        logic [36:0] seen;
        unknown = 37'd0;

        // During reset, with every register address read
        // rst_n falls after time 0 so that every asynchronous reset sees an
        // edge, and before the first clock edge so that no flop can settle
        // from the clock alone.
        #1 rst_n = 1'b0;
        #(3 * REF_HALF);
        seen = unknown_bits();
        for (int a = 0; a < 16; a++) begin
            reg_addr = a[3:0];
            #(2 * REF_HALF);
            seen = seen | unknown_bits();
        end
        reg_addr = 4'd1;
        report("in reset", seen);

        // After the synchronisers have released
        @(negedge clk_ref) rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #(REF_HALF);
        report("after release", unknown_bits());
        repeat (16) @(posedge clk_ref);
        #(REF_HALF);
        report("running", unknown_bits());

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
