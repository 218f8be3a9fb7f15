Design review
=============

The plan was reviewed twice before design work. The first review found DR-1 to
DR-12 and the plan was fixed. The second review added the cases R2-1 to R2-3.
Each line names the bench or run in this project that covers it. Where the
cover needs corners or layout that are not built yet, the line says so and the
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A pfet_01v8 varactor with its channel on the 1.0 V tank never inverts inside the VTUNE range.
     - fatal
     - Gate coupled to the tank through cap_mim_m3_1 and biased at VSS through res_high_po, channel and well on VTUNE.
     - ``varactor_cv`` bench, every corner (edge voltage and ratio), and ``tuning``.
   * - DR-2
     - Strong-inversion transconductors give too little band range, so the top code misses 1.1 GHz at ss_hot.
     - fatal
     - Bands at typical cover about 0.6 to 1.4 GHz, I0 of four LSBs, low gm/Id in Gm1.
     - ``gm_sweep`` bench (Gm against tail current), ``tuning`` at ss_hot and ff_cold.
   * - DR-3
     - Gm2's tail below twice the inductor current clips, and frequency follows amplitude.
     - fatal
     - Gm2's tail at 1.2 to 3.3 mA over the codes, Gm1 at gm/Id near 4.
     - ``tuning`` prints the tank swing of every code; ``make gyrator-drive`` drives the gyrator alone at 1 GHz and the planned swing at ss_cold and ff_cold and prints Gm2's peak current against its tail (the note "The gyrator alone at 1 GHz").
   * - DR-4
     - Gm1's overdrive leaves the DAC under it in triode at ss_cold.
     - fatal
     - Gm1 on nfet_01v8_lvt, tank and X held at a replica level near 1.0 V.
     - ``bias_op`` bench prints V_DS - V_DSAT of every current source, at tt and ss_cold.
   * - DR-5
     - Tailed pairs have no common-mode transconductance, so the tank level followed VDD and current ratios.
     - serious
     - vco_cmfb refers the tank to a replica level. A second instance holds the X nodes (R2-1).
     - ``cmloop`` bench, both loops, codes 0, 3 and 7, every corner; ``midband`` prints the tank swing at each supply.
   * - DR-6
     - A fixed negm tail gives swings from 0.23 to 0.9 Vpp over the codes.
     - serious
     - The negm tail is a third DAC copy.
     - ``tuning`` prints the tank swing of every code at both VTUNE ends.
   * - DR-7
     - PMOS mirrors and the follower run out of headroom at ss_cold.
     - serious
     - Wide-swing mirrors, pfet_01v8_lvt pull-ups, follower gate MIM-coupled and biased near 0.83 VDD.
     - ``bias_op`` at ss_cold; ``buffer_drive`` at ss_cold (tail margin at the swing's low point).
   * - DR-8
     - PMOS drains on X and the tank add VDD-dependent junction capacitance and push the frequency.
     - serious
     - Cx is MIM, X loads kept at 20 um, pull-up drains shared by nf=8.
     - ``midband`` pushing at every corner.
   * - DR-9
     - The DAC's noise modulates the frequency, and a tank .noise run cannot see it.
     - serious
     - Leeson with FM terms for the bias line and the varactor resistors, each printed.
     - ``phasenoise`` at tt prints each term; -87.5 dBc/Hz in the full run of 2026-12-25 02:00 UTC, extracted core.
   * - DR-10
     - The gated clock edge races the synchroniser's reset release, so READY can come one period early.
     - serious
     - PD reaches the reset through three clkdlybuf4s50_1, slower than the clock gate at every corner.
     - ``wakeup`` releases PD just after a clock edge and 0.2 ns before one; the RTL sweep bench ``sequencer_sweep`` covers one clock period.
   * - DR-11
     - About 400 CPU-minutes of transients would pass CI's limit.
     - serious
     - 30 ns searches, 80 ns measured runs in one ngspice process per bench, run counts printed.
     - Every command bench prints ``runs``; the README records CPU time per bench from a named run.
   * - DR-12
     - Kit cells at ff_hot leak 0.4 to 0.6 uA.
     - minor
     - Logic budget 0.6 uA.
     - ``pdcurrent`` at every corner, with the sequencer's gate netlist as transistors.
   * - R2-1
     - Nothing sets the common mode of X, so a ratio error of 5% moves X by 0.2 V.
     - serious
     - A second common-mode loop on X (held case, see the note "Common mode of the gyrator's X nodes").
     - ``cmloop`` reports the lower margin of both loops.
   * - R2-2
     - A slow varactor gate leaves the frequency moving at READY, and a final value taken at the end of the same run hides it.
     - serious
     - The gate resistor is 9 kohm, about 20 ns with its capacitors. The final value now comes late in the same run, and a drift over 0.1% between its last two 40 ns windows fails the bench (R3-1, R3-2).
     - ``wakeup`` (final_drift_*_pct).
   * - R2-3
     - F taken against Rp reads low by (T - 1)^2 where the negm pair is active.
     - serious
     - The .noise density is divided by the same netlist's impedance before it is compared with 4kT/Rp.
     - ``phasenoise``, and the test ``test_loop_gain_does_not_hide_noise``.
   * - R3-1
     - The wake-up reference deck instantiated vco_analog and the wake deck vco_top, so with the same seed the reference was another mismatch die (7.9% amplitude error at tt sample 4).
     - serious
     - Final frequency and amplitude come from the last 40 ns of the same wake run (the note "Wake-up errors judged against another die").
     - ``wakeup`` over the 5 mismatch samples prints the same-die final values (final_amp_*, f_*).
   * - R3-2
     - The reference window sat at the same time after release as READY, so a slow drift cancelled.
     - serious
     - The final window starts 135 ns after the clamp's release, past four time constants of VTUNE's settling through the loop filter, and the bench fails when its last two 40 ns windows differ by more than 0.1% in frequency (the notes "Wake-up settling held by VTUNE" and "VB source of vco_varactor").
     - ``wakeup`` at every corner and 5 mismatch samples (final_drift_pct), full run of 2026-12-25 02:00 UTC.
   * - R3-3
     - The DAC tails sit at 0.23 to 0.41 V in the oscillating core, where the cascoded units lose 3 to 8%.
     - serious
     - bias_op judges the units at code 7 with each tail 50 mV below its lowest level in the macro. Lower-density units did not get there (the note "vco_band_dac: lower-density units for the real tail levels"). A 20 uA PMOS current now lifts Gm1's gates about 0.4 V above the tank (the note "vco_gyrator: Gm1 gates lifted above the tank"), and a higher common-mode reference lifts TAIL2 and TAIL3 (the note "vco_core: tail levels and the common-mode reference"). Every tail holds 37 to 47 mV at four corners. At ss_hot TAIL3 is still 99 mV short, because at 1.62 V the tank cannot sit higher and keep its loads' room.
     - ``bias_op`` at every corner (row bias_headroom, open at ss_hot).
   * - R3-4
     - Supply pushing 158 MHz/V at ss_hot, because L follows the headroom-limited swing through Gm1.
     - serious
     - Gm1 is fed from the tank through a capacitive divider (the note "Supply pushing and the amplitude"), which brought the schematic to 47.4 MHz/V. On the extracted core the divider had to grow to keep its ratio against the wiring, the swing still follows the supply, and the full run reads 158 (tt), 160 (ss_cold) and 249 MHz/V (ss_hot). Six changes were tried (the note "Supply pushing at ss_hot on the extracted core"). An amplitude loop on the negm tail is the route left. Not fixed.
     - ``midband`` at every corner (row pushing, open).
   * - R3-5
     - The phase-noise estimate left out the DAC devices' own noise.
     - serious
     - Each tail's whole current noise from .noise, with df/dI per tail, summed as correlated. The DAC mirror gates sit on a filtered line, joined to them microseconds after BUF_EN (the note "vco_band_dac: filtered mirror gate line").
     - ``phasenoise`` at tt prints each term; -87.5 dBc/Hz in the full run of 2026-12-25 02:00 UTC, extracted core.
   * - R3-6
     - The tuning gain changes sign below about 0.5 V of VTUNE.
     - serious
     - The varactor is an nfet_01v8 with its gate on VTUNE and its coupled source and drain biased near 0.3 V, now from a replica follower on the bias lines, so it has no accumulation side and no dip (the notes "Varactor capacitance dipped at low VTUNE" and "VB source of vco_varactor").
     - ``vtune_sweep`` at every corner (row vtune_monotonic), and ``varactor_cv``.
   * - R3-7
     - Least overlap 6.5 MHz and least amplitude 325 mVpp, too thin for extraction.
     - serious
     - The core was redrawn with the P and N nets kept apart and the divider beside Gm1, and the band DAC was re-centred on its extraction (the note "The core redrawn and the bands re-centred on its extraction"). On the extracted core the least overlap is 30.2 MHz (ss_hot) and the least amplitude 387 mVpp (ff_cold).
     - ``tuning`` at every corner on the extracted core, full run of 2026-12-25 02:00 UTC (rows band_low, band_high, band_overlap, amplitude).
   * - R3-8
     - clamp_hold disturbs with 0.2 mA where the latched core pushes TAIL1(code 7)/2.
     - minor
     - clamp_hold builds the real bias and DAC at code 7, pushes half of the measured TAIL1 both ways with X tied to the X loop's replica level, and the clamp grew from 16 to 20 units (the note "vco_clamp: offset against the latched Gm1 pair"). Since the re-centred DAC and the Gm1 lift, TAIL1 at code 7 is about 0.86 mA and the replica level about 1.2 V, so the old clamp failed again (42.6 mV at ff_cold, no tie level at ss_cold and ss_hot). After two PMOS-sourced versions, the clamp became one 48-unit NMOS sink on N against the X loads, which needs no room above X, and clamp_hold now feeds X through copies of the X loads (the note "vco_clamp"). It holds 143 to 259 mV at the five corners.
     - ``clamp_hold`` at every corner (rows clamp_offset and clamp_release), and ``wakeup`` with the whole macro.
   * - R3-9
     - A failed meas in cmloop kept the previous code's value.
     - minor
     - Every value is reset before its meas and checked after it, and no margin is printed when one failed. Every operating point of cmloop converges by Newton from nodesets, with stepping and the transient fallback switched off, and every command bench now stops on the fallback (the notes "Common-mode loop bench and its operating point" and "Phase-noise bench and its operating point").
     - ``cmloop`` and ``core_cmloop`` at every corner (52.6 degrees at worst, full run of 2026-12-25 02:00 UTC).
   * - R3-10
     - A PD pulse shorter than the reset chain's lead lets a gated clock edge through before reset.
     - minor
     - CLK32 is gated by the latch-based sky130_fd_sc_hd__dlclkp_1, enabled by PD low through sky130_fd_sc_hd__inv_1, so PD in the clock's high phase neither makes nor cuts an edge; the reset delay's lead re-checked against the new gate (the note "Short PD pulses through the AND clock gate").
     - ``sequencer`` (row sequencer_bench, PD pulses of 0.2 ns to two periods after BUF_EN and with the macro awake), and ``gate_lead`` at every corner for the reset delay.
   * - W-1
     - The DAC's gate filter held 2.9 mV past READY: frequency 0.85 to 1.70% off final.
     - serious
     - Gates on VBN until the preset filter joins, microseconds after BUF_EN.
     - ``wakeup`` against a settled-bias final.
   * - W-2
     - Slow silicon at 105 C and 1.98 V topped out at 1.088 GHz, since the top band falls with the supply.
     - serious
     - A code-7 segment adds 6 units to TAIL2 and 2 to TAIL1.
     - ``tuning`` at ss_hot with VDD 1.98 V (own rows).
