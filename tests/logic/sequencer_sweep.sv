`timescale 1ns / 1ps

// Self-checking bench of vco_sequencer inside a model of the clock gate and
// reset delay. PD is released at every phase of CLK32 in 0.25 ns steps, then
// pulsed for 0.2 ns to two periods in the middle of a wake-up, for the fast,
// typical and slow delays of the kit cells.
module sequencer_sweep;

    localparam real PERIOD = 31.25;
    localparam real STEP = 0.25;
    localparam real SETTLE = 1.0;
    localparam real READY_LIMIT = 200.0;
    localparam int CORNERS = 3;
    localparam int PULSES = 9;

    // from bench/gate_lead.sp on the gate netlist (ff_cold, tt and ss_cold):
    // CLK32 to the gated clock, PD to rst, and how long before CLK32 rises PD
    // must fall for the latch to take the enable
    real gate_delay[CORNERS] = '{0.112, 0.146, 0.227};
    real reset_delay[CORNERS] = '{0.692, 0.978, 1.573};
    real enable_setup[CORNERS] = '{0.085, 0.102, 0.141};

    real pulse_width[PULSES] = '{0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 31.25, 62.5};

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic gclk, rst;
    logic bias_en, clamp, buf_en, ready;
    real gate, delay, setup;

    integer corner;
    integer failures = 0;
    integer checks = 0;
    integer edges = 0;
    real pd_fall, ready_rise, ready_worst = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    // kit cells around the sequencer: inverter and latch-based clock gate, reset delay
    logic pd_late, enable;
    always @(pd) pd_late <= #(setup) pd;
    always @(clk or pd_late) if (!clk) enable = ~pd_late;
    always @(clk or enable) gclk <= #(gate) (clk & enable);
    always @(pd) rst <= #(delay) pd;

    vco_sequencer dut (
        .clk(gclk),
        .rst(rst),
        .bias_en(bias_en),
        .clamp(clamp),
        .buf_en(buf_en),
        .ready(ready)
    );

    // gated edges seen since the reset was last released
    always @(rst) edges = 0;
    always @(posedge gclk) if (rst === 1'b0) edges = edges + 1;

    always @(posedge ready) ready_rise = $realtime;

    // Every gated edge must be a CLK32 edge. The AND gate used before passed
    // one whenever PD fell while CLK32 was high.
    real last_clock = -1.0e9;
    always @(posedge clk) last_clock = $realtime;
    always @(posedge gclk) begin
        checks = checks + 1;
        if ($realtime - last_clock > gate + 0.001)
            fail($sformatf("gated edge %0.3f ns after CLK32", $realtime - last_clock));
    end

    function automatic logic [3:0] expected(input integer count);
        // {bias_en, clamp, buf_en, ready} after that many edges
        expected = {count >= 2, count < 4, count >= 5, count >= 6};
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL corner %0d, PD at %0.3f ns, now %0.3f ns, pd %b rst %b: %s",
                 corner, pd_fall, $realtime, pd, rst, what);
    endtask

    initial begin
        rst = 1'b1;
        gclk = 1'b0;
        for (corner = 0; corner < CORNERS; corner = corner + 1) begin
            gate = gate_delay[corner];
            delay = reset_delay[corner];
            setup = enable_setup[corner];
            for (int phase = 0; phase < $rtoi(PERIOD / STEP); phase = phase + 1) begin
                // power-down, then release at this phase of the clock
                pd = 1'b1;
                #(2 * PERIOD);
                @(posedge clk);
                #(phase * STEP);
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

            // PD pulses after BUF_EN, starting with CLK32 high or low, and once awake
            for (int width = 0; width < PULSES; width = width + 1) begin
                for (int place = 0; place < 3; place = place + 1) begin
                    pd = 1'b1;
                    #(2 * PERIOD);
                    @(posedge clk);
                    #(PERIOD / 2);
                    ready_rise = -1.0;
                    pd = 1'b0;
                    pd_fall = $realtime;
                    wait (edges == (place == 2 ? 8 : 5));
                    #(place == 1 ? 20.0 : 3.0);

                    pd = 1'b1;
                    #(pulse_width[width]);
                    pd = 1'b0;
                    pd_fall = $realtime;
                    ready_rise = -1.0;
                    #(delay + SETTLE);
                    checks = checks + 1;
                    if ({bias_en, clamp, buf_en, ready} !== 4'b0100)
                        fail($sformatf("outputs %b after a %0.2f ns pulse", {bias_en, clamp, buf_en, ready},
                                       pulse_width[width]));

                    repeat (8) begin
                        @(posedge gclk);
                        #(SETTLE);
                        checks = checks + 1;
                        if ({bias_en, clamp, buf_en, ready} !== expected(edges))
                            fail($sformatf("outputs %b after %0d edges following a %0.2f ns pulse, expected %b",
                                           {bias_en, clamp, buf_en, ready}, edges, pulse_width[width],
                                           expected(edges)));
                    end
                    checks = checks + 1;
                    if (ready_rise < 0.0 || ready_rise - pd_fall > READY_LIMIT)
                        fail($sformatf("READY late or missing after a %0.2f ns pulse", pulse_width[width]));
                end
            end
        end

        $display("checks = %0d", checks);
        $display("ready_worst_ns = %0.3f", ready_worst);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
