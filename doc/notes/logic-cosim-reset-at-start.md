# Co-simulated sequencer missed a reset held from time zero

In the first sequencer_cosim runs CLAMP sat at 0 V through the whole first power-down, and the other outputs were only low by accident. The flops were unknown until PD was raised again.

ngspice's d_cosim sets the first input values of the Icarus model before any Verilog process starts. rst is already high at that point, so the always_ff blocks never see a posedge and are never cleared. Silicon has no such problem, because the reset of dfrtp_1 is level-sensitive.

We left the RTL alone and compile it for d_cosim inside tests/logic/vco_sequencer_cosim.sv, which hands rst on 1 ps late, so the start-up level becomes an edge. The bench now prints wrong_levels, which checks the power-down levels just before each release and read 1 with the plain RTL (build/run_logic/cosim_debug). The reset test in Icarus checks the wrapper with rst high from time zero.
