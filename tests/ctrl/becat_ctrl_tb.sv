`timescale 1ns / 1ps

// N of the scaled bank code, in half codes, is passed by the make rule from
// the RTL's NOMINAL_HALF_CODES, so that the netlist view is checked against
// the same formula; the rtl view checks that the two agree.
`ifndef NOMINAL_HALF_CODES
`error "NOMINAL_HALF_CODES is not defined: build through make ctrl-test"
`endif

module becat_ctrl_tb;

    localparam real PERIOD = 100.0;
    // outputs are checked this long after a clock edge or a pd change, which
    // covers the unit delays of the gate-level netlist
    localparam real SETTLE = 20.0;
    // a setting change reaches legs and bank within this
    localparam real SETTING_DELAY = 400.0;
    // background calibrations start this many edges apart while recal stays high
    localparam int RECAL_PERIOD = 1024;
    localparam int NOMINAL_HALF_CODES = `NOMINAL_HALF_CODES;

    logic        clk = 1'b0;
    logic        clock_running = 1'b1;
    logic        pd;
    logic        recal = 1'b0;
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
    int backgrounds = 0;

    logic [5:0] target = 6'd0;
    logic [5:0] targets [10] = '{6'd0, 6'd1, 6'd27, 6'd62, 6'd63, 6'd13, 6'd21, 6'd32, 6'd31, 6'd42};
    real        release_delays [2] = '{0.1 * PERIOD, 0.4 * PERIOD};
    int         compare_pulses = 0;
    int         late_compares = 0;
    realtime    last_fall = 0.0;

    // every change of legs or bank, for the one-edge check
    int         gate_changes = 0;
    realtime    first_gate_change = 0.0;
    realtime    last_gate_change = 0.0;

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

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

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

    always @(leg or bank) begin
        if (gate_changes == 0)
            first_gate_change = $realtime;
        last_gate_change = $realtime;
        gate_changes++;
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

    // code(n) = N + (c - N) 50 / (65 - n), rounded half up, held within 0
    // to 63, 31 taken as 30; exact in integers with N = H / 2:
    // floor((H (65 - n) + 50 (2c - H) + (65 - n)) / (2 (65 - n)))
    function automatic logic [5:0] scaled(input logic [4:0] value, input logic [5:0] calibrated);
        int n = (value == 5'd31) ? 30 : value;
        int numerator = NOMINAL_HALF_CODES * (65 - n) + 50 * (2 * calibrated - NOMINAL_HALF_CODES) + (65 - n);
        int denominator = 2 * (65 - n);
        int whole = numerator >= 0 ? numerator / denominator : -((-numerator + denominator - 1) / denominator);
        return whole < 0 ? 6'd0 : whole > 63 ? 6'd63 : 6'(whole);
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

    // legs and bank of a setting at the calibrated code
    task automatic check_gates(input logic [4:0] value, input logic [5:0] calibrated, input string what);
        check(leg == thermometer(value), $sformatf("%s: legs at setting %0d", what, value));
        check(count_legs(leg) == ((value == 5'd31) ? 30 : value), $sformatf("%s: leg count", what));
        check(bank == scaled(value, calibrated),
              $sformatf("%s: bank %0d against code(%0d) %0d of code %0d", what, bank, value,
                        scaled(value, calibrated), calibrated));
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
            check(trial == (reference_on ? code : 6'd0), "trial does not follow code, or is not 0 when idle");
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
                check(leg == '0 && bank == '0, "legs or bank on before ready");
                check(!range_error, "range_error before ready");
            end else begin
                check(range_error == (target == 6'd0 || target == 6'd63),
                      $sformatf("range_error %b for code %0d", range_error, target));
                // the setting changed during the search shows at ready
                check_gates(new_setting, target, $sformatf("ready, edge %0d", edge_count));
            end
        end

        check(code == target, $sformatf("final code %0d for target %0d", code, target));
        check(compare_pulses == 9, $sformatf("%0d comparator pulses", compare_pulses));
        check(late_compares == 0, "comparator fired away from a falling clock edge");
        calibrations++;
    endtask

    task automatic power_down(input string what);
        pd = 1'b1;
        #(SETTLE / 4);
        check_off(what);
    endtask

    // a setting change after ready, with clk running: legs and bank change
    // together on one edge, the third rising edge after the change (two for
    // the synchroniser, one to load), at most 0.4 us after it
    task automatic change_setting(input logic [4:0] value, input real delay, input string what);
        logic [29:0] legs_before;
        logic [5:0] bank_before;
        realtime changed;
        realtime load_edge;
        legs_before = leg;
        bank_before = bank;
        @(posedge clk);
        #(delay);
        setting = value;
        changed = $realtime;
        gate_changes = 0;
        repeat (2) @(posedge clk);
        #(SETTLE);
        check(leg == legs_before && bank == bank_before, $sformatf("%s: gates moved early", what));
        @(posedge clk);
        load_edge = $realtime;
        #(SETTLE);
        check_gates(value, code, what);
        repeat (3) @(posedge clk);
        #(SETTLE);
        check_gates(value, code, $sformatf("%s, three edges later", what));
        if (leg != legs_before || bank != bank_before) begin
            check(gate_changes > 0 && first_gate_change == last_gate_change,
                  $sformatf("%s: legs and bank changed at %0t and %0t, not on one edge", what,
                            first_gate_change, last_gate_change));
            check(first_gate_change >= load_edge && first_gate_change < load_edge + SETTLE,
                  $sformatf("%s: gates changed at %0t, not on the edge at %0t", what,
                            first_gate_change, load_edge));
            check(first_gate_change - changed <= SETTING_DELAY,
                  $sformatf("%s: gates changed %0t after setting", what, first_gate_change - changed));
        end else
            check(gate_changes == 0, $sformatf("%s: gates moved and came back", what));
    endtask

    // a background calibration: recal rises delay after a rising edge, the
    // replica searches on its own from the third rising edge after, and the
    // twelfth loads the new code, as at wake-up; legs, bank, code and
    // range_error hold until then
    task automatic background(input logic [5:0] code_target, input real delay, input string what);
        logic [5:0] old_code;
        logic [5:0] expected;
        logic old_range;
        logic [29:0] legs_before;
        old_code = code;
        old_range = range_error;
        legs_before = leg;
        @(posedge clk);
        #(delay);
        target = code_target;
        compare_pulses = 0;
        late_compares = 0;
        recal = 1'b1;
        for (int edge_count = 1; edge_count <= 14; edge_count++) begin
            @(posedge clk);
            #(SETTLE);
            check_known($sformatf("%s, edge %0d", what, edge_count));
            check(ready, $sformatf("%s: ready low after edge %0d", what, edge_count));
            check(reference_on == (edge_count >= 3 && edge_count < 12),
                  $sformatf("%s: reference_on after edge %0d", what, edge_count));
            check(replica_on == reference_on, "replica_on differs from reference_on");
            if (edge_count >= 3 && edge_count <= 6)
                check(trial == 6'b100000, $sformatf("%s: wake trial after edge %0d", what, edge_count));
            else if (edge_count >= 7 && edge_count <= 11) begin
                int decided = edge_count - 6;
                expected = (target >> (6 - decided)) << (6 - decided);
                expected[5 - decided] = 1'b1;
                check(trial == expected, $sformatf("%s: search trial after edge %0d", what, edge_count));
            end else
                check(trial == 6'd0, $sformatf("%s: trial %b when idle", what, trial));
            check(leg == legs_before, $sformatf("%s: legs moved", what));
            if (edge_count < 12) begin
                check(code == old_code && range_error == old_range,
                      $sformatf("%s: code or range_error moved before the update", what));
                check(bank == scaled(setting, old_code), $sformatf("%s: bank moved before the update", what));
            end else begin
                check(code == target, $sformatf("%s: code %0d after the update, %0d expected", what, code, target));
                check(range_error == (target == 6'd0 || target == 6'd63),
                      $sformatf("%s: range_error %b at code %0d", what, range_error, target));
                check(bank == scaled(setting, target), $sformatf("%s: bank after the update", what));
            end
        end
        check(compare_pulses == 9, $sformatf("%s: %0d comparator pulses", what, compare_pulses));
        check(late_compares == 0, $sformatf("%s: comparator fired away from a falling clock edge", what));
        backgrounds++;
    endtask

    // recal falls and the sequencer must go idle with nothing loaded
    task automatic check_idle(input logic [5:0] held_code, input logic held_range, input string what);
        repeat (5) @(posedge clk);
        compare_pulses = 0;
        repeat (15) @(posedge clk);
        #(SETTLE);
        check_known(what);
        check(ready && !reference_on && !replica_on && trial == 6'd0 && !compare,
              $sformatf("%s: sequencer not idle", what));
        check(code == held_code && range_error == held_range && bank == scaled(setting, held_code),
              $sformatf("%s: code, range_error or bank moved", what));
        check(compare_pulses == 0, $sformatf("%s: comparator fired while idle", what));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        decision = 1'bx;
        pd = 1'b1;

`ifndef FUNCTIONAL
        check(dut.NOMINAL_HALF_CODES == NOMINAL_HALF_CODES, "NOMINAL_HALF_CODES differs from the RTL's");
`endif
        // the formula at known points for N = 27.5: 50 ohm takes the code as
        // it is, 35 ohm at code 52 is 62.5 (half up) and its window starts
        // at 0.3N = 8.25, and 65 ohm at code 0 is 6.35
        if (NOMINAL_HALF_CODES == 55) begin
            check(scaled(5'd15, 6'd40) == 6'd40 && scaled(5'd0, 6'd28) == 6'd28, "formula at 50 ohm");
            check(scaled(5'd30, 6'd52) == 6'd63 && scaled(5'd30, 6'd51) == 6'd61, "formula at 35 ohm");
            check(scaled(5'd30, 6'd9) == 6'd1 && scaled(5'd31, 6'd8) == 6'd0, "formula at 35 ohm, low end");
            check(scaled(5'd0, 6'd0) == 6'd6 && scaled(5'd0, 6'd63) == 6'd55, "formula at 65 ohm");
        end
        // and for N = 29: 35 ohm at code 52 is 61.86, its window starts at
        // 0.3N = 8.7, 65 ohm at code 0 is 6.69, and 40 ohm at codes 31 and
        // 27 is 31.5 and 26.5, both rounded up
        if (NOMINAL_HALF_CODES == 58) begin
            check(scaled(5'd15, 6'd40) == 6'd40 && scaled(5'd0, 6'd29) == 6'd29, "formula at 50 ohm");
            check(scaled(5'd30, 6'd52) == 6'd62 && scaled(5'd30, 6'd53) == 6'd63, "formula at 35 ohm");
            check(scaled(5'd30, 6'd10) == 6'd2 && scaled(5'd31, 6'd9) == 6'd0, "formula at 35 ohm, low end");
            check(scaled(5'd0, 6'd0) == 6'd7 && scaled(5'd0, 6'd63) == 6'd55, "formula at 65 ohm");
            check(scaled(5'd25, 6'd31) == 6'd32 && scaled(5'd25, 6'd27) == 6'd27, "formula at 40 ohm, halves");
        end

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

        // every setting after ready, the change in either clk phase
        calibrate(6'd27, 5'd15);
        for (int value = 0; value < 32; value++)
            change_setting(5'(value), (value % 2) ? 0.3 * PERIOD : 0.8 * PERIOD,
                           $sformatf("setting %0d", value));
        // a far code, so that the bank moves with the setting
        power_down("pd before the far code");
        #(2 * PERIOD);
        calibrate(6'd50, 5'd0);
        for (int value = 31; value >= 0; value -= 3)
            change_setting(5'(value), 0.55 * PERIOD, $sformatf("setting %0d at code 50", value));
        check(code == 6'd50, "code lost while setting changed");

        // a change whose bits reach the synchronisers on either side of an
        // edge (15 to 16, 01111 to 10000) must not pass through 0 or 31
        setting = 5'd15;
        repeat (4) @(posedge clk);
        #(SETTLE);
        check_gates(5'd15, 6'd50, "before the split change");
        begin
            realtime changed;
            @(negedge clk);
            #(PERIOD / 2 - 2.0);
            gate_changes = 0;
            setting[3:0] = 4'b0000;
            changed = $realtime;
            #4.0;
            setting[4] = 1'b1;
            repeat (4) @(posedge clk);
            #(SETTLE);
            check_gates(5'd16, 6'd50, "split change 15 to 16");
            check(gate_changes > 0 && first_gate_change == last_gate_change,
                  "split change: legs and bank not on one edge");
            check(first_gate_change - changed <= SETTING_DELAY,
                  $sformatf("split change: gates changed %0t after setting", first_gate_change - changed));
        end

        // with clk stopped the setting waits for the clock
        @(negedge clk);
        clock_running = 1'b0;
        gate_changes = 0;
        setting = 5'd4;
        #(5 * PERIOD);
        check(gate_changes == 0 && leg == thermometer(5'd16), "legs followed setting with clk stopped");
        clock_running = 1'b1;
        repeat (4) @(posedge clk);
        #(SETTLE);
        check_gates(5'd4, 6'd50, "setting after clk restarted");
        check(gate_changes > 0 && first_gate_change == last_gate_change,
              "clk restarted: legs and bank not on one edge");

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

        // background calibrations
        calibrate(6'd30, 5'd20);
        #(3 * PERIOD);
        background(6'd36, 0.3 * PERIOD, "background with recal rising in clk high");
        // with recal held high the next starts 1024 edges after the last
        begin
            int wait_edges;
            wait_edges = 0;
            target = 6'd63;
            while (!reference_on && wait_edges < RECAL_PERIOD) begin
                @(posedge clk);
                #(SETTLE);
                wait_edges++;
            end
            // the update edge was edge 12 of the task and the start edge 3,
            // 2 edges after the task's last
            check(reference_on && wait_edges == RECAL_PERIOD - 14 + 3,
                  $sformatf("next background start after %0d edges, %0d expected", wait_edges,
                            RECAL_PERIOD - 14 + 3));
            repeat (9) @(posedge clk);
            #(SETTLE);
            check(code == 6'd63 && range_error && bank == scaled(5'd20, 6'd63),
                  "periodic background update");
            backgrounds++;
        end
        // recal falling in the search aborts with no update
        repeat (RECAL_PERIOD - 9) @(posedge clk);
        #(SETTLE);
        check(reference_on && trial == 6'b100000, "third background not started");
        target = 6'd5;
        repeat (3) @(posedge clk);
        #(PERIOD * 0.6);
        recal = 1'b0;
        check_idle(6'd63, 1'b1, "recal fell in the search");
        backgrounds++;
        // recal rising again starts at once
        background(6'd33, 0.7 * PERIOD, "background with recal rising in clk low");
        // setting changes during a background calibration
        recal = 1'b0;
        check_idle(6'd33, 1'b0, "recal low after the background");
        recal = 1'b1;
        begin
            target = 6'd40;
            repeat (4) @(posedge clk);
            #(SETTLE);
            check(reference_on, "background not started for the setting change");
            gate_changes = 0;
            change_setting(5'd7, 0.2 * PERIOD, "setting change in a background calibration");
            check(reference_on && code == 6'd33, "background not running after the setting change");
            repeat (8) @(posedge clk);
            #(SETTLE);
            check(!reference_on && code == 6'd40 && bank == scaled(5'd7, 6'd40) && leg == thermometer(5'd7),
                  "update after the setting change");
            backgrounds++;
        end
        recal = 1'b0;
        check_idle(6'd40, 1'b0, "recal low after the setting change");
        // recal pulses shorter than a clock: between edges nothing happens,
        // across an edge one background starts and aborts with no update
        target = 6'd12;
        @(posedge clk);
        #(0.2 * PERIOD);
        recal = 1'b1;
        #(0.6 * PERIOD);
        recal = 1'b0;
        check_idle(6'd40, 1'b0, "recal pulse between edges");
        @(posedge clk);
        #(0.8 * PERIOD);
        recal = 1'b1;
        compare_pulses = 0;
        #(0.4 * PERIOD);
        recal = 1'b0;
        repeat (6) @(posedge clk);
        check(compare_pulses <= 1, $sformatf("short recal pulse: %0d comparator pulses", compare_pulses));
        check_idle(6'd40, 1'b0, "recal pulse across an edge");
        // pd in a background calibration
        recal = 1'b1;
        repeat (7) @(posedge clk);
        #(PERIOD * 0.6);
        check(reference_on && ready, "no background before pd");
        power_down("pd in a background calibration");
        recal = 1'b0;
        #(4 * PERIOD);
        check_off("power-down after the background");

        if (errors == 0 && checks > 2500 && calibrations == 18 && backgrounds == 5) begin
            $display("becat_ctrl test passed: %0d checks, %0d calibrations, %0d background calibrations",
                     checks, calibrations, backgrounds);
            $finish;
        end
        $fatal(1, "becat_ctrl test failed: %0d errors in %0d checks, %0d calibrations, %0d background calibrations",
               errors, checks, calibrations, backgrounds);
    end

    initial begin
        #(1000 * 1000.0);
        $fatal(1, "becat_ctrl test did not finish");
    end

endmodule
