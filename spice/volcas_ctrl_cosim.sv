// Flat-vector wrapper of the controller for ngspice's d_cosim, most significant bit first.
// Icarus through d_cosim passes no port wider than 32 bits, so the outputs are split in three.
`timescale 1ns/1ps

module volcas_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [26:0] out_high,
    output logic [23:0] out_middle,
    output logic [13:0] out_low
);

    volcas_ctrl ctrl (
        .clk(in[3]), .rst_n(in[2]), .pd(in[1]), .cmp(in[0]),
        .pd_a(out_high[26]), .smp_top(out_high[25]), .smp_in(out_high[24]),
        .up_p(out_high[23:12]), .up_n(out_high[11:0]), .dn_p(out_middle[23:12]), .dn_n(out_middle[11:0]),
        .clkc(out_low[13]), .bias_en(out_low[12]), .int_en(out_low[11]), .int_ph(out_low[10]),
        .int_rst(out_low[9]), .code(out_low[8:1]), .valid(out_low[0])
    );

endmodule
