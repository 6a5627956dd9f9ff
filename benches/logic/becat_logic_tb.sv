`timescale 1ns / 1ps

module becat_logic_tb;

    localparam real PERIOD = 100.0;
    // outputs are read this long after a rising clock edge
    localparam real SETTLE = 20.0;
    localparam real OPEN_OHM = 1e12;
    // sequence table: 2 synchroniser, 3 wake, 6 search, 1 load
    localparam int READY_EDGE = 12;
    localparam int WAKE_EDGE = 3;
    localparam int SEARCH_EDGE = 7;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       pd;
    logic [4:0] setting = 5'd15;
    real        vdd = 1.8;
    real        external_ohm = 400.0;
    real        pad_voltage = 0.9;
    logic       ready;
    logic [5:0] code;
    logic       range_error;
    real        pad_ohm;
    real        pad_current;

    int cases = 0;
    int checks = 0;
    int failures = 0;
    string current_case = "";

    // pad resistance at each setting with the 400 ohm code
    real setting_ohm [32];
    logic [5:0] nominal_code;

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

    becat_model dut (
        .clk         (clk),
        .pd          (pd),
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

    task automatic start_case(input string name);
        cases++;
        current_case = name;
    endtask

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("failure at %0t in %s: %s (ready %b code %0d range_error %b pad_ohm %g)",
                     $time, current_case, what, ready, code, range_error, pad_ohm);
        end
    endtask

    function automatic bit close(input real value, input real target, input real tolerance);
        real difference = value - target;
        if (difference < 0.0)
            difference = -difference;
        return difference <= tolerance * (target < 0.0 ? -target : target);
    endfunction

    // comparator as the model applies it: zq above the reference tap plus
    // the offset keeps the bit
    function automatic bit decision_for(input logic [5:0] trial);
        real replica;
        real zq;
        replica = dut.replica_ohm(trial);
        zq = vdd * replica / (replica + external_ohm);
        return zq > dut.reference_ratio * vdd + dut.comparator_offset;
    endfunction

    // trials[k] is on the replica after search edge k; trials[6] is the code
    task automatic search_rule(output logic [6:0][5:0] trials);
        logic [5:0] kept = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trials[5 - bit_index] = kept | (6'd1 << bit_index);
            if (decision_for(trials[5 - bit_index]))
                kept = trials[5 - bit_index];
        end
        trials[6] = kept;
    endtask

    function automatic int thermometer_count(input logic [4:0] value);
        return value == 5'd31 ? 30 : int'(value);
    endfunction

    function automatic int legs_on();
        int count = 0;
        for (int index = 0; index < 30; index++)
            count += (dut.leg[index] === 1'b1);
        return count;
    endfunction

    task automatic power_down(input int cycles = 3);
        pd = 1'b1;
        #1;
        check(!ready && pad_ohm == OPEN_OHM && pad_current == 0.0, "legs on in power-down");
        repeat (cycles) @(posedge clk);
        #(SETTLE);
        check(ready === 1'b0 && code === 6'd0 && range_error === 1'b0,
              "outputs not cleared in power-down");
        check(pad_ohm == OPEN_OHM, "pad_ohm not open in power-down");
    endtask

    // pd released in the low or the high phase of clk, delay after that
    // phase's opening edge
    task automatic release_pd(input bit clock_high, input real delay);
        if (clock_high)
            @(posedge clk);
        else
            @(negedge clk);
        #(delay);
        pd = 1'b0;
    endtask

    // a whole calibration from pd release, checked at every rising edge;
    // expected < 0 takes the search rule's code
    task automatic calibrate(input bit clock_high = 1'b0, input real delay = PERIOD / 4,
                             input int expected = -1, input int setting_edge = 0,
                             input logic [4:0] new_setting = 5'd15);
        logic [6:0][5:0] trials;
        logic [5:0] final_code;
        search_rule(trials);
        final_code = expected < 0 ? trials[6] : 6'(expected);
        release_pd(clock_high, delay);
        for (int edge_count = 1; edge_count <= READY_EDGE + 2; edge_count++) begin
            @(posedge clk);
            if (edge_count == setting_edge)
                setting = new_setting;
            #(SETTLE);
            check(ready === (edge_count >= READY_EDGE),
                  $sformatf("ready after edge %0d, pd fell with clk %s", edge_count,
                            clock_high ? "high" : "low"));
            if (edge_count < WAKE_EDGE)
                check(code === 6'd0, $sformatf("code before the wake, edge %0d", edge_count));
            else if (edge_count < SEARCH_EDGE)
                check(code === 6'b100000, $sformatf("wake trial, edge %0d", edge_count));
            else if (edge_count < READY_EDGE && expected < 0)
                check(code === trials[edge_count - SEARCH_EDGE + 1],
                      $sformatf("search trial %0d against %0d, edge %0d", code,
                                trials[edge_count - SEARCH_EDGE + 1], edge_count));
            else if (edge_count >= READY_EDGE)
                check(code === final_code,
                      $sformatf("final code %0d against %0d, edge %0d", code, final_code,
                                edge_count));
            if (edge_count < READY_EDGE) begin
                check(pad_ohm == OPEN_OHM, "legs on before ready");
                check(range_error === 1'b0, "range_error before ready");
            end else
                check(range_error === (final_code == 6'd0 || final_code == 6'd63),
                      $sformatf("range_error %b at code %0d", range_error, final_code));
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // pd rises from unknown, as at power-up
        #1 pd = 1'b1;
        repeat (3) @(posedge clk);

        start_case("power-down with clk running");
        power_down(10);
        check(pad_current == 0.0, "pad current in power-down");

        // timing at the sequence table's counts, pd falling in both phases
        for (int high = 0; high < 2; high++)
            for (int index = 0; index < 2; index++) begin
                real delay;
                delay = index == 0 ? 0.1 * PERIOD : 0.4 * PERIOD;
                start_case($sformatf("timing, pd falling %0.0f ns into clk %s", delay,
                                     high ? "high" : "low"));
                calibrate(high[0], delay);
                power_down();
            end

        // legs follow setting with the clock stopped after ready
        for (int high = 0; high < 2; high++) begin
            start_case($sformatf("legs follow setting, clk stopped %s", high ? "high" : "low"));
            setting = 5'd15;
            calibrate();
            nominal_code = code;
            if (!high)
                $display("400 ohm: code %0d, pad_ohm %.3f at setting 15", code, pad_ohm);
            if (high)
                @(posedge clk);
            else
                @(negedge clk);
            clock_running = 1'b0;
            for (int value = 0; value < 32; value++) begin
                setting = 5'(value);
                #1;
                setting_ohm[value] = pad_ohm;
                check(legs_on() == thermometer_count(5'(value)),
                      $sformatf("%0d legs at setting %0d", legs_on(), value));
                check(pad_current > 0.0 && close(pad_voltage / pad_current, pad_ohm, 1e-9),
                      "pad_ohm is not pad voltage over current");
                // 0 is 65 ohm, 30 is 35 ohm; a loose bound, the model's
                // accuracy is judged elsewhere
                check(close(pad_ohm, 65.0 - thermometer_count(5'(value)), 0.1),
                      $sformatf("pad_ohm %g at setting %0d", pad_ohm, value));
                if (value > 0 && value < 31)
                    check(setting_ohm[value] < setting_ohm[value - 1],
                          $sformatf("pad_ohm does not fall from setting %0d to %0d", value - 1,
                                    value));
            end
            check(ready === 1'b1 && code === nominal_code, "code lost with the clock stopped");
            clock_running = 1'b1;
            setting = 5'd15;
            power_down();
        end

        start_case("setting 31 taken as 30");
        check(setting_ohm[31] == setting_ohm[30], "pad_ohm at 31 differs from 30");
        calibrate();
        setting = 5'd31;
        #1;
        check(pad_ohm == setting_ohm[30] && legs_on() == 30, "setting 31 after ready");
        setting = 5'd15;
        power_down();

        // a setting change while calibrating shows only at ready
        for (int index = 0; index < 2; index++) begin
            int change_edge;
            change_edge = index == 0 ? SEARCH_EDGE : READY_EDGE - 1;
            start_case($sformatf("setting changed at edge %0d", change_edge));
            setting = 5'd15;
            calibrate(1'b0, PERIOD / 4, -1, change_edge, 5'd4);
            check(code === nominal_code, "code moved with the setting");
            check(pad_ohm == setting_ohm[4], "legs do not follow the new setting at ready");
            power_down();
        end
        setting = 5'd15;

        // pd rising in the wake and the search, in both clk phases
        for (int abort_edge = WAKE_EDGE; abort_edge < READY_EDGE; abort_edge++)
            for (int high = 0; high < 2; high++) begin
                start_case($sformatf("pd rising after edge %0d with clk %s", abort_edge,
                                     high ? "high" : "low"));
                release_pd(1'b0, PERIOD / 4);
                repeat (abort_edge) @(posedge clk);
                #(high ? PERIOD / 8 : 5 * PERIOD / 8);
                pd = 1'b1;
                #1;
                check(!ready && pad_ohm == OPEN_OHM, "legs on after pd rose");
                check(code === 6'd0 && range_error === 1'b0, "logic not reset by pd");
                repeat (3) @(posedge clk);
                calibrate();
                power_down();
            end

        // pd rising after ready turns the legs off at once
        start_case("pd rising after ready");
        calibrate();
        @(posedge clk);
        #(PERIOD / 8);
        pd = 1'b1;
        #1;
        check(!ready && pad_ohm == OPEN_OHM && pad_current == 0.0, "legs on after pd rose");
        repeat (3) @(posedge clk);

        // missing and shorted resistor, then 400 ohm
        for (int index = 0; index < 2; index++) begin
            real resistor;
            logic [5:0] end_code;
            resistor = index == 0 ? OPEN_OHM : 0.0;
            end_code = index == 0 ? 6'd0 : 6'd63;
            start_case($sformatf("external resistor %s", index == 0 ? "missing" : "shorted"));
            external_ohm = resistor;
            calibrate(1'b0, PERIOD / 4, end_code);
            check(range_error === 1'b1, "range_error low");
            // held until the next pd, whatever the resistor does
            external_ohm = 400.0;
            repeat (20) @(posedge clk);
            #(SETTLE);
            check(range_error === 1'b1 && code === end_code && ready === 1'b1,
                  "range_error or code not held");
            pd = 1'b1;
            #1;
            check(range_error === 1'b0, "range_error not cleared by pd");
            repeat (3) @(posedge clk);
        end
        start_case("external resistor 400 ohm");
        external_ohm = 400.0;
        calibrate();
        check(range_error === 1'b0, "range_error high at 400 ohm");
        check(code === nominal_code, "code differs from the first 400 ohm calibration");
        power_down();

        // code against the external resistor
        start_case("external resistor swept from 300 to 560 ohm");
        begin
            logic [5:0] previous;
            int ends;
            previous = 6'd63;
            ends = 0;
            for (int resistor = 300; resistor <= 560; resistor += 2) begin
                external_ohm = resistor;
                calibrate();
                check(code <= previous, $sformatf("code %0d at %0d ohm rose from %0d",
                                                  code, resistor, previous));
                ends += (code == 6'd0 || code == 6'd63);
                previous = code;
                power_down(1);
            end
            $display("sweep: code %0d at 560 ohm, %0d of 131 resistors at an end code",
                     previous, ends);
            check(ends < 131, "every resistor of the sweep at an end code");
        end
        external_ohm = 400.0;

        $display("logic bench: %0d cases, %0d checks, %0d failures", cases, checks, failures);
        $finish;
    end

    initial begin
        #(4000 * 1000.0);
        $fatal(1, "logic bench did not finish");
    end

endmodule
