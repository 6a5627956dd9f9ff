module becat_ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic        recal,
    input  logic [4:0]  setting,
    input  logic        decision,
    output logic        ready,
    output logic [5:0]  code,
    output logic        range_error,
    output logic [29:0] leg,
    output logic [5:0]  bank,
    output logic [5:0]  trial,
    output logic        replica_on,
    output logic        reference_on,
    output logic        compare
);

    // bank code of the typical fit, in half codes
    // code(n) = N + (c - N) x 50 / (65 - n) stays inside 0 to 63 at 35 ohm
    // (n = 30) only for 0.3N <= c <= 0.3N + 44.1. The corners' codes sit at
    // fixed distances from N, about -16.5 at ff_cold and +20.2 at ss_hot at
    // this LSB, plus one code of mismatch; with a code to spare,
    // 0.3N + 1 <= c <= 0.3N + 43, N may lie within about 26.4 to 31.1. The
    // design takes the middle, 29.
    localparam int NOMINAL_HALF_CODES = 58;

    logic        input_clock;
    logic        core_clock;
    logic        core_enable;
    logic        apply_clock;
    logic        apply_enable;
    logic [1:0]  release_sync;
    logic        reset_n;

    logic        recal_meta;
    logic        recal_seen;
    logic [4:0]  setting_meta;
    logic [4:0]  setting_seen;
    logic        setting_steady;
    logic [4:0]  setting_next;

    logic [3:0]  step;
    logic        active;
    logic [5:0]  search;
    logic [9:0]  period;
    logic        recal_running;
    logic [5:0]  calibrated;
    logic [4:0]  setting_applied;

    logic        start;
    logic        finishing;
    logic        abort;
    logic        update;
    logic        setting_change;
    logic [5:0]  final_code;
    logic [5:0]  scaled_code;

    // input clock gate
    // clk is stopped here while pd is high, so no flip-flop or clock-gate
    // cell below toggles in power-down even with clk running. It opens on
    // the first rising clk edge after pd falls.
    becat_clock_input clock_input (
        .clock      (clk),
        .stop       (pd),
        .gated_clock(input_clock)
    );

    // reset synchroniser, held clear by pd
    always_ff @(posedge input_clock or posedge pd)
        if (pd)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // recal and setting synchronisers
    always_ff @(posedge input_clock or negedge reset_n)
        if (!reset_n) begin
            recal_meta   <= 1'b0;
            recal_seen   <= 1'b0;
            setting_meta <= 5'd0;
            setting_seen <= 5'd0;
        end else begin
            recal_meta   <= recal;
            recal_seen   <= recal_meta;
            setting_meta <= setting;
            setting_seen <= setting_meta;
        end

    // setting taken only once both stages agree
    // Each bit has its own synchroniser, so a change that meets a clock edge
    // can be caught bit by bit across two edges, and setting_seen then passes
    // a value that setting never had (15 to 16 through 31 or 0) for one
    // cycle. After ready a setting is applied only when the first stage
    // agrees with the second, which delays such a change by one edge (still
    // within 0.4 us) and never applies the passing value; a clean change is
    // applied on the same edge as without the check. The first stage reaches
    // only this comparison, which leaves it most of a 100 ns cycle to
    // resolve. The load at wake-up takes setting_seen as it is, since no
    // setting is in use before it.
    assign setting_steady = setting_meta == setting_seen;
    assign setting_next   = (!ready || setting_steady) ? setting_seen : setting_applied;

    // sequence conditions
    // A calibration takes a start edge and nine more: wake at steps 1 to 3,
    // search at 4 to 9, and the load or update on the edge at step 9. After
    // ready one starts on the first edge with recal seen high, then every
    // 1024 edges while it stays high.
    assign start          = !active && (!ready || (recal_seen && (!recal_running || period == 10'd1023)));
    assign finishing      = active && step == 4'd9;
    assign abort          = active && ready && !recal_seen;
    assign update         = finishing && !abort;
    assign setting_change = ready && setting_steady && setting_seen != setting_applied;
    assign final_code     = {search[5:1], decision};

    // core clock gate
    // The core runs until ready, then while recal is seen high or a
    // background calibration is in progress, and one edge more after recal
    // falls, which aborts or clears the period.
    assign core_enable = reset_n && (!ready || recal_seen || recal_running || active);

    becat_clock_gate core_gate (
        .clock      (input_clock),
        .enable     (core_enable),
        .gated_clock(core_clock)
    );

    // sequencer and sar
    // bit 9-step is decided by the comparator fired half a cycle earlier
    always_ff @(posedge core_clock or negedge reset_n)
        if (!reset_n) begin
            step          <= 4'd0;
            active        <= 1'b0;
            ready         <= 1'b0;
            search        <= 6'd0;
            period        <= 10'd0;
            recal_running <= 1'b0;
        end else begin
            recal_running <= ready && recal_seen;
            period        <= start ? 10'd0 : period + 10'd1;
            if (start) begin
                step   <= 4'd1;
                active <= 1'b1;
                search <= 6'b100000;
            end else if (abort || finishing) begin
                step   <= 4'd0;
                active <= 1'b0;
                search <= 6'd0;
                ready  <= 1'b1;
            end else if (active) begin
                step <= step + 4'd1;
                for (int bit_index = 1; bit_index < 6; bit_index++)
                    if (step == 4'(9 - bit_index)) begin
                        search[bit_index]     <= decision;
                        search[bit_index - 1] <= 1'b1;
                    end
            end
        end

    // bank code scaled to the setting
    becat_code_scaler #(
        .NOMINAL_HALF_CODES(NOMINAL_HALF_CODES)
    ) scaler (
        .code   (update ? final_code : calibrated),
        .setting(setting_next),
        .scaled (scaled_code)
    );

    // gate registers
    // Legs and bank load together on one edge, at the load or update and at
    // each change of the synchronised setting, on a clock of their own that
    // runs only then.
    assign apply_enable = reset_n && (update || setting_change);

    becat_clock_gate apply_gate (
        .clock      (input_clock),
        .enable     (apply_enable),
        .gated_clock(apply_clock)
    );

    always_ff @(posedge apply_clock or negedge reset_n)
        if (!reset_n) begin
            calibrated      <= 6'd0;
            range_error     <= 1'b0;
            setting_applied <= 5'd0;
            leg             <= 30'd0;
            bank            <= 6'd0;
        end else begin
            if (update) begin
                calibrated  <= final_code;
                range_error <= final_code == 6'd0 || final_code == 6'd63;
            end
            setting_applied <= setting_next;
            bank            <= scaled_code;
            // 31 lights all 30 legs as 30 does
            for (int index = 0; index < 30; index++)
                leg[index] <= 5'(index) < setting_next;
        end

    // analog enables
    assign replica_on   = active;
    assign reference_on = active;
    assign trial        = search;
    assign code         = ready ? calibrated : search;

    // comparator clock, evaluates while the core clock is low
    // pd is included so that the comparator does not fire a runt pulse when
    // pd rises with clk high, before the reset reaches active.
    assign compare = active & ~core_clock & ~pd;

endmodule

module becat_code_scaler #(
    parameter int NOMINAL_HALF_CODES = 58
) (
    input  logic [5:0] code,
    input  logic [4:0] setting,
    output logic [5:0] scaled
);
    // code(n) = N + (c - N) 50 / (65 - n), rounded half up, is
    // floor(N + 1/2) + floor(25 (2c - 2N) / (65 - n) + r), r = 0 for N a
    // half code and 1/2 for N whole, so only 25 / (65 - n) needs a table.
    // 13 fraction bits and a bias of 1/260 give every code and setting
    // exactly for 2N from 49 to 98; a test runs all 1984 of them.
    localparam int FRACTION = 13;
    localparam int BIAS = ((1 << FRACTION) + 259) / 260;

    logic [FRACTION:0]          slope [32];
    logic signed [7:0]          centred;
    logic signed [FRACTION+9:0] product;
    logic signed [9:0]          whole;

    // setting 31 is taken as 30
    for (genvar index = 0; index < 32; index++) begin : slope_table
        localparam int DIVISOR = 65 - (index > 30 ? 30 : index);
        assign slope[index] = (FRACTION + 1)'((50 * (1 << FRACTION) + DIVISOR) / (2 * DIVISOR));
    end

    assign centred = $signed({1'b0, code, 1'b0}) - 8'(NOMINAL_HALF_CODES);
    // r in the sum, not a localparam: the benches read the one localparam
    // that names N
    assign product = centred * $signed({1'b0, slope[setting]}) + BIAS
                     + (NOMINAL_HALF_CODES % 2 == 0 ? 1 << (FRACTION - 1) : 0);
    assign whole   = 10'((NOMINAL_HALF_CODES + 1) / 2) + 10'(product >>> FRACTION);

    // held within 0 to 63
    always_comb
        if (whole < 0)
            scaled = 6'd0;
        else if (whole > 63)
            scaled = 6'd63;
        else
            scaled = 6'(whole);
endmodule

module becat_clock_input (
    input  logic clock,
    input  logic stop,
    output logic gated_clock
);
    logic stop_held;

    // stop held until clock is low
    // Without it, stop falling while clock is high opens the gate at once:
    // that rising edge comes with the synchroniser's reset release, a
    // recovery race that the rtl won and the netlist lost, so calibration
    // ended one cycle early or not. With the hold the first edge is the
    // next rising clock edge in either phase. With stop high, b1 holds the
    // output high whatever clock does. The loop runs through one kit cell:
    // static timing must cut it at a1 and stop clk as a clock at x.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__a21o_1 hold (.A1(stop_held), .A2(clock), .B1(stop), .X(stop_held));
    // clk reaches only the b input: with stop high its pull-down stack is
    // open and the output stays low
    sky130_fd_sc_hd__and2b_1 gate (.A_N(stop_held), .B(clock), .X(gated_clock));
`else
    assign stop_held = stop | (stop_held & clock);
    assign gated_clock = clock & ~stop_held;
`endif
endmodule

module becat_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated_clock));
`else
    logic enable_latched;

    always_latch
        if (!clock)
            enable_latched <= enable;

    assign gated_clock = clock & enable_latched;
`endif
endmodule
