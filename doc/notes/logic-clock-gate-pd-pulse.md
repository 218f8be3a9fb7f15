# Short PD pulses through the AND clock gate

vco_wake gated CLK32 with sky130_fd_sc_hd__and2b_1, so the gated clock followed PD in either phase. A PD pulse in CLK32's high phase cut the gated clock and let it rise again when PD fell. That edge came ahead of the reset, which trails PD by the reset delay's lead over the gate (0.53 ns at ff_cold to 1.26 ns at ss_cold). Where the reset delay swallowed the pulse, the sequencer counted the extra edge and skipped a step. Where it passed the pulse, the flops were cleared about a nanosecond after the extra edge, and the outputs showed a runt.

The sequencer bench shows both cases. We ran it at tt on a scratch copy of the design with the old gate and its cell list (`signoff sim signoff/vco.toml sequencer --corner tt`, started 06:06 UTC, the macro model as merged from h9-model at 06:00 UTC with its default parameters). It reported 5 failures in 459 checks:

| PD pulse, 3 ns after the CLK32 edge that raised BUF_EN | What happened |
|---|---|
| 0.2 ns | no reset; READY rose at 285.40 ns, 3.35 ns after BUF_EN instead of one period later, with the amplitude 19.0% from its final value |
| 0.5 ns | READY rose 3.66 ns after BUF_EN and fell again 0.43 ns later as the reset arrived (1566.96 to 1567.39 ns), with the amplitude 16.4% from final |

## Fix

CLK32 is now gated by the latch-based kit clock gate sky130_fd_sc_hd__dlclkp_1, with sky130_fd_sc_hd__inv_1 driving GATE from PD. The latch is transparent only while CLK32 is low, so PD moving in the high phase can neither make nor cut a gated edge. A pulse in the low phase can at most take one edge away, which delays the wake-up by a period and never brings READY early.

The reset delay (three clkdlybuf4s50_1) stays. Its rule is now read against the edge that the latch passes when PD falls just before CLK32 rises. The deck bench/gate_lead.sp bisects PD's fall to the picosecond at which that edge stops, and measures the reset's lead over it with PD 50 ps earlier. The reset's lead must be at least the removal time of dfrtp_1, which at 0.2 ns slews interpolates to 0.41 ns in tt_025C_1v80, 0.84 and 0.74 ns in ss_n40C_1v60 and ss_100C_1v60, and 0.26 ns in both ff_1v95 files. The rows reset_lead_typical, reset_lead_slow and reset_lead_fast hold gate_lead to 0.41, 0.84 and 0.27 ns.

| Corner | PD ahead of CLK32 at the boundary (ns) | CLK32 to gated clock (ns) | PD to rst (ns) | Lead, PD 50 ps ahead (ns) | Gated edge after CLK32, PD 1 ps ahead (ns) |
|---|---|---|---|---|---|
| tt | 0.102 | 0.146 | 0.978 | 0.675 | 0.269 |
| ss_cold | 0.141 | 0.227 | 1.573 | 1.135 | 1.612 |
| ss_hot | 0.134 | 0.213 | 1.461 | 1.046 | 0.521 |
| ff_cold | 0.085 | 0.112 | 0.692 | 0.442 | 0.171 |
| ff_hot | 0.079 | 0.117 | 0.776 | 0.526 | 0.243 |

Within a picosecond of the boundary the latch resolves late. At ss_cold the edge then came 1.6 ns after CLK32, after rst's release. This is harmless, because at the release every flop but the first synchroniser stage holds D = Q = 0. The late edge is counted or not, like any edge near the release, and the second stage resolves the first.

The gate costs some power-down current. The latch's clock inverters keep toggling with CLK32 in power-down, and about 5 fF switched at 1.98 V and 32 MHz gives roughly 0.3 uA (an estimate, not a separate run). pdcurrent at ff_hot read 0.334 uA against 0.028 uA in the full run of 02:00 UTC before the change (limit 2 uA). pd_running, where the macro is powered down while running, read 0.976 uA at ss_hot against 0.78 uA.

## Runs

Every run below reads the kit cells' schematic netlists, with the sequencer co-simulated in Icarus unless the gate netlist is named. The macro benches (wakeup, pdcurrent, pd_running) simulate the core as extracted by Magic and the other analog blocks as schematics.

| Run (started, UTC) | Figures |
|---|---|
| `signoff sim signoff/vco.toml sequencer_cosim --corner C`, each corner (05:37) | ready_ns 188.50 (tt), 188.74 (ss_cold), 188.65 (ss_hot), 188.43 (ff_cold), 188.44 (ff_hot), wrong_levels 0 |
| `... wakeup --corner tt --samples 0` (05:39) | f_ghz 0.9945, ready_ns 188.5, freq_err_pct 0.256, amp_err_pct 0.13 |
| `... wakeup --corner ss_cold --samples 0` (05:42) | f_ghz 0.998, ready_ns 188.72, freq_err_pct 0.367, amp_err_pct 0.19 |
| `... pdcurrent --corner ff_hot` (05:38) | ipd_ua 0.334 |
| `... pd_running --corner ss_hot` (06:12) | ipd_ua 0.976 (0.78 in the full run of 02:00 UTC, before the change), wrong_levels 0 |
| `... gate_lead --corner C`, gate netlist, each corner (05:58) | the table above |
| `vvp -n build/logic/sequencer_sweep.vvp`, the sweep with the latch model (06:09) | 8699 checks, 0 failures, READY at most 188.98 ns |
| the same sweep with the AND gate put back into its model (06:09) | 237 failures, every one a gated edge that PD's fall made in CLK32's high phase |
| `... sequencer --corner tt` with the latch gate (06:16) | 456 checks, 0 failures; READY at most 188.51 ns after PD, frequency 0.03% and amplitude 0.06% from final at READY; every pulse of 0.5 ns or more reset the sequencer, the three of 0.2 ns changed nothing |

The model in these runs is model/vco_macro.va with its default parameters, which put code 4 at 0.561 GHz. The run of 06:16 used the model merged from h9-model at 06:00 UTC, and a rerun at 06:27 with the model merged then gave the same figures. The bench's checks read the model's FREQ and AMP against their own final values, so they do not depend on where the band lies.
