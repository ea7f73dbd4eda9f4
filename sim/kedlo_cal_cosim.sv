// kedlo_cal for ngspice d_cosim: one input and one output vector
`timescale 1ps/1ps

module kedlo_cal_cosim (
    input  wire [9:0]  in,
    output wire [16:0] out
);
    wire [5:0] code;
    wire inj_en, div_en;
    wire [8:0] count;

    kedlo_cal calibration (
        .clk_ref(in[9]),
        .clk_div(in[8]),
        .rst_n(in[7]),
        .cal_en(in[6]),
        .code_preset(in[5:0]),
        .code(code),
        .inj_en(inj_en),
        .div_en(div_en),
        .count(count)
    );

    assign out = {code, inj_en, div_en, count};
endmodule
