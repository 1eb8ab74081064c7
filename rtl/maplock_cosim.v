// ----------------------------------------------------------------------------
// maplock_cosim.v   vector wrapper of maplock_ctrl for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module maplock_cosim (
    input  [23:0] in,
    output [36:0] out
);

    maplock_ctrl ctrl (
        .clk_ref    (in[22]),
        .clk_q      (in[21]),
        .div        (in[20]),
        .rst_n      (in[19]),
        .standby    (in[18]),
        .reg_addr   (in[17:14]),
        .reg_wdata  (in[13:6]),
        .reg_we     (in[5]),
        .up         (in[4]),
        .dn         (in[3]),
        .freeze_req (in[2]),
        .win_lo     (in[1]),
        .win_hi     (in[0]),
        .wide       (in[23]),
        .reg_rdata  (out[36:29]),
        .lock       (out[28]),
        .lor        (out[27]),
        .cal_fail   (out[26]),
        .pfd_clear  (out[25]),
        .gear       (out[24:23]),
        .pump_force (out[22:21]),
        .freeze     (out[20]),
        .stby       (out[19]),
        .hold       (out[18]),
        .preset     (out[17]),
        .vsel       (out[16:15]),
        .band       (out[14:11]),
        .trim       (out[10:7]),
        .m          (out[6:3]),
        .ring_en    (out[2]),
        .count_rst  (out[1]),
        .out_en     (out[0])
    );

endmodule
