// cotter_cal wrapper for d_cosim

// vlnggen reorders ports, so the logic sees one input and one output vector.
module cotter_cal_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    cotter_cal calibration (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .cmp     (inputs[0]),
        .sel_ref (outputs[6]),
        .trim    (outputs[5:0]),
        .done    (outputs[7])
    );

endmodule
