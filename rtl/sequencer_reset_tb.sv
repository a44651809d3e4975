`timescale 1ns / 1ps

// Reset test of the sequencer: unknown outputs from power-up and from a reset in every state.
// The outputs checked are those of DUT, the RTL by default or the routed netlist (ROUTED), and the walk
// to each state follows an RTL reference beside it, since a netlist has no state variable to probe.
`ifndef DUT
`define DUT sequencer
`endif

module sequencer_reset_tb;

    localparam realtime PERIOD = 31.25;
    localparam realtime SAMPLE = 0.5;
    localparam int unsigned AFTER_RELEASE = 40;
    localparam int unsigned POWER_UP_CASES = 7;
    localparam int unsigned RESET_FROM_START_CASE = 6;
    // Each view has one listed miss, a power-up case with the clock stopped that its models can't resolve.
    // The RTL's flops see no edge with rst_n low from t = 0, where the kit's flop models reset on the level.
    // In the routed netlist the clock gate's latch powers up unknown under a clock stopped high, and the kit's
    // flop models turn unknown when rst_n releases under that unknown gated clock, where silicon holds a level
    // and sees no edge.
`ifdef ROUTED
    localparam int unsigned LISTED_CASE = 3;
`else
    localparam int unsigned LISTED_CASE = RESET_FROM_START_CASE;
`endif
    localparam int unsigned OUTPUTS = 7;
    // tx_on, shunt_off, guard, bias_en, lna_en, pa_en, ready
    localparam logic [OUTPUTS-1:0] POWER_DOWN_LEVELS = 7'b0010000;

    int unsigned unknown_outputs = 0;
    int unsigned wrong_levels = 0;
    int unsigned cases = 0;
    int unsigned listed_misses = 0;

    function automatic string output_name(input int unsigned index);
        case (index)
            0: output_name = "tx_on";
            1: output_name = "shunt_off";
            2: output_name = "guard";
            3: output_name = "bias_en";
            4: output_name = "lna_en";
            5: output_name = "pa_en";
            default: output_name = "ready";
        endcase
    endfunction

    // One sample of the outputs
    // Each output counts once a case in each window (reset asserted, after release). While rst_n is
    // low, and for two clock edges after its release while the reset synchroniser still holds the
    // state, the outputs must also sit at the power-down levels.
    task automatic check_outputs(input string label, input logic [OUTPUTS-1:0] outputs, input logic reset_asserted,
                                 input bit holding, inout bit [2*OUTPUTS-1:0] unknown_seen,
                                 inout bit [OUTPUTS-1:0] wrong_seen,
                                 inout realtime last_unknown, input bit listed);
        int unsigned window;
        logic level;
        window = reset_asserted ? 0 : 1;
        for (int unsigned index = 0; index < OUTPUTS; index++) begin
            // Icarus reads $isunknown of a variable bit select as the whole vector's, so copy the bit first
            level = outputs[OUTPUTS - 1 - index];
            if ($isunknown(level)) begin
                last_unknown = $realtime;
                if (!unknown_seen[window * OUTPUTS + index] && listed) begin
                    unknown_seen[window * OUTPUTS + index] = 1'b1;
                    listed_misses++;
                    if (window == 0)
                        $display("MISS (listed) %s: %s is %b at %.3f ns, reset asserted", label,
                                 output_name(index), level, $realtime);
                    else
                        $display("MISS (listed) %s: %s is %b at %.3f ns, after release", label,
                                 output_name(index), level, $realtime);
                end else if (!unknown_seen[window * OUTPUTS + index]) begin
                    unknown_seen[window * OUTPUTS + index] = 1'b1;
                    unknown_outputs++;
                    if (window == 0)
                        $display("FAIL %s: %s is %b at %.3f ns, reset asserted", label, output_name(index), level,
                                 $realtime);
                    else
                        $display("FAIL %s: %s is %b at %.3f ns, after release", label, output_name(index), level,
                                 $realtime);
                end
            end else if ((reset_asserted || holding) && level !== POWER_DOWN_LEVELS[OUTPUTS - 1 - index]) begin
                if (!wrong_seen[index]) begin
                    wrong_seen[index] = 1'b1;
                    wrong_levels++;
                    if (reset_asserted)
                        $display("FAIL %s: %s is %b at %.3f ns, reset asserted, power-down level is %b", label,
                                 output_name(index), level, $realtime, POWER_DOWN_LEVELS[OUTPUTS - 1 - index]);
                    else
                        $display("FAIL %s: %s is %b at %.3f ns, just after release, power-down level is %b", label,
                                 output_name(index), level, $realtime, POWER_DOWN_LEVELS[OUTPUTS - 1 - index]);
                end
            end
        end
    endtask

    // Power-up cases
    // Each case has its own sequencer, so every one of them starts from unknown flops at t = 0.
    // en and tx_req stay unknown until 150 ns and rst_n is released at 170 ns. A level held from
    // t = 0 reaches no always block, so with a stopped clock the RTL's flops stay unknown where the
    // kit's flop models and the silicon reset. That case is kept as a listed miss, counted apart;
    // the other stopped-clock cases take rst_n falling from unknown.
    for (genvar number = 0; number < POWER_UP_CASES; number++) begin : power_up
        logic clk = (number == 3) ? 1'b1 : 1'b0;
        logic rst_n = (number == 0 || number == RESET_FROM_START_CASE) ? 1'b0 : 1'bx;
        logic en = 1'bx;
        logic tx_req = 1'bx;
        logic [OUTPUTS-1:0] outputs;
        bit clock_running = (number == 0 || number == 1 || number == 5);
        bit checking = (number == 0);
        bit holding = 1'b0;
        bit done = 1'b0;
        bit [2*OUTPUTS-1:0] unknown_seen = '0;
        bit [OUTPUTS-1:0] wrong_seen = '0;
        realtime last_unknown = -1.0;
        string label;

        `DUT dut (
            .clk, .rst_n, .en, .tx_req,
            .tx_on(outputs[6]), .shunt_off(outputs[5]), .guard(outputs[4]), .bias_en(outputs[3]),
            .lna_en(outputs[2]), .pa_en(outputs[1]), .ready(outputs[0])
        );

        always begin
            #(PERIOD / 2);
            if (clock_running) clk = ~clk;
        end

        initial begin
            case (number)
                0: label = "power-up, clock running, rst_n low from the start";
                1: label = "power-up, clock running, rst_n unknown then low";
                2: label = "power-up, clock stopped low, rst_n unknown then low";
                3: label = "power-up, clock stopped high, rst_n unknown then low";
                4: label = "power-up, clock unknown, rst_n unknown then low";
                RESET_FROM_START_CASE: label = "power-up, clock stopped low, rst_n low from the start";
                default: label = "power-up, clock running, en and tx_req high at release";
            endcase
            if (number == 4) clk = 1'bx;

            #2;
            rst_n = 1'b0;
            checking = 1'b1;

            // the unknown clock starts during reset
            if (number == 4) begin
                #98;
                clk = 1'b0;
                clock_running = 1'b1;
                #50;
            end else begin
                #148;
            end

            en = (number == 5);
            tx_req = (number == 5);
            #20;
            rst_n = 1'b1;
            holding = 1'b1;

            // a stopped clock starts well after the release
            if (!clock_running) begin
                #130;
                if (number == 3) clk = 1'b0;
                clock_running = 1'b1;
            end
            repeat (2) @(posedge clk);
            #(PERIOD / 2) holding = 1'b0;
            repeat (AFTER_RELEASE) @(posedge clk);
            checking = 1'b0;
            if (last_unknown >= 0.0) $display("case %s: last unknown output at %.3f ns", label, last_unknown);
            $display("case %s: done", label);
            done = 1'b1;
        end

        initial begin
            #0.013;
            while (!done) begin
                if (checking)
                    check_outputs(label, outputs, rst_n !== 1'b1, holding, unknown_seen, wrong_seen, last_unknown,
                                  number == LISTED_CASE);
                #(SAMPLE);
            end
        end
    end

    // Reset in every state
    // The walk drives en and tx_req through PD, RX, TX, RX and PD again until the sequencer is about
    // to enter the target state. rst_n then falls at a phase after the clock edge that enters it,
    // either for a short pulse with the inputs held or for three cycles with en and tx_req unknown.
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic tx_req = 1'b0;
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] reference_outputs;
    bit clock_running = 1'b1;
    bit checking = 1'b0;
    bit holding = 1'b0;
    bit walk_done = 1'b0;
    bit [2*OUTPUTS-1:0] unknown_seen;
    bit [OUTPUTS-1:0] wrong_seen;
    realtime last_unknown;
    string label;

    `DUT dut (
        .clk, .rst_n, .en, .tx_req,
        .tx_on(outputs[6]), .shunt_off(outputs[5]), .guard(outputs[4]), .bias_en(outputs[3]),
        .lna_en(outputs[2]), .pa_en(outputs[1]), .ready(outputs[0])
    );

    sequencer reference (
        .clk, .rst_n, .en, .tx_req,
        .tx_on(reference_outputs[6]), .shunt_off(reference_outputs[5]), .guard(reference_outputs[4]),
        .bias_en(reference_outputs[3]), .lna_en(reference_outputs[2]), .pa_en(reference_outputs[1]),
        .ready(reference_outputs[0])
    );

    always begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
    end

    // The walk finds each state in the reference, so the checked outputs must follow the reference's
    int unsigned diverged = 0;
    always @(negedge clk)
        if (rst_n === 1'b1 && !$isunknown(outputs) && !$isunknown(reference_outputs) && outputs !== reference_outputs)
            diverged++;

    initial begin
        #0.013;
        while (!walk_done) begin
            if (checking)
                check_outputs(label, outputs, rst_n !== 1'b1, holding, unknown_seen, wrong_seen, last_unknown, 1'b0);
            #(SAMPLE);
        end
    end

    localparam int unsigned PHASES = 6;

    // phases of rst_n's fall after the edge, from the edge itself to 1 ps before the next one
    function automatic realtime phase_after_edge(input int unsigned phase);
        case (phase)
            0: phase_after_edge = 0.0;
            1: phase_after_edge = 0.001;
            2: phase_after_edge = PERIOD / 4;
            3: phase_after_edge = PERIOD / 2;
            4: phase_after_edge = PERIOD * 3 / 4;
            default: phase_after_edge = PERIOD - 0.001;
        endcase
    endfunction

    // long enough for the slowest step at the module's counts
    int unsigned step_cycles = 2 * (reference.N_BIAS + reference.N_GUARD + reference.N_LNA + 2 * reference.N_GAP + reference.N_SHUNT + reference.N_PA) + 8;

    int unsigned state_count;
    logic [$bits(reference.state)-1:0] state_value [64];
    string state_name [64];
    bit [63:0] state_reset = '0;

    task automatic clean_start();
        checking = 1'b0;
        rst_n = 1'b0;
        en = 1'b0;
        tx_req = 1'b0;
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);
    endtask

    // Walk to the edge that enters the target, and stop just after it
    task automatic walk_to(input int unsigned target, output bit found);
        bit [1:0] step_inputs [4] = '{2'b10, 2'b11, 2'b10, 2'b00};
        found = 1'b0;
        for (int unsigned step = 0; step < 4 && !found; step++) begin
            for (int unsigned cycle = 0; cycle < step_cycles && !found; cycle++) begin
                @(negedge clk);
                {en, tx_req} = step_inputs[step];
                #1;
                if (reference.state_next === state_value[target] && reference.state !== state_value[target]) begin
                    state_name[target] = reference.state_next.name();
                    found = 1'b1;
                end
            end
        end
        if (found) @(posedge clk);
    endtask

    task automatic reset_case(input int unsigned target, input int unsigned phase, input int unsigned kind);
        bit found;
        logic held_en, held_tx_req;
        realtime width;

        clean_start();
        walk_to(target, found);
        if (!found) return;

        unknown_seen = '0;
        wrong_seen = '0;
        last_unknown = -1.0;
        held_en = en;
        held_tx_req = tx_req;
        width = (kind == 0) ? 5.0 : 3 * PERIOD + 6.0;
        case (kind)
            0: $sformat(label, "reset in %s at %.3f ns after the edge, 5 ns pulse, inputs held",
                        state_name[target], phase_after_edge(phase));
            1: $sformat(label, "reset in %s at %.3f ns after the edge, %.2f ns, inputs unknown",
                        state_name[target], phase_after_edge(phase), width);
            default: $sformat(label, "reset in %s with the clock stopped low", state_name[target]);
        endcase

        // clock stopped low three quarters into the state's first cycle
        if (kind == 2) begin
            #(PERIOD * 3 / 4);
            clock_running = 1'b0;
            #(PERIOD / 4);
        end else begin
            #(phase_after_edge(phase));
        end

        rst_n = 1'b0;
        checking = 1'b1;
        state_reset[target] = 1'b1;
        cases++;
        if (kind == 1) begin
            #1 {en, tx_req} = 2'bxx;
            #(width - 21.0) {en, tx_req} = {held_en, held_tx_req};
            #20;
        end else if (kind == 2) begin
            #100;
        end else begin
            #(width);
        end
        rst_n = 1'b1;
        holding = 1'b1;

        if (kind == 2) begin
            #130 clock_running = 1'b1;
        end
        repeat (2) @(posedge clk);
        #(PERIOD / 2) holding = 1'b0;
        repeat (AFTER_RELEASE) @(posedge clk);
        checking = 1'b0;
        if (last_unknown >= 0.0) $display("case %s: last unknown output at %.3f ns", label, last_unknown);
        $display("case %s: done", label);
    endtask

    initial begin
        bit missing;

        // every value of the state type, from the reset state on
        clean_start();
        state_count = reference.state.num();
        if (state_count > 64) $fatal(1, "%0d states, more than the test's tables hold", state_count);
        for (int unsigned index = 0; index < state_count; index++) begin
            state_value[index] = reference.state.next(index);
            state_name[index] = "";
        end

        for (int unsigned target = 0; target < state_count; target++) begin
            for (int unsigned phase = 0; phase < PHASES; phase++) begin
                reset_case(target, phase, 0);
                reset_case(target, phase, 1);
            end
            reset_case(target, 0, 2);
        end
        walk_done = 1'b1;
        wait (power_up[0].done && power_up[1].done && power_up[2].done && power_up[3].done &&
              power_up[4].done && power_up[5].done && power_up[RESET_FROM_START_CASE].done);
        cases += POWER_UP_CASES;

        missing = 1'b0;
        for (int unsigned target = 0; target < state_count; target++) begin
            if (state_reset[target]) begin
                $display("state %s: reset", state_name[target]);
            end else begin
                $display("FAIL state value %0d of %0d never reached", state_value[target], state_count);
                missing = 1'b1;
            end
        end
        $display("cases = %0d", cases);
        $display("wrong_levels = %0d", wrong_levels);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("listed_misses = %0d", listed_misses);
        $display("diverged = %0d", diverged);
        if (missing) $fatal(1, "some states were never reached, so they were not reset");
        if (diverged > 0) $fatal(1, "the outputs left the reference's %0d times, so the walk's states are not the device's", diverged);
        $finish;
    end

endmodule
