// Controller with scalar ports for ngspice's d_cosim

`timescale 1ns / 1ps

module epicascode_ctrl_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire enable,
    input  wire temp_code2,
    input  wire temp_code1,
    input  wire temp_code0,
    output wire bias_on,
    output wire trim3,
    output wire trim2,
    output wire trim1,
    output wire trim0,
    output wire ready
);

    epicascode_ctrl controller (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .temp_code({temp_code2, temp_code1, temp_code0}),
        .bias_on(bias_on),
        .trim({trim3, trim2, trim1, trim0}),
        .ready(ready)
    );

endmodule
