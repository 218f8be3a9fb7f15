`timescale 1ns / 1ps

// vco_sequencer as ngspice's d_cosim runs it.
// d_cosim puts the first input values before any process starts, so a reset
// already high at time zero makes no posedge and the flops stay unknown. We
// hand rst on 1 ps late, which turns the start-up level into an edge.
module vco_sequencer_cosim (
    input  logic clk,
    input  logic rst,
    output logic bias_en,
    output logic clamp,
    output logic buf_en,
    output logic ready
);

    logic rst_late;

    assign #0.001 rst_late = rst;

    vco_sequencer sequencer (
        .clk(clk),
        .rst(rst_late),
        .bias_en(bias_en),
        .clamp(clamp),
        .buf_en(buf_en),
        .ready(ready)
    );

endmodule
