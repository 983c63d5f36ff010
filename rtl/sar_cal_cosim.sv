// Wrapper of sar_cal with one input and one output vector, for d_cosim through Verilator.
module sar_cal_cosim (
    input  logic [3:0] inputs,   // clk, rst_n, start, cmp
    output logic [12:0] outputs  // done, coarse[3:0], fine[7:0]
);

    sar_cal calibration (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .start  (inputs[1]),
        .cmp    (inputs[0]),
        .done   (outputs[12]),
        .code   (),
        .coarse (outputs[11:8]),
        .fine   (outputs[7:0])
    );

endmodule
