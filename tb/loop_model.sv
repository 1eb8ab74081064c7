// ----------------------------------------------------------------------------
// loop_model.sv   behavioural analog loop for the smoke test
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module loop_model (
    input  logic       clk_ref,
    input  logic       pfd_clear,
    input  logic [1:0] gear,
    input  logic [1:0] pump_force,
    input  logic       freeze,
    input  logic       hold,
    input  logic       preset,
    input  logic [1:0] vsel,
    input  logic [3:0] band,
    input  logic [3:0] trim,
    input  logic [3:0] m,
    input  logic       ring_en,
    input  logic       count_rst,
    output logic       clk_q,
    output logic       div,
    output logic       up,
    output logic       dn,
    output logic       freeze_req,
    output logic       wide,
    output logic       win_lo,
    output logic       win_hi
);

    // ------------------------------------------------------------------------
    // Plan values
    // ------------------------------------------------------------------------
    localparam real VDD        = 0.7;
    localparam real VPRE       = 0.35;
    localparam real V_LOW      = 0.20;
    localparam real V_HIGH     = 0.50;
    localparam real F_BAND0    = 7.2e9;
    localparam real BAND_STEP  = 1.09;
    localparam real GAIN       = 0.5;
    localparam real FLOOR      = 0.3;
    localparam real I_UNIT     = 40e-6;
    localparam real RZ         = 6.85e3;
    localparam real CZ         = 16.1e-12;
    localparam real SLEW       = 1.4e6;
    localparam real PFD_RESET  = 40.0;
    localparam real FREEZE_DN  = 1000.0;
    localparam real WIDE       = 100.0;
    localparam real WIDE_CLEAR = 50.0;

    real scale   = 1.0;
    real drift   = 0.0;
    real current = 1.0;

    real vcz    = VPRE;
    real vctrl  = VPRE;
    real amps   = 0.0;
    real last   = 0.0;
    real fvco   = 0.0;

    logic vco    = 1'b0;
    logic half   = 1'b0;
    int   cycles = 0;

    // ------------------------------------------------------------------------
    // Pump and filter
    // ------------------------------------------------------------------------
    function automatic real dac(input logic [3:0] code);
        real c;
        c = code;
        return current * I_UNIT * ((16.0 + c) / (31.0 - c)) / (24.0 / 23.0);
    endfunction

    function automatic real ladder(input logic [1:0] level);
        case (level)
            2'd1:    return V_LOW;
            2'd2:    return V_HIGH;
            default: return VPRE;
        endcase
    endfunction

    function automatic real cells();
        case (gear)
            2'd0:    return 16.0;
            2'd1:    return 4.0;
            default: return 1.0;
        endcase
    endfunction

    function automatic real series();
        case (gear)
            2'd0:    return RZ / 4.0;
            2'd1:    return RZ / 2.0;
            2'd2:    return RZ;
            default: return RZ / 4.0;
        endcase
    endfunction

    function automatic real pump();
        real sign;
        sign = 0.0;
        if (freeze) return 0.0;
        if (pump_force[1] || up) sign = sign + 1.0;
        if (pump_force[0] || dn) sign = sign - 1.0;
        return sign * dac(trim) * cells();
    endfunction

    // Charge integrated exactly over each interval of constant current
    task automatic update();
        real now;
        real dt;
        real target;
        now = $realtime;
        dt  = (now - last) * 1e-12;
        if (preset || hold) begin
            target = ladder(vsel);
            if (vcz < target) vcz = vcz + SLEW * dt > target ? target : vcz + SLEW * dt;
            else              vcz = vcz - SLEW * dt < target ? target : vcz - SLEW * dt;
        end else begin
            vcz = vcz + amps * dt / CZ;
        end
        if (vcz < 0.0) vcz = 0.0;
        if (vcz > VDD) vcz = VDD;
        last  = now;
        amps  = pump();
        vctrl = preset ? vcz : vcz + amps * series();
        if (vctrl < 0.0) vctrl = 0.0;
        if (vctrl > VDD) vctrl = VDD;
    endtask

    always @(up or dn or pump_force or freeze or gear or hold or preset or vsel or trim)
        update();

    // ------------------------------------------------------------------------
    // Ring, dividers and counter
    // ------------------------------------------------------------------------
    function automatic real frequency();
        real base;
        real f;
        base = scale * F_BAND0 / (BAND_STEP ** band) * (1.0 + drift);
        f    = base * (1.0 + GAIN * (vctrl - VPRE));
        return f < FLOOR * base ? FLOOR * base : f;
    endfunction

    initial begin
        clk_q = 1'b0;
        div   = 1'b0;
    end

    always begin
        if (!ring_en) begin
            vco  = 1'b0;
            half = 1'b0;
            clk_q = 1'b0;
            wait (ring_en);
        end
        update();
        fvco = frequency();
        #(0.5e12 / fvco);
        vco = !vco;
    end

    always @(posedge vco) half = !half;
    always @(posedge half) clk_q = !clk_q;

    always @(posedge half or posedge count_rst) begin
        if (count_rst) begin
            cycles = 0;
            div    = 1'b0;
        end else begin
            cycles = cycles == m - 1 ? 0 : cycles + 1;
            div    = cycles < m / 2;
        end
    end

    // ------------------------------------------------------------------------
    // Phase detector
    // ------------------------------------------------------------------------
    logic up_set = 1'b0;
    logic dn_set = 1'b0;

    always @(posedge clk_ref) if (!pfd_clear) up_set = 1'b1;
    always @(posedge div)     if (!pfd_clear) dn_set = 1'b1;

    always @(posedge up_set or posedge dn_set or posedge pfd_clear) begin
        if (pfd_clear) begin
            up_set = 1'b0;
            dn_set = 1'b0;
        end else if (up_set && dn_set) begin
            #(PFD_RESET);
            up_set = 1'b0;
            dn_set = 1'b0;
        end
    end

    assign up = up_set;
    assign dn = dn_set;

    // A DN pulse longer than a quarter period requests the freeze. The
    // inertial delay drops every shorter pulse.
    logic dn_late;

    assign #(FREEZE_DN) dn_late = dn_set;
    assign freeze_req = dn_set && dn_late;

    // Width flag, one output high alone for WIDE, held to just after the
    // falling reference edge
    logic alone;
    logic alone_long;

    assign alone = up_set ^ dn_set;
    assign #(WIDE) alone_long = alone;

    initial wide = 1'b0;

    always @(posedge alone_long) if (alone) wide = 1'b1;
    always @(negedge clk_ref) wide <= #(WIDE_CLEAR) 1'b0;

    // ------------------------------------------------------------------------
    // Window comparators
    // ------------------------------------------------------------------------
    initial begin
        win_lo = 1'b0;
        win_hi = 1'b0;
    end

    // The comparators see the Cz node, because the model has no Cp to
    // smooth the pump's I*Rz step on vctrl.
    always @(posedge clk_ref) begin
        win_lo <= vcz < V_LOW + 0.02;
        win_hi <= vcz > V_HIGH - 0.02;
    end

endmodule
