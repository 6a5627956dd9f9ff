`timescale 1ns / 1ps

module becat_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    // pd is unknown until its driver comes up, as at power-up: the rtl's
    // flip-flops sense their clear on pd's rising edge, and an initial value
    // given with the declaration makes no edge
    logic       pd;
    // recal too is unknown until its driver comes up; the reset must keep it
    // out of every register until pd falls
    logic       recal;
    logic [4:0] setting = 5'd15;

    int unknown_bits = 0;
    int checks = 0;

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

`ifdef MODEL
    logic       ready;
    logic [5:0] code;
    logic       range_error;
    real        pad_ohm;
    real        pad_current;
    real        vdd = 1.8;
    real        external_ohm = 400.0;
    real        pad_voltage = 0.9;

    becat_model dut (
        .clk         (clk),
        .pd          (pd),
        .recal       (recal),
        .setting     (setting),
        .vdd         (vdd),
        .external_ohm(external_ohm),
        .pad_voltage (pad_voltage),
        .ready       (ready),
        .code        (code),
        .range_error (range_error),
        .pad_ohm     (pad_ohm),
        .pad_current (pad_current)
    );

    localparam int WIDTH = 8;
    wire [WIDTH-1:0] outputs = {ready, code, range_error};
    localparam string VIEW = "model";
`else
    // comparator latch, unknown through power-down until it first fires
    logic        decision = 1'bx;
    logic        ready;
    logic [5:0]  code;
    logic        range_error;
    logic [29:0] leg;
    logic [5:0]  bank;
    logic [5:0]  trial;
    logic        replica_on;
    logic        reference_on;
    logic        compare;

    becat_ctrl dut (
        .clk         (clk),
        .pd          (pd),
        .recal       (recal),
        .setting     (setting),
        .decision    (decision),
        .ready       (ready),
        .code        (code),
        .range_error (range_error),
        .leg         (leg),
        .bank        (bank),
        .trial       (trial),
        .replica_on  (replica_on),
        .reference_on(reference_on),
        .compare     (compare)
    );

    always @(posedge pd)
        decision <= 1'bx;

    always @(posedge compare)
        decision <= #2 (trial <= 6'd27);

    localparam int WIDTH = 53;
    wire [WIDTH-1:0] outputs = {ready, code, range_error, leg, bank, trial, replica_on,
                                reference_on, compare};
`ifdef FUNCTIONAL
    localparam string VIEW = "netlist";
`else
    localparam string VIEW = "rtl";
`endif
`endif

    // bit by bit: icarus gets $isunknown wrong on some vectors
    task automatic count_unknown(input string what);
        int count = 0;
        for (int index = 0; index < WIDTH; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count++;
`ifdef MODEL
        // nan is the only real that differs from itself
        if (pad_ohm != pad_ohm)
            count++;
        if (pad_current != pad_current)
            count++;
`endif
        checks++;
        unknown_bits += count;
        if (count > 0)
            $display("reset test %s: %0d unknown output bits %s (outputs %b)", VIEW, count, what,
                     outputs);
    endtask

    initial begin
        // pd high from the start, clk never toggled, recal left unknown
        #1 pd = 1'b1;
        #(3 * PERIOD);
        count_unknown("with clk stopped low from the start");

        clock_running = 1'b1;
        #(4 * PERIOD + PERIOD / 4);
        count_unknown("with clk running");

        // stop clk high
        @(posedge clk);
        clock_running = 1'b0;
        #(3 * PERIOD);
        count_unknown("with clk stopped high");
        clock_running = 1'b1;

        // a calibration with recal high, so that a background calibration
        // follows at once, then pd in it with clk running, and pd again with
        // clk stopped and recal unknown
        recal = 1'b1;
        @(negedge clk);
        #(PERIOD / 4);
        pd = 1'b0;
        repeat (16) @(posedge clk);
        #(PERIOD / 4);
        if (ready !== 1'b1)
            $fatal(1, "reset test %s: no ready 16 cycles after pd fell", VIEW);
        if (dut.reference_on !== 1'b1)
            $fatal(1, "reset test %s: no background calibration with recal high", VIEW);
        pd = 1'b1;
        #(3 * PERIOD);
        count_unknown("after pd in a background calibration, clk running");
        recal = 1'bx;
        @(negedge clk);
        clock_running = 1'b0;
        pd = 1'b0;
        #(PERIOD);
        pd = 1'b1;
        #(3 * PERIOD);
        count_unknown("after pd pulsed with clk stopped low");

        $display("reset test %s: %0d unknown output bits in %0d checks", VIEW, unknown_bits,
                 checks);
        $finish;
    end

    initial begin
        #(100 * PERIOD);
        $fatal(1, "reset test %s did not finish", VIEW);
    end

endmodule
