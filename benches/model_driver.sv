`timescale 1ns / 1ps

module becat_model_driver;

    localparam real PERIOD = 100.0;
    real        sweep [13] = '{0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8};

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
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_driver: no +vdd=VOLTS");
        // pd rises at 1 ns for the reset, falls after two cycles
        #1 pd = 1'b1;
        #(2 * PERIOD) pd = 1'b0;
        // the code is final 12 cycles after pd falls; 20 are allowed
        repeat (20) @(posedge clk);
        if (ready !== 1'b1)
            $fatal(1, "model_driver: ready is %b 20 cycles after pd fell", ready);
        $display("code = %0d", code);
        $display("range_error = %0d", range_error);
        $display("replica_ohm = %.6f", model.replica_ohm(code));
        for (int index = 0; index <= 30; index++) begin
            setting = 5'(index);
            #10;
            $display("setting %0d ohm %.6f", index, pad_ohm);
        end
        setting = 5'd15;
        foreach (sweep[index]) begin
            pad_voltage = sweep[index];
            #10;
            $display("sweep %.2f ohm %.6f", pad_voltage, pad_ohm);
        end
        $finish;
    end

endmodule
