`timescale 1ns / 1ps

module becat_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       recal,
    input  logic [4:0] setting,
    input  real        vdd,            // supply, V
    input  real        external_ohm,   // board resistor from zq to vdd; 1e12 missing, 0 shorted
    input  real        pad_voltage,    // V
    output logic       ready,
    output logic [5:0] code,
    output logic       range_error,
    output real        pad_ohm,        // pad_voltage / pad_current; 1e12 with every leg off
    output real        pad_current     // A, into the pad
);

    localparam real OPEN_OHM = 1e12;

    // parameters from block runs
    real segment_ohm_per_um;          // 2 um poly
    real bank_ohm_per_um;             // the banks' 2.5 um poly
    real segment_voltage_coefficient;
    real stack_g1;
    real stack_g2;
    real comparator_offset;
    real reference_ratio;
    real wiring_pad_ohm;
    real wiring_vss_ohm;
    real wiring_zq_ohm;
    real wiring_vss_replica_ohm;
    real head_ohm;                     // one poly contact head, 2 um; 0 against the extracted array
    real bank_head_ohm;                // one head of the banks' 2.5 um poly
    logic parameters_loaded = 1'b0;

    logic        decision = 1'b0;
    logic [29:0] leg;
    logic [5:0]  bank;
    logic [5:0]  trial;
    logic        replica_on;
    logic        reference_on;
    logic        compare;

    becat_ctrl ctrl (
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

    // array composition, typed from the design, so that a slip in the
    // drawn array shows as a disagreement with the transistors
    localparam real BASE_LENGTH = 72.780;
    localparam real BANK_LENGTH = 51.020;
    localparam real HALF_LENGTH = 81.190;
    localparam real REPLICA_LEG_LENGTH = 133.483;

    // leg n: (65-n)(64-n) ohm; leg 29 is two elements of this length
    function automatic real leg_length(input int index);
        case (index)
            0: return 160.180;   1: return 155.013;   2: return 149.927;
            3: return 144.921;   4: return 141.287;   5: return 136.443;
            6: return 131.680;   7: return 126.998;   8: return 123.317;
            9: return 118.797;  10: return 114.357;  11: return 109.997;
           12: return 106.409;  13: return 102.212;  14: return 98.094;
           15: return 94.057;   16: return 90.639;   17: return 86.764;
           18: return 83.400;   19: return 79.686;   20: return 76.405;
           21: return 72.853;   22: return 69.675;   23: return 66.284;
           24: return 63.222;   25: return 59.993;   26: return 57.057;
           27: return 54.174;   28: return 51.348;   default: return 97.420;
        endcase
    endfunction

    function automatic int leg_fingers(input int index);
        case (index)
            0, 1, 2, 3:     return 5;
            4, 5, 6, 7:     return 6;
            8, 9, 10, 11:   return 7;
            12, 13, 14, 15: return 8;
            16, 17:         return 9;
            18, 19:         return 10;
            20, 21:         return 11;
            22, 23:         return 12;
            24, 25:         return 13;
            26:             return 14;
            27:             return 15;
            28:             return 16;
            default:        return 9;
        endcase
    endfunction

    function automatic int leg_elements(input int index);
        return index == 29 ? 2 : 1;
    endfunction

    // main bank: bits 5 to 2 as 8, 4, 2, 1 bank units of 16 fingers, bit 1
    // as 2 units in series behind 8 fingers, bit 0 as 4 behind 4
    function automatic int bank_elements(input int bit_index);
        case (bit_index)
            5: return 8;
            4: return 4;
            3: return 2;
            default: return 1;
        endcase
    endfunction

    function automatic int bank_segments(input int bit_index);
        case (bit_index)
            1: return 2;
            0: return 4;
            default: return 1;
        endcase
    endfunction

    function automatic int bank_fingers(input int bit_index);
        case (bit_index)
            1: return 8;
            0: return 4;
            default: return 16;
        endcase
    endfunction

    // replica bank: bits 5 to 3 as 4, 2, 1 strings of 4 bank units behind
    // 4 fingers, bits 2 to 0 as 8, 16, 32 units behind 2, 1, 1 fingers
    function automatic int trial_elements(input int bit_index);
        case (bit_index)
            5: return 4;
            4: return 2;
            default: return 1;
        endcase
    endfunction

    function automatic int trial_segments(input int bit_index);
        case (bit_index)
            2: return 8;
            1: return 16;
            0: return 32;
            default: return 4;
        endcase
    endfunction

    function automatic int trial_fingers(input int bit_index);
        case (bit_index)
            2: return 2;
            1, 0: return 1;
            default: return 4;
        endcase
    endfunction

    // element equations

    // one element: n segments of one length and poly width, each with two
    // contact heads, behind one stacked switch of f fingers; at node voltage
    // v its current i solves
    // v = i n (length rho (1 + coefficient v) + 2 head) + v_stack, i = f (g1 v_stack - g2 v_stack^2),
    // and is odd in v
    function automatic real element_current(input real voltage, input int segments, input real length,
                                            input real ohm_per_um, input real head, input int fingers);
        real magnitude;
        real resistance;
        real slope;
        real discriminant;
        real stack_voltage;
        real current;
        magnitude = voltage < 0.0 ? -voltage : voltage;
        resistance = segments * (length * ohm_per_um * (1.0 + segment_voltage_coefficient * magnitude)
                                 + 2.0 * head);
        // v - v_stack = f r (g1 v_stack - g2 v_stack^2), the root that
        // goes to zero with v, in the form that holds for g2 = 0
        slope = 1.0 + fingers * resistance * stack_g1;
        discriminant = slope * slope - 4.0 * fingers * resistance * stack_g2 * magnitude;
        if (discriminant < 0.0)
            discriminant = 0.0;
        stack_voltage = 2.0 * magnitude / (slope + $sqrt(discriminant));
        current = (magnitude - stack_voltage) / resistance;
        return voltage < 0.0 ? -current : current;
    endfunction

    // 2 um poly elements, and the banks' 2.5 um ones
    function automatic real narrow_current(input real voltage, input int segments, input real length,
                                           input int fingers);
        return element_current(voltage, segments, length, segment_ohm_per_um, head_ohm, fingers);
    endfunction

    function automatic real bank_current(input real voltage, input int segments, input int fingers);
        return element_current(voltage, segments, BANK_LENGTH, bank_ohm_per_um, bank_head_ohm, fingers);
    endfunction

    // current of the main network at the array's own pad-to-vss voltage
    function automatic real network_current(input real voltage, input logic network_on, input logic [29:0] network_legs,
                                            input logic [5:0] network_code);
        real total;
        total = 0.0;
        if (network_on) begin
            total += 16 * narrow_current(voltage, 1, BASE_LENGTH, 9);
            total += narrow_current(voltage, 4, HALF_LENGTH, 2);
            for (int index = 0; index < 30; index++)
                if (network_legs[index])
                    total += leg_elements(index) * narrow_current(voltage, 1, leg_length(index), leg_fingers(index));
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if (network_code[bit_index])
                    total += bank_elements(bit_index)
                             * bank_current(voltage, bank_segments(bit_index), bank_fingers(bit_index));
        end
        return total;
    endfunction

    // current of the replica at its own zq-to-vss_replica voltage: the 50 ohm
    // setting's base and legs at 8 times the impedance, and the bank's copy
    function automatic real replica_current(input real voltage, input logic [5:0] trial_code);
        real total;
        total = 6 * narrow_current(voltage, 3, BASE_LENGTH, 3);
        total += 4 * narrow_current(voltage, 2, REPLICA_LEG_LENGTH, 3);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (trial_code[bit_index])
                total += trial_elements(bit_index)
                         * bank_current(voltage, trial_segments(bit_index), trial_fingers(bit_index));
        return total;
    endfunction

    // the series resistance outside the array: current I solves
    // I = network(v - I * series); bisection, since the left side rises
    // and the right side falls with I
    function automatic real pad_solve(input real voltage, input logic network_on, input logic [29:0] network_legs,
                                      input logic [5:0] network_code);
        real series;
        real low;
        real high;
        real middle;
        real magnitude;
        magnitude = voltage < 0.0 ? -voltage : voltage;
        series = wiring_pad_ohm + wiring_vss_ohm;
        low = 0.0;
        high = network_current(magnitude, network_on, network_legs, network_code);
        for (int step = 0; step < 60; step++) begin
            middle = 0.5 * (low + high);
            if (middle < network_current(magnitude - middle * series, network_on, network_legs, network_code))
                low = middle;
            else
                high = middle;
        end
        return voltage < 0.0 ? -0.5 * (low + high) : 0.5 * (low + high);
    endfunction

    // replica current from vdd through external_ohm, the zq and
    // vss_replica wiring
    function automatic real replica_solve(input real supply, input real external, input logic [5:0] trial_code);
        real series;
        real low;
        real high;
        real middle;
        series = external + wiring_zq_ohm + wiring_vss_replica_ohm;
        low = 0.0;
        high = replica_current(supply, trial_code);
        for (int step = 0; step < 60; step++) begin
            middle = 0.5 * (low + high);
            if (middle < replica_current(supply - middle * series, trial_code))
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // zq at the macro's port, where the comparator reads it
    function automatic real zq_voltage(input logic [5:0] trial_code);
        real external;
        external = external_ohm < 0.0 ? 0.0 : external_ohm;
        return vdd - replica_solve(vdd, external, trial_code) * external;
    endfunction

    // the replica's resistance at zq at a trial code, at the zq voltage it
    // settles to against external_ohm; wiring included
    function real replica_ohm(input logic [5:0] trial);
        real external;
        real current;
        external = external_ohm < 0.0 ? 0.0 : external_ohm;
        current = replica_solve(vdd, external, trial);
        if (current <= 0.0)
            return OPEN_OHM;
        return (vdd - current * external) / current;
    endfunction

    // comparator: fires on compare's rising edge, held as the sr latch does;
    // the reference is the tap of the reference block run, reference_ratio vdd
    always @(posedge compare)
        if (parameters_loaded && replica_on && reference_on)
            decision <= zq_voltage(trial) > reference_ratio * vdd + comparator_offset;

    // pad network, legs and bank on while ready
    // At 0 V the current is 0 and pad_ohm is the resistance at 1 uV.
    always @(pad_voltage or vdd or ready or leg or bank or parameters_loaded) begin
        real probe;
        real probe_current;
        if (!parameters_loaded || !ready) begin
            pad_current = 0.0;
            pad_ohm = OPEN_OHM;
        end else begin
            pad_current = pad_solve(pad_voltage, ready, leg, bank);
            probe = pad_voltage == 0.0 ? 1e-6 : pad_voltage;
            probe_current = pad_voltage == 0.0 ? pad_solve(probe, ready, leg, bank) : pad_current;
            pad_ohm = probe_current == 0.0 ? OPEN_OHM : probe / probe_current;
        end
    end

    // parameter file
    function automatic string trimmed(input string text);
        int first;
        int last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t"))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r"))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    function automatic bit is_number(input string text);
        int index;
        bit digits;
        index = 0;
        digits = 0;
        if (index < text.len() && (text[index] == "-" || text[index] == "+"))
            index++;
        while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
            index++;
            digits = 1;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits = 1;
            end
        end
        if (!digits)
            return 0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "-" || text[index] == "+"))
                index++;
            digits = 0;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits = 1;
            end
            if (!digits)
                return 0;
        end
        return index == text.len();
    endfunction

    localparam int PARAMETERS = 13;

    function automatic string parameter_name(input int index);
        case (index)
            0: return "segment_ohm_per_um";
            1: return "segment_voltage_coefficient";
            2: return "stack_g1";
            3: return "stack_g2";
            4: return "comparator_offset";
            5: return "reference_ratio";
            6: return "wiring_pad_ohm";
            7: return "wiring_vss_ohm";
            8: return "wiring_zq_ohm";
            9: return "wiring_vss_replica_ohm";
            10: return "head_ohm";
            11: return "bank_ohm_per_um";
            default: return "bank_head_ohm";
        endcase
    endfunction

    // lines 'name = number'; # starts a comment line; other names are
    // left for the reader
    initial begin : read_parameters
        string path;
        string line;
        string name;
        string number;
        int handle;
        int equals;
        int line_number;
        real values [PARAMETERS];
        bit found [PARAMETERS];
        foreach (found[index])
            found[index] = 0;
        if (!$value$plusargs("becat_parameters=%s", path))
            $fatal(1, "becat_model: no +becat_parameters=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "becat_model: cannot read parameter file %s", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            line_number++;
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#")
                continue;
            equals = -1;
            for (int index = 0; index < line.len(); index++)
                if (line[index] == "=" && equals < 0)
                    equals = index;
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "becat_model: %s line %0d is not 'name = number': %s", path, line_number, line);
            name = trimmed(line.substr(0, equals - 1));
            number = trimmed(line.substr(equals + 1, line.len() - 1));
            if (!is_number(number))
                $fatal(1, "becat_model: %s line %0d: '%s' is not a number", path, line_number, number);
            for (int index = 0; index < name.len(); index++)
                if (!((name[index] >= "a" && name[index] <= "z") || (name[index] >= "0" && name[index] <= "9")
                      || name[index] == "_"))
                    $fatal(1, "becat_model: %s line %0d: '%s' is not a name", path, line_number, name);
            for (int index = 0; index < PARAMETERS; index++)
                if (name == parameter_name(index)) begin
                    if (found[index])
                        $fatal(1, "becat_model: %s line %0d: %s given twice", path, line_number, name);
                    values[index] = number.atoreal();
                    found[index] = 1;
                end
        end
        $fclose(handle);
        for (int index = 0; index < PARAMETERS; index++)
            if (!found[index])
                $fatal(1, "becat_model: %s has no %s", path, parameter_name(index));
        segment_ohm_per_um = values[0];
        segment_voltage_coefficient = values[1];
        stack_g1 = values[2];
        stack_g2 = values[3];
        comparator_offset = values[4];
        reference_ratio = values[5];
        wiring_pad_ohm = values[6];
        wiring_vss_ohm = values[7];
        wiring_zq_ohm = values[8];
        wiring_vss_replica_ohm = values[9];
        head_ohm = values[10];
        bank_ohm_per_um = values[11];
        bank_head_ohm = values[12];
        if (segment_ohm_per_um <= 0.0 || bank_ohm_per_um <= 0.0 || stack_g1 <= 0.0)
            $fatal(1, "becat_model: %s: segment_ohm_per_um, bank_ohm_per_um and stack_g1 must be positive", path);
        if (head_ohm < 0.0 || bank_head_ohm < 0.0)
            $fatal(1, "becat_model: %s: head_ohm and bank_head_ohm must not be negative", path);
        parameters_loaded = 1'b1;
    end

endmodule
