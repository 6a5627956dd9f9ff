`timescale 1ns / 1ps

module becat_ctrl_tb;

    localparam real PERIOD = 100.0;
    // outputs are checked this long after a clock edge or a pd change, which
    // covers the unit delays of the gate-level netlist
    localparam real SETTLE = 20.0;

    logic        clk = 1'b0;
    logic        pd;
    logic [4:0]  setting = 5'd15;
    logic        decision;
    logic        ready;
    logic [5:0]  code;
    logic        range_error;
    logic [29:0] leg;
    logic [5:0]  bank;
    logic [5:0]  trial;
    logic        replica_on;
    logic        reference_on;
    logic        compare;

    int errors = 0;
    int checks = 0;
    int calibrations = 0;

    logic [5:0] target = 6'd0;
    logic [5:0] targets [10] = '{6'd0, 6'd1, 6'd27, 6'd62, 6'd63, 6'd13, 6'd21, 6'd32, 6'd31, 6'd42};
    real        release_delays [2] = '{0.1 * PERIOD, 0.4 * PERIOD};
    int         compare_pulses = 0;
    int         late_compares = 0;
    realtime    last_fall = 0.0;

    becat_ctrl dut (
        .clk         (clk),
        .pd          (pd),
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

    always #(PERIOD / 2) clk = ~clk;

    always @(negedge clk)
        last_fall = $realtime;

    // comparator and sr latch
    // The latch is unknown through power-down and is only defined once the
    // comparator has fired, so a decision sampled too early shows as x.
    always @(posedge pd)
        decision <= 1'bx;

    always @(posedge compare) begin
        compare_pulses++;
        if ($realtime - last_fall > 5.0)
            late_compares++;
        decision <= #2 (trial <= target);
    end

    function automatic int count_legs(input logic [29:0] legs);
        int total = 0;
        for (int index = 0; index < 30; index++)
            total += legs[index];
        return total;
    endfunction

    function automatic logic [29:0] thermometer(input logic [4:0] value);
        int on = (value == 5'd31) ? 30 : value;
        logic [29:0] legs = '0;
        for (int index = 0; index < on; index++)
            legs[index] = 1'b1;
        return legs;
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("error at %0t: %s (ready %b code %b range %b trial %b bank %b leg %h ref %b rep %b cmp %b)",
                     $time, what, ready, code, range_error, trial, bank, leg, reference_on,
                     replica_on, compare);
        end
    endtask

    task automatic check_known(input string what);
        // icarus gets $isunknown wrong on a concatenation, so reduce it instead
        check((^{ready, code, range_error, leg, bank, trial, replica_on, reference_on, compare}) !== 1'bx,
              {what, ": output unknown"});
    endtask

    task automatic check_off(input string what);
        check_known(what);
        check({ready, code, range_error, leg, bank, trial, replica_on, reference_on, compare} == '0,
              {what, ": outputs not all low"});
    endtask

    // pd released in the low or the high phase of clk, delay after that
    // phase's opening edge
    task automatic release_pd(input bit clock_high = 1'b0, input real delay = PERIOD / 4);
        if (clock_high)
            @(posedge clk);
        else
            @(negedge clk);
        #(delay);
        pd = 1'b0;
    endtask

    // ready rises on the 12th rising clk edge after pd falls, in either clk
    // phase: the input clock gate holds its stop until clk is low, so pd
    // falling with clk high is no clock edge
    task automatic calibrate(input logic [5:0] code_target, input logic [4:0] new_setting,
                             input bit clock_high = 1'b0, input real delay = PERIOD / 4);
        logic [5:0] expected;
        target = code_target;
        compare_pulses = 0;
        late_compares = 0;
        release_pd(clock_high, delay);

        for (int edge_count = 1; edge_count <= 14; edge_count++) begin
            @(posedge clk);
            if (edge_count == 7)
                setting = new_setting;
            #(SETTLE);
            check_known($sformatf("edge %0d", edge_count));
            check(ready == (edge_count >= 12),
                  $sformatf("ready after edge %0d, pd fell with clk %s", edge_count,
                            clock_high ? "high" : "low"));
            check(reference_on == (edge_count >= 3 && edge_count < 12),
                  $sformatf("reference_on after edge %0d", edge_count));
            check(replica_on == reference_on, "replica_on differs from reference_on");
            check(trial == (reference_on ? code : 6'd0), "trial does not follow code");
            check(bank == (ready ? code : 6'd0), "bank does not follow ready");
            if (edge_count >= 3 && edge_count <= 6)
                check(code == 6'b100000, $sformatf("wake trial after edge %0d", edge_count));
            if (edge_count >= 7 && edge_count <= 11) begin
                // bits decided so far, next bit on trial
                int decided = edge_count - 6;
                expected = (target >> (6 - decided)) << (6 - decided);
                expected[5 - decided] = 1'b1;
                check(code == expected, $sformatf("search trial after edge %0d", edge_count));
            end
            if (edge_count < 12) begin
                check(leg == '0, "legs on before ready");
                check(!range_error, "range_error before ready");
            end else
                check(range_error == (target == 6'd0 || target == 6'd63),
                      $sformatf("range_error %b for code %0d", range_error, target));
        end

        check(code == target, $sformatf("final code %0d for target %0d", code, target));
        check(leg == thermometer(setting), "legs after ready");
        check(compare_pulses == 9, $sformatf("%0d comparator pulses", compare_pulses));
        check(late_compares == 0, "comparator fired away from a falling clock edge");
        calibrations++;
    endtask

    task automatic power_down(input string what);
        pd = 1'b1;
        #(SETTLE / 4);
        check_off(what);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        decision = 1'bx;
        pd = 1'b1;

        // reset with clk running
        #(3.3 * PERIOD);
        check_off("power-down");
        compare_pulses = 0;
        #(10 * PERIOD);
        check_off("power-down, 10 cycles later");
        check(compare_pulses == 0, "comparator fired in power-down");

        // calibrations
        for (int i = 0; i < 10; i++) begin
            calibrate(targets[i], 5'(3 * i + 2));
            #(5 * PERIOD);
            check(code == targets[i] && trial == 0 && !compare && !reference_on,
                  "core not stopped after ready");
            check(range_error == (targets[i] == 6'd0 || targets[i] == 6'd63),
                  "range_error not held after ready");
            power_down($sformatf("pd after calibration %0d", i));
            #(2 * PERIOD);
        end

        // legs follow setting with the core clock stopped
        calibrate(6'd27, 5'd15);
        for (int value = 0; value < 32; value++) begin
            setting = 5'(value);
            #(SETTLE / 4);
            check(leg == thermometer(5'(value)), $sformatf("legs at setting %0d", value));
            check(count_legs(leg) == ((value == 31) ? 30 : value), "leg count");
        end
        check(code == 6'd27 && bank == 6'd27, "code lost while setting changed");

        // pd with clk high, after ready
        @(posedge clk);
        #(PERIOD / 8);
        power_down("pd with clk high after ready");
        #(2 * PERIOD);

        // pd in the middle of the search, with clk high and with clk low
        for (int abort_edge = 7; abort_edge <= 10; abort_edge++) begin
            target = 6'd45;
            release_pd();
            repeat (abort_edge) @(posedge clk);
            #((abort_edge % 2) ? PERIOD / 8 : 5 * PERIOD / 8);
            check(reference_on && !ready, "not searching before pd");
            power_down($sformatf("pd after search edge %0d", abort_edge));
            compare_pulses = 0;
            #(4 * PERIOD);
            check_off("power-down after abort");
            check(compare_pulses == 0, "comparator fired after abort");
        end

        // a full calibration after the aborts
        calibrate(6'd45, 5'd31);
        check(leg == thermometer(5'd30), "setting 31 taken as 30");
        power_down("power-down after the aborts");
        #(2 * PERIOD);

        // pd falling early and late in each clk phase
        foreach (release_delays[index]) begin
            for (int high = 0; high < 2; high++) begin
                calibrate(targets[index + 2], 5'd15, high[0], release_delays[index]);
                power_down($sformatf("pd after the release with clk %s", high ? "high" : "low"));
                #(2 * PERIOD);
            end
        end

        if (errors == 0 && checks > 1000 && calibrations == 16) begin
            $display("becat_ctrl test passed: %0d checks, %0d calibrations", checks, calibrations);
            $finish;
        end
        $fatal(1, "becat_ctrl test failed: %0d errors in %0d checks, %0d calibrations",
               errors, checks, calibrations);
    end

    initial begin
        #(400 * 1000.0);
        $fatal(1, "becat_ctrl test did not finish");
    end

endmodule
