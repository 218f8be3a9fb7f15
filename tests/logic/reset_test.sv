`timescale 1ns / 1ps

// Reset test of vco_sequencer in Icarus: counts unknown outputs after reset.
module reset_test;

    localparam real PERIOD = 31.25;

    logic clk = 1'b0;
    logic rst;
    logic clock_on = 1'b0;
    logic [3:0] outputs, outputs_cosim;
    logic rst_cosim = 1'b1;
    integer unknown = 0;
    integer wrong = 0;
    integer checks = 0;

    vco_sequencer dut (
        .clk(clk),
        .rst(rst),
        .bias_en(outputs[3]),
        .clamp(outputs[2]),
        .buf_en(outputs[1]),
        .ready(outputs[0])
    );

    // reset high from time zero, as in the co-simulation
    vco_sequencer_cosim cosim (
        .clk(clk),
        .rst(rst_cosim),
        .bias_en(outputs_cosim[3]),
        .clamp(outputs_cosim[2]),
        .buf_en(outputs_cosim[1]),
        .ready(outputs_cosim[0])
    );

    always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

    // outputs in reset: bias_en 0, clamp 1, buf_en 0, ready 0
    task automatic check(input logic [3:0] value, input logic [3:0] expected, input string where);
        checks = checks + 1;
        if ($isunknown(value)) begin
            unknown = unknown + 1;
            $display("unknown output %b at %0.3f ns, %s", value, $realtime, where);
        end else if (value !== expected) begin
            wrong = wrong + 1;
            $display("output %b, expected %b at %0.3f ns, %s", value, expected, $realtime, where);
        end
    endtask

    initial begin
        // power-up, reset rising with the clock gated off
        rst = 1'bx;
        #5 rst = 1'b1;
        #1 check(outputs, 4'b0100, "reset with no clock");
        check(outputs_cosim, 4'b0100, "reset high from time zero");

        // clock running during reset
        clock_on = 1'b1;
        repeat (4) begin
            @(posedge clk) #1;
            check(outputs, 4'b0100, "clock in reset");
            check(outputs_cosim, 4'b0100, "clock in reset, co-simulation wrapper");
        end

        // release, then every output known at every edge up to ready
        #3 rst = 1'b0;
        rst_cosim = 1'b0;
        repeat (8) begin
            @(posedge clk) #1;
            checks = checks + 1;
            if ($isunknown({outputs, outputs_cosim})) begin
                unknown = unknown + 1;
                $display("unknown output %b %b at %0.3f ns", outputs, outputs_cosim, $realtime);
            end
        end
        check(outputs, 4'b1011, "awake");

        // reset in the middle of a wake-up, between clock edges
        rst = 1'b1;
        #20 rst = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst = 1'b1;
        #1 check(outputs, 4'b0100, "reset between edges");
        #30 rst = 1'b0;

        $display("checks = %0d", checks);
        $display("wrong_outputs = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
