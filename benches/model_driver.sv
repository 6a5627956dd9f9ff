`timescale 1ns / 1ps

module becat_model_driver;

    localparam real PERIOD = 100.0;
    real        sweep [13] = '{0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8};

    logic       clk = 1'b0;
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

    always #(PERIOD / 2) clk = ~clk;

    // a setting, changed just after a rising edge, reaches the legs and
    // bank on the third; it is read after the fourth and must read the same
    // after the fifth
    task automatic hold_setting(input int index);
        real  settled_ohm;
        logic [5:0] settled_bank;
        setting = 5'(index);
        repeat (4) @(posedge clk);
        #10;
        settled_ohm = pad_ohm;
        settled_bank = model.bank;
        @(posedge clk);
        #10;
        if (pad_ohm != settled_ohm || model.bank !== settled_bank)
            $fatal(1, "model_driver: setting %0d moved after the fourth rising edge", index);
        if (ready !== 1'b1)
            $fatal(1, "model_driver: ready is %b at setting %0d", ready, index);
    endtask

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
        #10;
        for (int index = 0; index <= 30; index++) begin
            hold_setting(index);
            $display("setting %0d code %0d ohm %.6f", index, model.bank, pad_ohm);
        end
        hold_setting(15);
        foreach (sweep[index]) begin
            pad_voltage = sweep[index];
            #10;
            $display("sweep %.2f ohm %.6f", pad_voltage, pad_ohm);
        end
        $finish;
    end

endmodule
