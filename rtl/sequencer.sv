`timescale 1ns / 1ps

// Mode sequencer of the Shivra front-end. It moves the switch gates, the bias and the LNA through
// every change between power-down, receive and transmit so that the switches break before they
// make, and it lets the PA drive only into a settled TX path. The RX-mode shunt at M_T's PA side
// turns off with M_T and turns on again while M_T still conducts, so that its ends discharge
// through M_T. Each step holds for a parameter count of 32 MHz cycles, and ready rises once the
// requested mode has settled (never in power-down).
module sequencer #(
    parameter int unsigned N_BIAS  = 8,   // planned bias start-up of 250 ns
    parameter int unsigned N_GUARD = 2,   // guard gates settle near 10 ns at ss_hot
    parameter int unsigned N_GAP   = 3,   // M_T gate within 1 % of its level in 85 ns at ss_hot (gate_drive, extracted tx_switch)
    parameter int unsigned N_SHUNT = 5,   // shunt gate within 1 % of vddh in 124.5 ns, its ends drained in 94.0 ns,
                                          // at ss_hot in the sequencer's order (gate_drive, 8 mismatch samples)
    parameter int unsigned N_PA    = 2,   // PA ramp of 50 ns
    parameter int unsigned N_LNA   = 10   // planned LNA settling of 300 ns at ss_cold
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic tx_req,
    output logic tx_on,
    output logic shunt_off,
    output logic guard,
    output logic bias_en,
    output logic lna_en,
    output logic pa_en,
    output logic ready
);

    typedef enum logic [3:0] {
        POWER_DOWN,
        BIAS_START,
        GUARD_RELEASE,
        LNA_SETTLE,
        RECEIVE,
        GUARD_CLOSE,
        SWITCH_ON,
        TRANSMIT,
        PA_STOP,
        SHUNT_ON,
        SWITCH_OFF
    } state_t;

    localparam int unsigned COUNT_BIAS_LNA = N_BIAS > N_LNA ? N_BIAS : N_LNA;
    localparam int unsigned COUNT_GAP_SHUNT = N_GAP > N_SHUNT ? N_GAP : N_SHUNT;
    localparam int unsigned COUNT_MAX = COUNT_BIAS_LNA > COUNT_GAP_SHUNT ? COUNT_BIAS_LNA : COUNT_GAP_SHUNT;
    localparam int unsigned COUNT_BITS = $clog2(COUNT_MAX + 1);

    state_t state, state_next;
    logic [COUNT_BITS-1:0] count;
    logic count_done;

    logic [6:0] mode_q;
    logic gated_clk;
    logic [1:0] reset_sync;
    logic reset_n;
    logic [1:0] en_sync;
    logic [1:0] tx_sync;
    logic enabled;
    logic transmit_wanted;

    // Clock gate
    // The raw en opens the gate so that a wake request reaches the synchronisers. A late en can
    // make the gate latch metastable and clip one clock pulse. Only the synchronisers can take a
    // new value on that pulse, because every other flop holds its state in power-down.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE(en | (state != POWER_DOWN)),
        .CLK (clk),
        .GCLK(gated_clk)
    );

    // Reset synchroniser
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Request synchronisers
    // These take rst_n directly, so the first wake after a reset pays no extra cycles for the
    // reset synchroniser.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= 2'b00;
            tx_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], en};
            tx_sync <= {tx_sync[0], tx_req};
        end
    end
    assign enabled         = en_sync[1];
    assign transmit_wanted = en_sync[1] & tx_sync[1];

    // Step lengths
    function automatic logic [COUNT_BITS-1:0] count_load(input state_t s);
        case (s)
            BIAS_START:                         count_load = COUNT_BITS'(N_BIAS - 1);
            GUARD_RELEASE:                      count_load = COUNT_BITS'(N_GUARD - 1);
            LNA_SETTLE:                         count_load = COUNT_BITS'(N_LNA - 1);
            GUARD_CLOSE, SWITCH_ON, SWITCH_OFF: count_load = COUNT_BITS'(N_GAP - 1);
            // the shunt's ends discharge through M_T while it still conducts: in the sequencer's order
            // gate_drive reads the shunt's gate settled in 124.5 ns and its ends in 94.0 ns at ss_hot,
            // within N_SHUNT's 156.25 ns
            SHUNT_ON:                           count_load = COUNT_BITS'(N_SHUNT - 1);
            PA_STOP:                            count_load = COUNT_BITS'(N_PA - 1);
            default:                            count_load = '0;
        endcase
    endfunction

    // Outputs of each state: tx_on, shunt_off, guard, bias_en, lna_en, pa_en, ready
    function automatic logic [6:0] mode_outputs(input state_t s);
        case (s)
            BIAS_START:    mode_outputs = 7'b0011000;
            GUARD_RELEASE: mode_outputs = 7'b0001000;
            LNA_SETTLE:    mode_outputs = 7'b0001100;
            RECEIVE:       mode_outputs = 7'b0001101;
            GUARD_CLOSE:   mode_outputs = 7'b0011000;
            SWITCH_ON:     mode_outputs = 7'b1111000;
            TRANSMIT:      mode_outputs = 7'b1111011;
            PA_STOP:       mode_outputs = 7'b1111000;
            SHUNT_ON:      mode_outputs = 7'b1011000;
            SWITCH_OFF:    mode_outputs = 7'b0011000;
            default:       mode_outputs = 7'b0010000;
        endcase
    endfunction

    assign count_done = (count == '0);

    // Next state
    always_comb begin
        state_next = state;
        case (state)
            POWER_DOWN:
                if (enabled) state_next = BIAS_START;

            BIAS_START:
                if (!enabled)                           state_next = POWER_DOWN;
                else if (count_done && transmit_wanted) state_next = SWITCH_ON;
                else if (count_done)                    state_next = GUARD_RELEASE;

            GUARD_RELEASE:
                if (!enabled)             state_next = POWER_DOWN;
                else if (transmit_wanted) state_next = GUARD_CLOSE;
                else if (count_done)      state_next = LNA_SETTLE;

            LNA_SETTLE:
                if (!enabled)             state_next = POWER_DOWN;
                else if (transmit_wanted) state_next = GUARD_CLOSE;
                else if (count_done)      state_next = RECEIVE;

            RECEIVE:
                if (!enabled)             state_next = POWER_DOWN;
                else if (transmit_wanted) state_next = GUARD_CLOSE;

            GUARD_CLOSE:
                if (!enabled)                           state_next = POWER_DOWN;
                else if (count_done && transmit_wanted) state_next = SWITCH_ON;
                else if (count_done)                    state_next = GUARD_RELEASE;

            // the shunt turns on at once if TX is dropped here, since the PA has not been enabled
            SWITCH_ON:
                if (!transmit_wanted) state_next = SHUNT_ON;
                else if (count_done)  state_next = TRANSMIT;

            TRANSMIT:
                if (!transmit_wanted) state_next = PA_STOP;

            PA_STOP:
                if (count_done && transmit_wanted) state_next = TRANSMIT;
                else if (count_done)               state_next = SHUNT_ON;

            // the shunt on with M_T still on and the PA stopped; M_T turns off N_SHUNT later
            SHUNT_ON:
                if (count_done) begin
                    if (transmit_wanted) state_next = SWITCH_ON;
                    else                 state_next = SWITCH_OFF;
                end

            SWITCH_OFF:
                if (count_done) begin
                    if (transmit_wanted) state_next = SWITCH_ON;
                    else if (enabled)    state_next = GUARD_RELEASE;
                    else                 state_next = POWER_DOWN;
                end

            default:
                state_next = POWER_DOWN;
        endcase
    end

    // State, step counter and registered outputs
    // Outputs are decoded from the next state and registered, so that they change together on one
    // clock edge and never glitch into the switch gate drivers.
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= POWER_DOWN;
            count  <= '0;
            mode_q <= mode_outputs(POWER_DOWN);
        end else begin
            state <= state_next;

            if (state_next != state) count <= count_load(state_next);
            else if (!count_done)    count <= count - 1'b1;

            mode_q <= mode_outputs(state_next);
        end
    end

    // Outputs
    // rst_n also forces the power-down levels directly, so the outputs are right from the first
    // instant of a reset, before the synchroniser and the state flops have seen any edge.
    assign {tx_on, shunt_off, guard, bias_en, lna_en, pa_en, ready} =
        rst_n ? mode_q : mode_outputs(POWER_DOWN);

endmodule
