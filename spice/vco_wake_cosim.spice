* vco_wake: clock gate, reset delay, sequencer and output drivers

* sequencer, co-simulated in Icarus
* The bridges sample at VDD/2 and drive the rails of the supply parameter vdd.
* The d_cosim delay stands for clock to output of the flops. 400 ps matches the
* gate netlist in transistors at ss_cold and is pessimistic at the other corners.
.subckt vco_sequencer_cosim VDD VSS clk rst bias_en clamp buf_en ready
asample [%vd(clk VSS) %vd(rst VSS)] [clk_d rst_d] wake_sample
asequencer [clk_d rst_d] [bias_en_d clamp_d buf_en_d ready_d] wake_sequencer
adrive [bias_en_d clamp_d buf_en_d ready_d] [bias_en clamp buf_en ready] wake_drive

.model wake_sample adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)
.model wake_sequencer d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/logic/vco_sequencer.vvp"] delay=400p)
.model wake_drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p)
.ends vco_sequencer_cosim

.subckt vco_wake VDD VSS PD CLK32 BIAS_EN CLAMP BUF_EN READY

* clock gate, gclk = CLK32 while PD is low
* The latch holds the enable while CLK32 is high, so PD moving in the high
* phase never makes or cuts a gated edge. A plain AND gate passed an edge for
* every PD pulse in that phase, ahead of the reset.
xgate_enable PD VSS VSS VDD VDD run sky130_fd_sc_hd__inv_1
xgate CLK32 run VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1

* reset delay
* rst must be released a removal time or more (0.26 ns in the fast Liberty,
* 0.84 ns in the slow one at -40 C) after the gated edge that PD's own fall
* lets through the latch, so that this edge lands inside reset. Three
* clkdlybuf4s50_1 leave 0.44 (ff_cold) to 1.13 ns (ss_cold) with PD 50 ps
* ahead of the latch's boundary (gate_lead). Within a picosecond of it the
* latch resolves late, up to 1.6 ns after CLK32 at ss_cold, and the edge can
* follow the release. Every flop but the first synchroniser stage then has
* D = Q = 0, so that edge is one for the synchroniser like any other near the
* release. One dlygate4sd3_1 is too short.
xdelay1 PD VSS VSS VDD VDD rst_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2 rst_1 VSS VSS VDD VDD rst_2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 rst_2 VSS VSS VDD VDD rst sky130_fd_sc_hd__clkdlybuf4s50_1

xsequencer VDD VSS gclk rst bias_en_q clamp_q buf_en_q ready_q vco_sequencer_cosim

* output drivers
xbias_en bias_en_q VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xclamp clamp_q VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
xbuf_en buf_en_q VSS VSS VDD VDD BUF_EN sky130_fd_sc_hd__buf_2
xready ready_q VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends vco_wake
