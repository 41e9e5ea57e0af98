// kw_selftest inside ngspice's d_cosim, with its ports packed into one vector each way
`timescale 1ns / 1ps

// The first node of each d_cosim port list is bit 4, because ivlng maps the vectors MSB first.
module kw_selftest_cosim (
    input  logic [4:0] inputs,
    output logic [4:0] outputs
);

    logic CLK, RST_N, ST_EN, ZERO, DOUT;
    logic ATT_ON, TEST, ST_DONE, ST_PASS, ST_ERR;

    assign {CLK, RST_N, ST_EN, ZERO, DOUT} = inputs;
    assign outputs = {ATT_ON, TEST, ST_DONE, ST_PASS, ST_ERR};

    kw_selftest selftest (.*);

endmodule
