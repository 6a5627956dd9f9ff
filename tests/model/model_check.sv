`timescale 1ns / 1ps

module becat_model_check;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       pd = 1'b0;
    logic       recal = 1'b0;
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

    // stopped low while clock_on is low
    always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

    // changed just after a rising edge, read after the fourth
    task automatic show_setting(input int index);
        setting = 5'(index);
        repeat (4) @(posedge clk);
        #10;
        $display("setting_%0d = %.6f", index, pad_ohm);
        $display("bank_%0d = %0d", index, model.bank);
    endtask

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
        #10;
        show_setting(0);
        show_setting(15);
        show_setting(30);
        show_setting(31);
        $display("current_at_31 = %.9f", pad_current);
        // with clk stopped a change waits; with clk back the legs and bank
        // follow on the third rising edge
        clock_on = 1'b0;
        #(2 * PERIOD) setting = 5'd15;
        #(10 * PERIOD) $display("stopped_ohm = %.6f", pad_ohm);
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        #10 $display("edge_2_ohm = %.6f", pad_ohm);
        @(posedge clk);
        #10 $display("edge_3_ohm = %.6f", pad_ohm);
        pd = 1'b1;
        #10 $display("powerdown_ohm = %g", pad_ohm);
        $finish;
    end

endmodule
