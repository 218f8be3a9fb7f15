`timescale 1ns / 1ps

// Wake-up sequencer of the VCO macro.
// rst is PD after the reset delay cell. It clears every flop at once, and its
// release is brought into the clock domain by exactly two synchronising flops,
// whose second stage is bias_en. A thermometer count then releases the clamp
// two cycles later, enables the buffers after three and raises ready after
// four. Every output is a flop output (clamp through one inverter), so the
// analog blocks never see a glitch.
module vco_sequencer (
    input  logic clk,
    input  logic rst,
    output logic bias_en,
    output logic clamp,
    output logic buf_en,
    output logic ready
);

    logic [1:0] sync;
    logic [3:0] step;

    // reset release synchroniser
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // wake-up count, one bit per cycle after release
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            step <= 4'b0000;
        else
            step <= {step[2:0], sync[1]};
    end

    assign bias_en = sync[1];
    assign clamp   = ~step[1];
    assign buf_en  = step[2];
    assign ready   = step[3];

endmodule
