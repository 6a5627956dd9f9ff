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
    // a calibration runs from its start edge to its load or update nine
    // edges later; recal is seen on the second edge after it rises and the
    // background calibration starts on the third, then every 1024 edges
    localparam int CALIBRATION_EDGES = 9;
    localparam int RECAL_START = 3;
    localparam int RECAL_PERIOD = 1024;
    // a setting change reaches legs and bank on the third edge after it
    localparam int SETTING_EDGES = 3;
    localparam real SETTING_DELAY = 400.0;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       pd;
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

    int cases = 0;
    int checks = 0;
    int failures = 0;
    string current_case = "";

    // pad resistance at each setting with the 400 ohm code
    real setting_ohm [32];
    logic [5:0] nominal_code;

    // N of the scaled bank code in half codes, the RTL's own
    int nominal_half_codes;

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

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

    // rising clk edges, and the edge on which each event below happened;
    // the counter moves before any register does on that edge
    int edge_number = 0;
    always @(posedge clk)
        edge_number++;

    // starts of calibrations: reference and replica switched on
    int start_edges [$];
    realtime start_times [$];
    always @(posedge dut.reference_on) begin
        start_edges.push_back(edge_number);
        start_times.push_back($realtime);
    end

    // every change of a leg or bank gate
    int gate_edges [$];
    realtime gate_times [$];
    always @(dut.leg or dut.bank) begin
        gate_edges.push_back(edge_number);
        gate_times.push_back($realtime);
    end

    // every change of code or range_error
    int code_edges [$];
    always @(code or range_error)
        code_edges.push_back(edge_number);

    int compare_pulses = 0;
    always @(posedge dut.compare)
        compare_pulses++;

    task automatic clear_events();
        start_edges.delete();
        start_times.delete();
        gate_edges.delete();
        gate_times.delete();
        code_edges.delete();
        compare_pulses = 0;
    endtask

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

    // code(n) = N + (c - N) 50 / (65 - n), rounded half up and held within
    // 0 to 63, setting 31 taken as 30. With N = H / 2 it is exactly
    // floor((H (65 - n) + 50 (2c - H) + (65 - n)) / (2 (65 - n))), in integers.
    function automatic int scaled_code(input logic [4:0] value, input logic [5:0] calibrated);
        int n;
        int numerator;
        int denominator;
        int whole;
        n = value == 5'd31 ? 30 : int'(value);
        denominator = 2 * (65 - n);
        numerator = nominal_half_codes * (65 - n) + 50 * (2 * int'(calibrated) - nominal_half_codes) + (65 - n);
        whole = numerator >= 0 ? numerator / denominator : -((denominator - 1 - numerator) / denominator);
        return whole < 0 ? 0 : whole > 63 ? 63 : whole;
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

    // the search's code at a resistor, which stays on external_ohm
    task automatic set_resistor(input real resistor, output logic [6:0][5:0] trials);
        external_ohm = resistor;
        #0.001;
        search_rule(trials);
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

    function automatic bit legs_are(input logic [4:0] value);
        for (int index = 0; index < 30; index++)
            if (dut.leg[index] !== (index < thermometer_count(value)))
                return 0;
        return 1;
    endfunction

    // legs of a setting and the bank at its scaled code
    task automatic check_gates(input logic [4:0] value, input logic [5:0] calibrated, input string what);
        check(legs_are(value), $sformatf("%s: %0d legs at setting %0d", what, legs_on(), value));
        check(dut.bank === 6'(scaled_code(value, calibrated)),
              $sformatf("%s: bank %0d, code(%0d) of code %0d is %0d", what, dut.bank, value, calibrated,
                        scaled_code(value, calibrated)));
    endtask

    // reads SETTLE after rising edge number n, which must lie ahead
    task automatic at_edge(input int number);
        if (edge_number >= number)
            $fatal(1, "logic bench: edge %0d asked for at edge %0d in %s", number, edge_number, current_case);
        // on the counter, which a process woken by the same edge may not
        // yet have seen move
        wait (edge_number >= number);
        #(SETTLE);
    endtask

    // the recorded edges of one kind: gate changes, code changes or starts
    // (icarus passes no queue to a function)
    localparam int GATES = 0;
    localparam int CODES = 1;
    localparam int STARTS = 2;

    function automatic int recorded(input int kind, input int index);
        case (kind)
            GATES: return gate_edges[index];
            CODES: return code_edges[index];
            default: return start_edges[index];
        endcase
    endfunction

    function automatic int recorded_count(input int kind);
        case (kind)
            GATES: return gate_edges.size();
            CODES: return code_edges.size();
            default: return start_edges.size();
        endcase
    endfunction

    // every recorded edge of the kind is the one given
    function automatic bit all_on(input int kind, input int number);
        for (int index = 0; index < recorded_count(kind); index++)
            if (recorded(kind, index) != number)
                return 0;
        return 1;
    endfunction

    function automatic string edge_list(input int kind);
        string text;
        text = "";
        for (int index = 0; index < recorded_count(kind); index++)
            text = {text, $sformatf(" %0d", recorded(kind, index))};
        if (text.len() == 0)
            text = " none";
        return text;
    endfunction

    task automatic power_down(input int cycles = 3);
        pd = 1'b1;
        #1;
        check(!ready && pad_ohm == OPEN_OHM && pad_current == 0.0, "legs on in power-down");
        repeat (cycles) @(posedge clk);
        #(SETTLE);
        check(ready === 1'b0 && code === 6'd0 && range_error === 1'b0,
              "outputs not cleared in power-down");
        check(dut.leg === 30'd0 && dut.bank === 6'd0 && dut.trial === 6'd0 && dut.reference_on === 1'b0,
              "gates or reference on in power-down");
        check(pad_ohm == OPEN_OHM, "pad_ohm not open in power-down");
    endtask

    // pd released in the low or the high phase of clk, delay after that
    // phase's opening edge; edge 1 is the first rising edge after it
    int release_edge = 0;

    task automatic release_pd(input bit clock_high, input real delay);
        if (clock_high)
            @(posedge clk);
        else
            @(negedge clk);
        #(delay);
        pd = 1'b0;
        release_edge = edge_number;
    endtask

    // a whole calibration from pd release, checked at every rising edge;
    // expected < 0 takes the search rule's code; setting may change after
    // edge setting_edge, which the load still takes up to edge 9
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
            #(SETTLE);
            if (edge_count == setting_edge)
                setting = new_setting;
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
                check(dut.trial === (edge_count < WAKE_EDGE ? 6'd0 : code), "trial is not the search code");
            end else begin
                check(range_error === (final_code == 6'd0 || final_code == 6'd63),
                      $sformatf("range_error %b at code %0d", range_error, final_code));
                // the main bank takes the code scaled to the setting
                check_gates(setting, final_code, $sformatf("ready, edge %0d", edge_count));
            end
        end
    endtask

    // a background calibration that starts on edge start: replica and
    // reference on for nine edges, the search on trial, and code, bank and
    // range_error held until the update on the ninth edge, then trials[6];
    // the legs stay as they are throughout; checked up to edge last
    task automatic follow_background(input int start, input logic [6:0][5:0] trials, input int last,
                                     input string what);
        logic [5:0] held_code;
        logic held_range;
        logic [29:0] held_legs;
        logic [5:0] expected_trial;
        held_code = code;
        held_range = range_error;
        held_legs = dut.leg;
        for (int number = edge_number + 1; number <= last; number++) begin
            at_edge(number);
            check(ready === 1'b1, $sformatf("%s: ready low at edge %0d", what, number - start));
            check(dut.reference_on === (number >= start && number < start + CALIBRATION_EDGES)
                  && dut.replica_on === dut.reference_on,
                  $sformatf("%s: reference_on %b at edge %0d of the background", what, dut.reference_on,
                            number - start));
            if (number < start || number >= start + CALIBRATION_EDGES)
                expected_trial = 6'd0;
            else if (number < start + 4)
                expected_trial = 6'b100000;
            else
                expected_trial = trials[number - start - 3];
            check(dut.trial === expected_trial,
                  $sformatf("%s: trial %0d against %0d at edge %0d of the background", what, dut.trial,
                            expected_trial, number - start));
            check(dut.leg === held_legs, $sformatf("%s: legs moved", what));
            if (number < start + CALIBRATION_EDGES) begin
                check(code === held_code && range_error === held_range,
                      $sformatf("%s: code or range_error moved before the update", what));
                check_gates(setting, held_code, $sformatf("%s, before the update", what));
            end else begin
                check(code === trials[6], $sformatf("%s: code %0d after the update, %0d expected", what,
                                                    code, trials[6]));
                check(range_error === (trials[6] == 6'd0 || trials[6] == 6'd63),
                      $sformatf("%s: range_error %b at code %0d", what, range_error, trials[6]));
                check_gates(setting, trials[6], $sformatf("%s, after the update", what));
            end
        end
    endtask

    // recal low, background over: no start, no comparator, nothing moves
    task automatic check_quiet(input int cycles, input string what);
        logic [5:0] held_code;
        logic held_range;
        held_code = code;
        held_range = range_error;
        clear_events();
        repeat (cycles) @(posedge clk);
        #(SETTLE);
        check(start_edges.size() == 0 && compare_pulses == 0 && dut.trial === 6'd0
              && dut.reference_on === 1'b0,
              $sformatf("%s: %0d starts, %0d comparator pulses while quiet", what, start_edges.size(),
                        compare_pulses));
        check(code === held_code && range_error === held_range && code_edges.size() == 0
              && gate_edges.size() == 0, $sformatf("%s: code, range_error or gates moved while quiet", what));
        // the core clock is stopped: the sequencer's registers hold
        check(dut.ctrl.core_clock === 1'b0, $sformatf("%s: core clock running", what));
    endtask

    // a setting change after ready, an eighth of a period into the clk phase
    // given: legs and bank move together on the third rising edge after it,
    // within 0.4 us
    task automatic change_setting(input logic [4:0] value, input bit clock_high, input string what);
        realtime changed;
        int load_edge;
        logic [29:0] legs_before;
        logic [5:0] bank_before;
        if (clock_high)
            @(posedge clk);
        else
            @(negedge clk);
        #(PERIOD / 8);
        legs_before = dut.leg;
        bank_before = dut.bank;
        gate_edges.delete();
        gate_times.delete();
        setting = value;
        changed = $realtime;
        load_edge = edge_number + SETTING_EDGES;
        at_edge(load_edge + 1);
        check_gates(value, code, what);
        if (dut.leg !== legs_before || dut.bank !== bank_before) begin
            check(gate_edges.size() > 0 && all_on(GATES, load_edge),
                  $sformatf("%s: gates changed on edges%s, edge %0d expected", what, edge_list(GATES),
                            load_edge));
            check(gate_times.size() > 0 && gate_times[0] == gate_times[$],
                  $sformatf("%s: legs and bank changed apart", what));
            check(gate_times.size() > 0 && gate_times[0] - changed <= SETTING_DELAY,
                  $sformatf("%s: gates changed %0t after setting", what, gate_times[0] - changed));
        end else
            check(gate_edges.size() == 0, $sformatf("%s: gates moved and came back", what));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        nominal_half_codes = dut.ctrl.NOMINAL_HALF_CODES;
        // pd rises from unknown, as at power-up
        #1 pd = 1'b1;
        repeat (3) @(posedge clk);

        start_case("power-down with clk running");
        power_down(10);
        check(pad_current == 0.0, "pad current in power-down");

        // the scaler against the formula at every setting and code, forced
        // on the model's own scaler in power-down, where no register is
        // clocked and every gate register is held clear
        start_case("code(n) against the formula at every setting and code");
        check(nominal_half_codes > 0 && nominal_half_codes < 126,
              $sformatf("NOMINAL_HALF_CODES %0d", nominal_half_codes));
        for (int calibrated = 0; calibrated < 64; calibrated++) begin
            // 50 ohm takes the code as it is
            check(scaled_code(5'd15, 6'(calibrated)) == calibrated,
                  $sformatf("formula at setting 15, code %0d", calibrated));
            for (int value = 0; value < 32; value++) begin
                force dut.ctrl.scaler.code = 6'(calibrated);
                force dut.ctrl.scaler.setting = 5'(value);
                #1;
                check(dut.ctrl.scaler.scaled === 6'(scaled_code(5'(value), 6'(calibrated))),
                      $sformatf("scaler gives %0d at setting %0d, code %0d; the formula %0d",
                                dut.ctrl.scaler.scaled, value, calibrated,
                                scaled_code(5'(value), 6'(calibrated))));
            end
        end
        release dut.ctrl.scaler.code;
        release dut.ctrl.scaler.setting;
        #1;
        check(dut.bank === 6'd0 && dut.leg === 30'd0, "gates moved while the scaler was forced");
        repeat (3) @(posedge clk);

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

        // legs and bank follow setting with clk running and recal low,
        // together on one edge within 0.4 us, the change in either clk phase
        for (int high = 0; high < 2; high++) begin
            start_case($sformatf("legs and bank follow setting, recal low, change with clk %s",
                                 high ? "high" : "low"));
            setting = 5'd15;
            calibrate();
            clear_events();
            nominal_code = code;
            if (!high)
                $display("400 ohm: code %0d, pad_ohm %.3f at setting 15", code, pad_ohm);
            for (int value = 0; value < 32; value++) begin
                change_setting(5'(value), high[0], $sformatf("setting %0d", value));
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
            check(ready === 1'b1 && code === nominal_code, "code lost while setting changed");
            check(start_edges.size() == 0, "a calibration started with recal low");
            setting = 5'd15;
            power_down();
        end

        // with clk stopped the setting waits for the clock
        for (int high = 0; high < 2; high++) begin
            start_case($sformatf("setting waits for clk stopped %s", high ? "high" : "low"));
            setting = 5'd15;
            calibrate();
            if (high)
                @(posedge clk);
            else
                @(negedge clk);
            clock_running = 1'b0;
            clear_events();
            // clear of the last edge, which the synchronisers took
            #(PERIOD / 8);
            for (int value = 0; value < 32; value += 5) begin
                setting = 5'(value);
                #(2 * PERIOD);
            end
            check(gate_edges.size() == 0 && legs_are(5'd15) && pad_ohm == setting_ohm[15],
                  "legs or bank moved with clk stopped");
            check(ready === 1'b1 && code === nominal_code, "code lost with the clock stopped");
            clock_running = 1'b1;
            at_edge(edge_number + SETTING_EDGES + 1);
            check_gates(5'd30, code, "after clk restarted");
            check(gate_edges.size() > 0 && all_on(GATES, gate_edges[0]) && gate_times[0] == gate_times[$],
                  $sformatf("legs and bank not on one edge after clk restarted:%s", edge_list(GATES)));
            check(pad_ohm == setting_ohm[30], "pad_ohm at setting 30 after clk restarted");
            setting = 5'd15;
            power_down();
        end

        // a change whose bits reach the synchronisers on either side of a
        // clock edge, 15 to 16 (01111 to 10000) and back: the gates go
        // straight to the new setting, never through 0 or 31
        start_case("setting change split across a clock edge");
        setting = 5'd15;
        calibrate();
        for (int index = 0; index < 4; index++) begin
            realtime changed;
            logic [4:0] from;
            logic [4:0] to;
            from = index % 2 ? 5'd16 : 5'd15;
            to = index % 2 ? 5'd15 : 5'd16;
            @(negedge clk);
            #(PERIOD / 2 - 2.0);
            gate_edges.delete();
            gate_times.delete();
            // the low bits before the edge, the high bit after, or the reverse
            if (index < 2) begin
                setting[3:0] = to[3:0];
                changed = $realtime;
                #4.0;
                setting[4] = to[4];
            end else begin
                setting[4] = to[4];
                changed = $realtime;
                #4.0;
                setting[3:0] = to[3:0];
            end
            at_edge(edge_number + SETTING_EDGES + 2);
            check_gates(to, code, $sformatf("split change %0d to %0d", from, to));
            check(gate_times.size() > 0 && gate_times[0] == gate_times[$],
                  $sformatf("split change %0d to %0d: gates changed on edges%s", from, to,
                            edge_list(GATES)));
            check(gate_times.size() > 0 && gate_times[0] - changed <= SETTING_DELAY,
                  $sformatf("split change %0d to %0d: gates changed %0t after setting", from, to,
                            gate_times[0] - changed));
        end
        power_down();

        start_case("setting 31 taken as 30");
        check(setting_ohm[31] == setting_ohm[30], "pad_ohm at 31 differs from 30");
        setting = 5'd15;
        calibrate();
        change_setting(5'd31, 1'b0, "setting 31");
        check(pad_ohm == setting_ohm[30] && legs_on() == 30, "setting 31 after ready");
        setting = 5'd15;
        power_down();

        // a setting change while calibrating shows only at ready
        for (int index = 0; index < 2; index++) begin
            int change_edge;
            // the last edge whose change is seen two edges before the load
            change_edge = index == 0 ? SEARCH_EDGE : READY_EDGE - 3;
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
            // held until the next pd, whatever the resistor does, with recal low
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

        // code against the external resistor, the bank scaled at a setting
        // that moves with the resistor and at three more after ready
        start_case("external resistor swept from 300 to 560 ohm");
        begin
            logic [5:0] previous;
            int ends;
            int index;
            previous = 6'd63;
            ends = 0;
            index = 0;
            for (int resistor = 300; resistor <= 560; resistor += 2) begin
                external_ohm = resistor;
                setting = 5'(index % 32);
                calibrate();
                check(code <= previous, $sformatf("code %0d at %0d ohm rose from %0d",
                                                  code, resistor, previous));
                ends += (code == 6'd0 || code == 6'd63);
                previous = code;
                for (int step = 1; step < 4; step++)
                    change_setting(5'((index + 8 * step) % 32), step[0], $sformatf("sweep setting %0d",
                                                                                   (index + 8 * step) % 32));
                index++;
                power_down(1);
            end
            $display("sweep: code %0d at 560 ohm, %0d of 131 resistors at an end code",
                     previous, ends);
            check(ends < 131, "every resistor of the sweep at an end code");
        end
        external_ohm = 400.0;
        setting = 5'd15;

        // background calibration

        // recal rising at each step of the wake-up, in each clk phase: the
        // wake-up runs as without it, and the first background calibration
        // starts on the edge after ready, or on the third after recal rises
        for (int step = 0; step <= READY_EDGE; step++)
            for (int high = 0; high < 2; high++) begin
                logic [6:0][5:0] trials;
                int start;
                int rise_step;
                bit rise_high;
                if (step == 0 && high)
                    continue;
                if (step == 0)
                    start_case("recal high before pd falls");
                else
                    start_case($sformatf("recal rising after wake-up edge %0d with clk %s", step,
                                         high ? "high" : "low"));
                external_ohm = 400.0;
                if (step == 0)
                    recal = 1'b1;
                clear_events();
                // the wake-up's own checks, from pd release to two edges after ready
                // recal rises PERIOD / 8 into the clk phase after wake-up edge
                // step, counted from pd falling, which is no clock edge
                rise_step = step;
                rise_high = high[0];
                fork
                    begin
                        int rise_edge;
                        wait (pd === 1'b0);
                        rise_edge = edge_number + rise_step;
                        if (rise_step > 0) begin
                            wait (edge_number >= rise_edge);
                            if (!rise_high)
                                @(negedge clk);
                            #(PERIOD / 8);
                            recal = 1'b1;
                        end
                    end
                join_none
                calibrate();
                check(code === nominal_code, "wake-up code moved by recal");
                code_edges.delete();
                // the resistor moves, so the update shows
                set_resistor(440.0, trials);
                start = release_edge + (step + RECAL_START > READY_EDGE + 1 ? step + RECAL_START : READY_EDGE + 1);
                follow_background(start, trials, start + CALIBRATION_EDGES + 2, "first background");
                check(start_edges.size() == 2 && start_edges[0] == release_edge + WAKE_EDGE && start_edges[1] == start,
                      $sformatf("starts on edges%s after pd fell on %0d, %0d expected", edge_list(STARTS),
                                release_edge, start - release_edge));
                check(code_edges.size() > 0 && all_on(CODES, start + CALIBRATION_EDGES),
                      $sformatf("code moved on edges%s, the update is on %0d", edge_list(CODES),
                                start + CALIBRATION_EDGES));
                recal = 1'b0;
                power_down();
            end

        // recal held high: a background calibration every 1024 edges, each
        // update tracking the resistor, code and range_error moving only then
        start_case("background period and tracking, recal held high");
        begin
            logic [6:0][5:0] trials;
            int first;
            real resistors [4];
            resistors = '{470.0, OPEN_OHM, 400.0, 340.0};
            external_ohm = 400.0;
            calibrate();
            clear_events();
            @(posedge clk);
            #(PERIOD / 8);
            recal = 1'b1;
            first = edge_number + RECAL_START;
            set_resistor(400.0, trials);
            follow_background(first, trials, first + CALIBRATION_EDGES + 1, "background at 400 ohm");
            foreach (resistors[index]) begin
                int start;
                start = first + (index + 1) * RECAL_PERIOD;
                // the resistor moves in the idle time
                at_edge(start - 500);
                set_resistor(resistors[index], trials);
                code_edges.delete();
                follow_background(start, trials, start + CALIBRATION_EDGES + 1,
                                  $sformatf("background %0d at %g ohm", index + 1, resistors[index]));
                check(code_edges.size() <= 1 && all_on(CODES, start + CALIBRATION_EDGES),
                      $sformatf("code or range_error moved on edges%s, the update is on %0d",
                                edge_list(CODES), start + CALIBRATION_EDGES));
                check(trials[6] != nominal_code || index == 2, "the resistor did not move the code");
            end
            check(start_edges.size() == 5, $sformatf("%0d starts in four periods", start_edges.size()));
            for (int index = 1; index < start_edges.size(); index++) begin
                check(start_edges[index] - start_edges[index - 1] == RECAL_PERIOD,
                      $sformatf("starts %0d edges apart", start_edges[index] - start_edges[index - 1]));
                check(start_times[index] - start_times[index - 1] == RECAL_PERIOD * PERIOD,
                      $sformatf("starts %0t apart", start_times[index] - start_times[index - 1]));
            end
            recal = 1'b0;
            check_quiet(30, "recal low after the period");
            power_down();
        end

        // recal falling in a background calibration: an abort, no update, even
        // with the resistor moved; once it falls two edges or less before the
        // update, the synchroniser sees it after, and the update lands
        for (int step = 0; step < CALIBRATION_EDGES; step++)
            for (int high = 0; high < 2; high++) begin
                logic [6:0][5:0] trials;
                logic [5:0] held_code;
                int start;
                start_case($sformatf("recal falling after background edge %0d with clk %s", step,
                                     high ? "high" : "low"));
                external_ohm = 400.0;
                calibrate();
                held_code = code;
                clear_events();
                @(posedge clk);
                #(PERIOD / 8);
                recal = 1'b1;
                start = edge_number + RECAL_START;
                set_resistor(470.0, trials);
                wait (edge_number >= start + step);
                if (!high)
                    @(negedge clk);
                #(PERIOD / 8);
                recal = 1'b0;
                at_edge(start + CALIBRATION_EDGES + 3);
                if (step + RECAL_START <= CALIBRATION_EDGES) begin
                    check(code === held_code && range_error === 1'b0 && code_edges.size() == 0,
                          $sformatf("an update landed: code %0d, %0d before", code, held_code));
                    check_gates(setting, held_code, "no update");
                    check(compare_pulses == step + RECAL_START,
                          $sformatf("%0d comparator pulses before the abort", compare_pulses));
                end else begin
                    check(code === trials[6] && all_on(CODES, start + CALIBRATION_EDGES),
                          $sformatf("no update with recal falling %0d edges before it",
                                    CALIBRATION_EDGES - step));
                    check_gates(setting, trials[6], "update with recal falling late");
                end
                check(start_edges.size() == 1 && dut.reference_on === 1'b0 && dut.trial === 6'd0,
                      "sequencer not idle after recal fell");
                check_quiet(20, "after recal fell");
                power_down();
            end

        // pd rising in a background calibration resets everything; the next
        // wake-up runs, and with recal still high a background follows
        for (int step = 0; step < CALIBRATION_EDGES; step += 4)
            for (int high = 0; high < 2; high++) begin
                logic [6:0][5:0] trials;
                int start;
                start_case($sformatf("pd rising after background edge %0d with clk %s", step,
                                     high ? "high" : "low"));
                external_ohm = 400.0;
                calibrate();
                @(posedge clk);
                #(PERIOD / 8);
                recal = 1'b1;
                start = edge_number + RECAL_START;
                set_resistor(470.0, trials);
                wait (edge_number >= start + step);
                if (!high)
                    @(negedge clk);
                #(PERIOD / 8);
                check(dut.reference_on === 1'b1, "no background calibration before pd");
                pd = 1'b1;
                #1;
                check(!ready && pad_ohm == OPEN_OHM && pad_current == 0.0, "legs on after pd rose");
                check(code === 6'd0 && range_error === 1'b0 && dut.reference_on === 1'b0
                      && dut.trial === 6'd0 && dut.compare === 1'b0, "logic not reset by pd");
                repeat (3) @(posedge clk);
                #(SETTLE);
                check(!ready && code === 6'd0 && dut.reference_on === 1'b0, "logic woke in power-down");
                clear_events();
                calibrate();
                set_resistor(400.0, trials);
                follow_background(release_edge + READY_EDGE + 1, trials,
                                  release_edge + READY_EDGE + CALIBRATION_EDGES + 2, "background after pd");
                recal = 1'b0;
                power_down();
            end

        // recal pulses shorter than a clock: one between two edges is never
        // seen; one across an edge starts a background that the next edge
        // aborts, with no update
        start_case("recal pulses shorter than a clock");
        begin
            logic [6:0][5:0] trials;
            logic [5:0] held_code;
            real rises [6];
            real widths [6];
            external_ohm = 400.0;
            calibrate();
            held_code = code;
            set_resistor(470.0, trials);
            // in clk high, in clk low, and across the rising edge, ns after it
            rises = '{10.0, 55.0, 85.0, 10.0, 60.0, 95.0};
            widths = '{30.0, 30.0, 30.0, 10.0, 10.0, 10.0};
            for (int pulse = 0; pulse < 6; pulse++) begin
                real rise;
                real width;
                int across;
                rise = rises[pulse];
                width = widths[pulse];
                clear_events();
                @(posedge clk);
                #(rise);
                recal = 1'b1;
                #(width);
                recal = 1'b0;
                across = rise + width > PERIOD;
                repeat (8) @(posedge clk);
                #(SETTLE);
                check(start_edges.size() == across,
                      $sformatf("%0d starts after a pulse of %0.0f ns from %0.0f ns", start_edges.size(),
                                width, rise));
                check(compare_pulses <= 1, $sformatf("%0d comparator pulses after a short pulse", compare_pulses));
                check(code === held_code && code_edges.size() == 0 && gate_edges.size() == 0,
                      "a short recal pulse moved code or gates");
                check_quiet(10, "after a short recal pulse");
            end
            power_down();
        end

        // setting changes in a background calibration: in the search the
        // legs and bank move on their own edge with the old code; near the
        // update they move with it or on a later edge, always to code(n) of
        // the code in use
        for (int offset = -5; offset <= 1; offset++) begin
            logic [6:0][5:0] trials;
            int start;
            int update_edge;
            int load_edge;
            logic [5:0] held_code;
            start_case($sformatf("setting changed %0d edges from the background update", offset));
            setting = 5'd15;
            external_ohm = 400.0;
            calibrate();
            held_code = code;
            @(posedge clk);
            #(PERIOD / 8);
            recal = 1'b1;
            start = edge_number + RECAL_START;
            update_edge = start + CALIBRATION_EDGES;
            set_resistor(470.0, trials);
            wait (edge_number >= update_edge + offset);
            #(PERIOD / 8);
            gate_edges.delete();
            gate_times.delete();
            code_edges.delete();
            setting = 5'd27;
            load_edge = update_edge + offset + SETTING_EDGES;
            if (update_edge < load_edge && update_edge > edge_number) begin
                // the update takes the setting in use, the new one comes after
                at_edge(update_edge);
                check(code === trials[6], "code not updated");
                check_gates(5'd15, trials[6], "update before the setting is applied");
            end
            at_edge(load_edge);
            check(code === trials[6] || load_edge < update_edge, "code not updated");
            if (load_edge < update_edge) begin
                check(code === held_code, "code moved before the update");
                check_gates(5'd27, held_code, "setting applied before the update");
                at_edge(update_edge);
                check(code === trials[6], "code not updated after the setting change");
                check_gates(5'd27, trials[6], "update after the setting change");
                check(gate_edges.size() > 1 && gate_edges[0] == load_edge && gate_edges[$] == update_edge,
                      $sformatf("gates changed on edges%s, %0d and %0d expected", edge_list(GATES),
                                load_edge, update_edge));
            end else if (load_edge == update_edge) begin
                check_gates(5'd27, trials[6], "setting applied with the update");
                check(all_on(GATES, update_edge) && gate_times[0] == gate_times[$],
                      $sformatf("gates changed on edges%s, with the update on %0d expected",
                                edge_list(GATES), update_edge));
            end else begin
                check_gates(5'd27, trials[6], "setting applied after the update");
                check(gate_edges.size() > 0 && gate_edges[$] == load_edge
                      && (offset >= 0 || gate_edges[0] == update_edge),
                      $sformatf("gates changed on edges%s, the update on %0d and the setting on %0d",
                                edge_list(GATES), update_edge, load_edge));
            end
            check(all_on(CODES, update_edge), $sformatf("code moved on edges%s", edge_list(CODES)));
            check(legs_on() == 27 && pad_current > 0.0, "legs off at setting 27 after the background");
            recal = 1'b0;
            setting = 5'd15;
            power_down();
        end

        $display("logic bench: %0d cases, %0d checks, %0d failures", cases, checks, failures);
        $finish;
    end

    initial begin
        #(8000 * 1000.0);
        $fatal(1, "logic bench did not finish");
    end

endmodule
