`timescale 1ns / 1ps

module becat_ctrl_cosim (
    input  logic [8:0]  inputs,
    output logic [29:0] legs,
    output logic [22:0] outputs
);

    // Bits are taken most significant first, in the order of the
    // subcircuit's ports. The legs have a vector of their own because the
    // icarus shim of d_cosim carries at most 32 bits in one port.
    becat_ctrl ctrl (
        .clk         (inputs[8]),
        .pd          (inputs[7]),
        .recal       (inputs[6]),
        .setting     (inputs[5:1]),
        .decision    (inputs[0]),
        .ready       (outputs[22]),
        .code        (outputs[21:16]),
        .range_error (outputs[15]),
        .leg         (legs),
        .bank        (outputs[14:9]),
        .trial       (outputs[8:3]),
        .replica_on  (outputs[2]),
        .reference_on(outputs[1]),
        .compare     (outputs[0])
    );

endmodule
