`timescale 1ns / 1ps

// Sequencer with its gated clock brought out, for the sequencer bench only
module sequencer_probe (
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
    output logic ready,
    output logic gated_clk
);

    sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .tx_req (tx_req),
        .tx_on    (tx_on),
        .shunt_off(shunt_off),
        .guard    (guard),
        .bias_en  (bias_en),
        .lna_en   (lna_en),
        .pa_en    (pa_en),
        .ready    (ready)
    );

    assign gated_clk = dut.gated_clk;

endmodule
