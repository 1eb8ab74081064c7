// ----------------------------------------------------------------------------
// smoke_test.sv   maplock_ctrl around the behavioural loop
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module smoke_test;

    localparam real T_REF = 4000.0;

    logic       clk_ref   = 1'b0;
    logic       ref_on    = 1'b1;
    logic       rst_n     = 1'b0;
    logic       standby   = 1'b0;
    logic [3:0] reg_addr  = 4'd1;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;

    logic       clk_q;
    logic       div;
    logic       up;
    logic       dn;
    logic       freeze_req;
    logic       win_lo;
    logic       win_hi;
    logic       wide;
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

    int  failures = 0;
    real last_ref = 0.0;
    bit  ref_lost = 1'b0;

    maplock_ctrl dut (.*);

    loop_model loop (.*);

    // Reference, stopped on request at a low level
    always begin
        #(T_REF / 2.0);
        if (ref_on || clk_ref) clk_ref = !clk_ref;
        if (clk_ref) last_ref = $realtime;
    end

    // No lor while the reference runs
    always @(posedge lor)
        if (!ref_lost) begin
            failures++;
            $display("FAIL lor with the reference running        at %0.1f ns", $realtime / 1000.0);
        end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic check(input string name, input bit pass);
        if (!pass) begin
            failures++;
            $display("FAIL %-40s at %0.1f ns", name, $realtime / 1000.0);
        end else begin
            $display("pass %-40s at %0.1f ns", name, $realtime / 1000.0);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        reg_we    = 1'b0;
        reg_addr  = 4'd1;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        #1;
        data     = reg_rdata;
        reg_addr = 4'd1;
    endtask

    task automatic wait_lock(input real limit_ns, output real took_ns);
        real start;
        start = $realtime;
        #(4.0 * T_REF);
        fork
            begin : waiting
                wait (lock);
            end
            begin : timeout
                #(limit_ns * 1000.0);
            end
        join_any
        disable fork;
        took_ns = ($realtime - start) / 1000.0;
    endtask

    // Mean VCO frequency over 100 reference periods from clk_q edges
    task automatic measure(output real ghz);
        int  edges;
        real start;
        edges = 0;
        start = $realtime;
        fork
            begin : counting
                forever begin
                    @(posedge clk_q);
                    edges++;
                end
            end
            begin : window
                #(100.0 * T_REF);
            end
        join_any
        disable fork;
        ghz = 4.0 * edges / (($realtime - start) / 1000.0);
    endtask

    task automatic expect_frequency(input string name, input int n);
        real ghz;
        measure(ghz);
        $display("     %-40s %0.4f GHz", name, ghz);
        check(name, ghz > 0.25 * n * 0.997 && ghz < 0.25 * n * 1.003);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    real        took;
    real        flagged;
    logic [7:0] value;
    logic [3:0] band_kept;
    logic [3:0] trim_kept;
    real        bandwidth;
    real        strength [2] = '{0.7, 1.4};

    initial begin
        // Cold start at N = 20
        #(10.0 * T_REF);
        rst_n = 1'b1;
        wait_lock(4000.0, took);
        $display("     cold start lock after %0.1f ns, band %0d, trim %0d", took, band, trim);
        check("cold start locks within 4 us", lock && took < 4000.0);
        #(T_REF);
        check("gate open at lock", out_en);
        check("no cal_fail", !cal_fail);
        expect_frequency("cold start frequency", 20);

        // Refused ratio
        write(4'd0, 8'd17);
        read(4'd1, value);
        check("odd N refused with status bit 5", value[5]);
        read(4'd0, value);
        check("N kept at 20", value == 8'd20);
        write(4'd1, 8'h20);

        // Standby and wake
        band_kept = band;
        trim_kept = trim;
        @(negedge clk_ref) standby = 1'b1;
        flagged = $realtime;
        #(3.0 * T_REF);
        check("gate closed at standby entry", !out_en);
        check("ring runs during the renewal", ring_en);
        wait (!ring_en);
        $display("     ring stopped %0.1f ns after standby, band %0d -> %0d, trim %0d -> %0d",
                 ($realtime - flagged) / 1000.0, band_kept, band, trim_kept, trim);
        check("stby while the ring is stopped", stby && freeze && pfd_clear && preset);
        #(1000.0 * 1000.0);
        #(T_REF * 0.3);
        standby = 1'b0;
        #1;
        check("ring starts at once at wake", ring_en && !stby);
        #(20.0 * 1000.0);
        check("gate open 16 ring cycles after wake", out_en);
        wait_lock(500.0, took);
        $display("     wake lock after %0.1f ns", took + 20.0);
        check("wake locks within 0.5 us", lock && took + 20.0 < 500.0);
        expect_frequency("wake frequency", 20);

        // Gate at lock on wake
        write(4'd6, 8'h02);
        @(negedge clk_ref) standby = 1'b1;
        wait (!ring_en);
        #(200.0 * 1000.0);
        standby = 1'b0;
        #(40.0 * 1000.0);
        check("gate closed after wake when set to open at lock", !out_en);
        wait_lock(500.0, took);
        #(T_REF);
        check("gate opens at lock after wake", lock && out_en);
        write(4'd6, 8'h00);

        // Standby released during the renewal
        band_kept = band;
        trim_kept = trim;
        @(negedge clk_ref) standby = 1'b1;
        #(200.0 * 1000.0);
        standby = 1'b0;
        wait_lock(1500.0, took);
        check("short standby relocks", lock);
        check("short standby keeps the codes", band == band_kept && trim == trim_kept);

        // New ratio in lock
        write(4'd0, 8'd16);
        check("gate closed on the write edge of a new N", !out_en);
        #(3.0 * T_REF);
        read(4'd1, value);
        check("stale and busy after a new N", value[7] && value[6]);
        wait_lock(4000.0, took);
        $display("     N = 16 lock after %0.1f ns, band %0d, trim %0d", took, band, trim);
        check("N = 16 locks within 4 us", lock && took < 4000.0);
        #(T_REF);
        check("gate open at lock after a new N", out_en);
        expect_frequency("N = 16 frequency", 16);

        // Loss of reference in gear 1 at N = 16
        @(negedge clk_ref) standby = 1'b1;
        wait (!ring_en);
        #(200.0 * 1000.0);
        standby = 1'b0;
        wait (!freeze);
        #(40.0 * 1000.0);
        check("still in gear 1", gear == 2'd0);
        @(posedge clk_ref) ref_on = 1'b0;
        ref_lost = 1'b1;
        fork
            begin : freeze_gear1
                wait (freeze);
                $display("     gear 1 freeze %0.2f periods after the last edge", ($realtime - last_ref) / T_REF);
                check("gear 1 freeze within 4 periods", $realtime - last_ref < 4.0 * T_REF);
            end
            begin : lor_gear1
                wait (lor);
                $display("     gear 1 lor %0.2f periods after the last edge", ($realtime - last_ref) / T_REF);
                check("gear 1 lor within 4 periods", $realtime - last_ref < 4.0 * T_REF);
            end
        join
        #(500.0 * 1000.0);
        ref_on = 1'b1;
        #(2.0 * T_REF) ref_lost = 1'b0;
        wait_lock(2000.0, took);
        check("relock at N = 16 after the reference returns", lock);
        expect_frequency("N = 16 frequency after the loss", 16);

        // New ratio in standby
        @(negedge clk_ref) standby = 1'b1;
        wait (!ring_en);
        write(4'd0, 8'd24);
        #(500.0 * 1000.0);
        standby = 1'b0;
        #(20.0 * 1000.0);
        check("gate stays closed while stale", !out_en);
        wait_lock(4000.0, took);
        $display("     N = 24 lock after %0.1f ns, band %0d, trim %0d", took, band, trim);
        check("N = 24 locks after standby", lock);
        expect_frequency("N = 24 frequency", 24);

        // Loss of reference in lock
        write(4'd0, 8'd20);
        wait_lock(4000.0, took);
        #(2000.0 * 1000.0);
        @(posedge clk_ref) ref_on = 1'b0;
        ref_lost = 1'b1;
        fork
            begin : freeze_watch
                wait (freeze);
                $display("     freeze %0.2f periods after the last edge", ($realtime - last_ref) / T_REF);
                check("freeze within 4 periods", $realtime - last_ref < 4.0 * T_REF);
            end
            begin : lor_watch
                wait (lor);
                flagged = ($realtime - last_ref) / T_REF;
                $display("     lor %0.2f periods after the last edge", flagged);
                check("lor within 4 periods", flagged < 4.0);
            end
        join
        #(1000.0 * 1000.0);
        $display("     vctrl %0.4f V, fvco %0.4f GHz after 1 us", loop.vctrl, loop.fvco / 1e9);
        check("output within 1% after 1 us", loop.fvco > 4.95e9 && loop.fvco < 5.05e9);
        ref_on = 1'b1;
        #(2.0 * T_REF) ref_lost = 1'b0;
        wait_lock(2000.0, took);
        check("relock after the reference returns", lock && !lor);
        read(4'd1, value);
        check("sticky lor in status", value[1]);
        write(4'd1, 8'h02);

        // Drift in lock
        write(4'd1, 8'h10);
        check("drift cleared by writing 1", !dut.registers.drift_seen);
        fork
            begin : ramp
                for (int step = 1; step <= 60; step++) begin
                    loop.drift = 0.001 * step;
                    #(100.0 * 1000.0);
                end
            end
            begin : flag
                wait (win_lo || win_hi);
            end
        join_any
        disable fork;
        check("lock kept while the ring drifts", lock);
        flagged = $realtime;
        wait (dut.registers.drift_seen);
        $display("     drift in status %0.2f periods after the window flag", ($realtime - flagged) / T_REF);
        check("drift in status within 4 periods", $realtime - flagged < 4.0 * T_REF);
        #(1000.0 * 1000.0);
        read(4'd1, value);
        check("drift flagged from the window comparators", value[4]);
        write(4'd6, 8'h01);
        wait_lock(4000.0, took);
        $display("     recalibrated after drift, band %0d, trim %0d", band, trim);
        check("recalibration locks", lock);
        expect_frequency("frequency after recalibration", 20);
        loop.drift = 0.0;

        // Trim with a weak and a strong pump
        foreach (strength[i]) begin
            loop.current = strength[i];
            write(4'd6, 8'h01);
            wait_lock(4000.0, took);
            bandwidth = loop.dac(trim) * 6.85e3 * 0.5 * loop.fvco / (2.0 * 3.14159265 * 20.0);
            $display("     pump x%0.2f: trim %0d, bandwidth %0.2f MHz", strength[i], trim, bandwidth / 1e6);
            check("trimmed bandwidth within 10% of 5 MHz", lock && bandwidth > 4.5e6 && bandwidth < 5.5e6);
        end
        loop.current = 1.0;

        // No band
        loop.scale = 0.3;
        write(4'd6, 8'h01);
        #(4000.0 * 1000.0);
        read(4'd1, value);
        check("no band raises cal_fail and no_band", cal_fail && value[2] && value[3]);
        check("no lock and gate closed on failure", !lock && !out_en);
        loop.scale = 1.0;
        write(4'd6, 8'h01);
        wait_lock(4000.0, took);
        check("recovers from cal_fail", lock && !cal_fail);

        // Reference lost in standby
        @(negedge clk_ref) standby = 1'b1;
        wait (!ring_en);
        #(100.0 * 1000.0);
        ref_on   = 1'b0;
        ref_lost = 1'b1;
        #(100.0 * 1000.0);
        flagged = $realtime;
        standby = 1'b0;
        wait (lor);
        $display("     lor %0.2f periods after the wake request", ($realtime - flagged) / T_REF);
        check("lor within 4 periods of a wake without reference", $realtime - flagged < 4.0 * T_REF);
        #(200.0 * 1000.0);
        ref_on = 1'b1;
        #(2.0 * T_REF) ref_lost = 1'b0;
        wait_lock(2000.0, took);
        check("relock after a wake without reference", lock);

        // Reference lost during the renewal
        band_kept = band;
        trim_kept = trim;
        @(negedge clk_ref) standby = 1'b1;
        #(300.0 * 1000.0);
        @(posedge clk_ref) ref_on = 1'b0;
        ref_lost = 1'b1;
        wait (lor);
        $display("     renewal lor %0.2f periods after the last edge", ($realtime - last_ref) / T_REF);
        check("lor within 4 periods during the renewal", $realtime - last_ref < 4.0 * T_REF);
        #(200.0 * 1000.0);
        ref_on = 1'b1;
        #(2.0 * T_REF) ref_lost = 1'b0;
        #(400.0 * 1000.0);
        check("ring stops after a renewal cut by lor", !ring_en);
        check("codes kept after a renewal cut by lor", band == band_kept && trim == trim_kept);
        standby = 1'b0;
        wait_lock(1000.0, took);
        check("wake after a renewal cut by lor locks", lock);

        // Band 0 when every trial is slow
        write(4'd0, 8'd24);
        loop.scale = 0.85;
        wait_lock(4000.0, took);
        check("band 0 chosen when every trial is slow", lock && band == 4'd0);
        expect_frequency("N = 24 frequency in band 0", 24);

        // Band 15 when every trial is fast
        write(4'd0, 8'd16);
        loop.scale = 2.1;
        wait_lock(4000.0, took);
        check("band 15 chosen when every trial is fast", lock && band == 4'd15);
        expect_frequency("N = 16 frequency in band 15", 16);
        loop.scale = 1.0;

        // Standby during a cold calibration
        write(4'd0, 8'd20);
        #(400.0 * 1000.0);
        @(negedge clk_ref) standby = 1'b1;
        #(20.0 * T_REF);
        check("ring stops at once when codes are not ready", !ring_en);
        standby = 1'b0;
        wait_lock(4000.0, took);
        check("calibrates after a standby that cut it", lock);
        expect_frequency("N = 20 frequency", 20);

        // Reset in the middle of trim
        write(4'd6, 8'h01);
        wait (hold);
        #(20.0 * T_REF);
        rst_n = 1'b0;
        #(5.0 * T_REF);
        $display("     outputs in reset %b", {reg_rdata, lock, lor, cal_fail, pfd_clear,
                 gear, pump_force, freeze, stby, hold, preset, vsel, band, trim, m, ring_en,
                 count_rst, out_en});
        check("outputs defined in reset", (^{reg_rdata, lock, lor, cal_fail, pfd_clear,
              gear, pump_force, freeze, stby, hold, preset, vsel, band, trim, m, ring_en,
              count_rst, out_en}) !== 1'bx);
        rst_n = 1'b1;
        wait_lock(4000.0, took);
        check("locks after a reset during trim", lock);

        $display("failures = %0d", failures);
        $finish;
    end

    // Overall limit
    initial begin
        #(80.0 * 1000.0 * 1000.0);
        $display("FAIL time limit");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
