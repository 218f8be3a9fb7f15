# Reset delay too short at ss_cold

With one sky130_fd_sc_hd__dlygate4sd3_1 as the reset delay, the gate netlist in transistors let the sequencer count the clock edge that PD itself passes through the clock gate. At ss_cold the delay cell released rst only 80 ps after the gated edge, inside the removal time of dfrtp_1, and READY came one period early (ready_after_edge_ns = 156.96 instead of about 188). The co-simulated bench could not see it, because Icarus has no removal time.

The delay cell is fast at low temperature while the and2b_1 gate, driving six clock pins, is slow there. At ss_cold the two measured 0.42 ns and 0.39 ns, against 0.34 ns and 0.19 ns at ff_hot.

We replaced it with three sky130_fd_sc_hd__clkdlybuf4s50_1 in series. PD falling now reaches rst 0.53 ns (ff_cold) to 1.26 ns (ss_cold) after the gated clock, which covers the removal time in the kit's Liberty (0.2 ns fast, 0.77 ns slow at 0.2 ns slews). The gate-level runs then gave READY at 187.7 to 188.7 ns at both clock phases and all five corners.

The runs were made with the bench sequencer_cosim.sp and the sequencer replaced by build/logic/vco_wake_gates.spice, in build/run_logic/gates_timing_CORNER. The sweep testbench tests/logic/sequencer_sweep.sv checks the same margin against the delays measured there.

## Since the latch clock gate

The and2b_1 gate has since been replaced by dlclkp_1 (the note "Short PD pulses through the AND clock gate"). The reset's lead is now measured against the edge that the latch passes, by the deck bench/gate_lead.sp, and held by its own rows to the removal time of dfrtp_1 interpolated at 0.2 ns slews: 0.41 ns (tt), 0.84 and 0.74 ns (ss, cold and hot) and 0.26 ns (ff). The 0.2 and 0.77 ns above were read from the fast and slow Liberty before that interpolation.
