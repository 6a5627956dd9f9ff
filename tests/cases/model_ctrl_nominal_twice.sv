module becat_ctrl (
    input  logic       clk,
    output logic [5:0] bank
);
    // bank code of the typical fit, in half codes
    localparam int NOMINAL_HALF_CODES = 57;
    localparam int NOMINAL_HALF_CODES = 55;

    becat_code_scaler #(
        .NOMINAL_HALF_CODES(NOMINAL_HALF_CODES)
    ) scaler ();
endmodule

module becat_code_scaler #(
    parameter int NOMINAL_HALF_CODES = 55
) ();
endmodule
