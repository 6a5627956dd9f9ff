`timescale 1ns / 1ps

module becat_model_check;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    logic [4:0] setting = 5'd15;
    real        vdd = 1.8;
    real        external_ohm = 400.0;
    real        pad_voltage = 0.9;
    logic       ready;
    logic [5:0] code;
    logic       range_error;
    real        pad_ohm;
    real        pad_current;

    becat_model model (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("external_ohm=%f", external_ohm))
            $fatal(1, "model_check: no +external_ohm=OHMS");
        #1 pd = 1'b1;
        #(2 * PERIOD) pd = 1'b0;
        repeat (20) @(posedge clk);
        $display("replica_ohm_0 = %.6f", model.replica_ohm(6'd0));
        $display("replica_ohm_63 = %.6f", model.replica_ohm(6'd63));
        $display("code = %0d", code);
        $display("range_error = %0d", range_error);
        setting = 5'd0;
        #10 $display("setting_0 = %.6f", pad_ohm);
        setting = 5'd15;
        #10 $display("setting_15 = %.6f", pad_ohm);
        setting = 5'd30;
        #10 $display("setting_30 = %.6f", pad_ohm);
        setting = 5'd31;
        #10 $display("setting_31 = %.6f", pad_ohm);
        $display("current_15_at_31 = %.9f", pad_current);
        pd = 1'b1;
        #10 $display("powerdown_ohm = %g", pad_ohm);
        $finish;
    end

endmodule
