`timescale 1ns / 1ps

// Self-checking bench of vco_sequencer inside a model of the clock gate and
// reset delay. PD is released at every phase of CLK32 in 0.25 ns steps, for
// the fast, typical and slow delays of the kit cells.
module sequencer_sweep;

    localparam real PERIOD = 31.25;
    localparam real STEP = 0.25;
    localparam real SETTLE = 1.0;
    localparam real READY_LIMIT = 200.0;
    localparam int CORNERS = 3;

    // clock gate and reset delay, PD falling, from the gate netlist in ngspice
    // (ff_cold, tt and ss_cold)
    real gate_delay[CORNERS] = '{0.163, 0.204, 0.315};
    real reset_delay[CORNERS] = '{0.692, 0.980, 1.571};

    // removal time of dfrtp_1 from the kit's ff, tt and ss Liberty, 0.2 ns slews
    real removal[CORNERS] = '{0.20, 0.31, 0.77};

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic gclk, rst;
    logic bias_en, clamp, buf_en, ready;
    real gate, delay;

    integer corner;
    integer failures = 0;
    integer checks = 0;
    integer edges = 0;
    real pd_fall, ready_rise, ready_worst = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    // kit cells around the sequencer
    always @(clk or pd) gclk <= #(gate) (clk & ~pd);
    always @(pd) rst <= #(delay) pd;

    vco_sequencer dut (
        .clk(gclk),
        .rst(rst),
        .bias_en(bias_en),
        .clamp(clamp),
        .buf_en(buf_en),
        .ready(ready)
    );

    // gated edges seen after the reset is released
    always @(posedge gclk) if (rst === 1'b0) edges = edges + 1;

    always @(posedge ready) ready_rise = $realtime;

    // PD falling while CLK32 is high lets an edge through the gate. It must come
    // a removal time ahead of the reset release. Ordinary edges near the release
    // are the synchroniser's business and are not checked here.
    real last_edge = -1.0e9;
    logic clock_high_at_pd_fall;
    always @(posedge gclk) last_edge = $realtime;
    always @(negedge pd) clock_high_at_pd_fall = clk;
    always @(negedge rst) begin
        if (clock_high_at_pd_fall) begin
            checks = checks + 1;
            if ($realtime - last_edge < removal[corner])
                fail($sformatf("gated edge %0.3f ns before reset release", $realtime - last_edge));
        end
    end

    function automatic logic [3:0] expected(input integer count);
        // {bias_en, clamp, buf_en, ready} after that many edges
        expected = {count >= 2, count < 4, count >= 5, count >= 6};
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL corner %0d, PD at %0.3f ns: %s", corner, pd_fall, what);
    endtask

    initial begin
        rst = 1'b1;
        gclk = 1'b0;
        for (corner = 0; corner < CORNERS; corner = corner + 1) begin
            gate = gate_delay[corner];
            delay = reset_delay[corner];
            for (int phase = 0; phase < $rtoi(PERIOD / STEP); phase = phase + 1) begin
                // power-down, then release at this phase of the clock
                pd = 1'b1;
                #(2 * PERIOD);
                @(posedge clk);
                #(phase * STEP);
                edges = 0;
                ready_rise = -1.0;
                pd = 1'b0;
                pd_fall = $realtime;

                // outputs after each gated edge, by the count of edges since release
                repeat (8) begin
                    @(posedge gclk);
                    #(SETTLE);
                    checks = checks + 1;
                    if ({bias_en, clamp, buf_en, ready} !== expected(edges))
                        fail($sformatf("outputs %b after %0d edges, expected %b",
                                       {bias_en, clamp, buf_en, ready}, edges, expected(edges)));
                end

                // wake-up time
                checks = checks + 1;
                if (ready_rise < 0.0)
                    fail("no READY");
                else if (ready_rise - pd_fall > READY_LIMIT)
                    fail($sformatf("READY %0.3f ns after PD", ready_rise - pd_fall));
                else if (ready_rise - pd_fall > ready_worst)
                    ready_worst = ready_rise - pd_fall;

                // reset again
                pd = 1'b1;
                #(delay + SETTLE);
                checks = checks + 1;
                if ({bias_en, clamp, buf_en, ready} !== 4'b0100)
                    fail($sformatf("outputs %b in power-down", {bias_en, clamp, buf_en, ready}));
            end
        end

        $display("checks = %0d", checks);
        $display("ready_worst_ns = %0.3f", ready_worst);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
