// Flat-vector wrapper of the controller for ngspice's d_cosim, most significant bit first
`timescale 1ns/1ps

module volcas_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [48:0] out
);

    volcas_ctrl ctrl (
        .clk(in[3]), .rst_n(in[2]), .pd(in[1]), .cmp(in[0]),
        .pd_a(out[48]), .smp_top(out[47]), .smp_in(out[46]),
        .up_p(out[45:38]), .up_n(out[37:30]), .dn_p(out[29:22]), .dn_n(out[21:14]),
        .clkc(out[13]), .bias_en(out[12]), .int_en(out[11]), .int_ph(out[10]), .int_rst(out[9]),
        .code(out[8:1]), .valid(out[0])
    );

endmodule
