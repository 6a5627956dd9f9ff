module becat_ctrl (
    input  logic        clk,
    input  logic        pd,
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

    logic       input_clock;
    logic       core_clock;
    logic       core_enable;
    logic [1:0] release_sync;
    logic       reset_n;
    logic       active;
    logic [3:0] step;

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

    // core clock gate
    // The enable is low until the synchroniser releases, so the first core
    // edge comes a whole cycle after reset release, and low again once
    // ready is set, which stops the core clock for good.
    assign core_enable = reset_n & ~ready;

    becat_clock_gate clock_gate (
        .clock      (input_clock),
        .enable     (core_enable),
        .gated_clock(core_clock)
    );

    // sequencer and sar
    // step 0: idle, 1 to 3: wake with trial 100000, 4 to 9: search,
    // bit 9-step is decided by the comparator fired half a cycle earlier
    always_ff @(posedge core_clock or negedge reset_n)
        if (!reset_n) begin
            step   <= 4'd0;
            active <= 1'b0;
            ready  <= 1'b0;
            code   <= 6'd0;
            range_error <= 1'b0;
        end else if (!ready) begin
            step <= step + 4'd1;
            if (step == 4'd0) begin
                active <= 1'b1;
                code   <= 6'b100000;
            end
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                if (step == 4'(9 - bit_index))
                    code[bit_index] <= decision;
                if (bit_index < 5 && step == 4'(8 - bit_index))
                    code[bit_index] <= 1'b1;
            end
            if (step == 4'd9) begin
                active <= 1'b0;
                ready  <= 1'b1;
                range_error <= {code[5:1], decision} == 6'd0
                            || {code[5:1], decision} == 6'd63;
            end
        end

    // analog enables
    assign replica_on   = active;
    assign reference_on = active;
    assign trial        = active ? code : 6'd0;
    assign bank         = ready ? code : 6'd0;

    // comparator clock, evaluates while the core clock is low
    // pd is included so that the comparator does not fire a runt pulse when
    // pd rises with clk high, before the reset reaches active.
    assign compare = active & ~core_clock & ~pd;

    // setting decoder, 31 lights all 30 legs as 30 does
    always_comb
        for (int index = 0; index < 30; index++)
            leg[index] = ready && (5'(index) < setting);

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
