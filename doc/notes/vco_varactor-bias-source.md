# VB source of vco_varactor

The varactor's coupled nodes GP and GN return through R1 and R2 (res_high_po 5/0.35, about 6 kohm) to VB. VB now comes from a small replica follower inside vco_varactor, fed by the core's bias lines, instead of the divider from the tank (R3, R4 and R5) that set it before. The divider's Thevenin resistance of 7.2 kohm gave GP and GN a common-mode time constant of about 48 ns, which left the frequency drifting at READY, and it drew current from the tank to VSS, also in power-down (see the notes on the slow drift after the clamp's release and on power-down from a running macro).

## Design

One PMOS unit (M3, pfet_01v8 8/0.5 on VBP) feeds 25 uA into M4, a diode-connected nfet_01v8 40/0.5 whose source sits on R3 (res_high_po 10.6/0.35, about 11.6 kohm) to VSS. The diode's source (VB_SRC) is then at 25 uA x R3, about 0.29 V at tt, and its gate (VB_REF) one V_GS above. The follower M5 (two nfet_01v8 40/0.5) has its gate on VB_REF, its drain on VDD and its source on VB. Two unit mirrors on VBN (M7, 4/0.5 each) sink 50 uA from VB_SINK, which a BIAS_EN switch (M6, two 4/0.15) joins to VB. The follower is twice the diode and its source sits at the diode's source level, so V_GS and the body effect match and VB follows VB_SRC to a few mV.

The sink has no VBNC cascode. With its drain at 0.29 V a cascoded unit would leave saturation, while the plain mirror still sees about 0.28 V of V_DS. Its current may be a few percent off the unit current, which moves VB by only a few mV, as the followers run near weak inversion. They are wide for the same reason, since a follower near weak inversion gives the most transconductance for its current. On M5 alone, a 20/0.5 diode (and a follower twice that) gave 849 ohm at tt, 40/0.5 gave 768 ohm and 80/0.5 only 718 ohm, so 40/0.5 was kept.

A plain follower sources plenty but sinks no more than its bias current. That matters where the tank rises at BIAS_EN. At ss_cold the tank rests near VSS in power-down and climbs to 1.13 V at BIAS_EN, which pushes GP, GN and VB up through the MIMs. With M5 alone VB reached 0.53 V, the 50 uA sink took some 80 ns to bring it back, and the wakeup bench read 0.93% there. M12, M13 and M14 therefore form a flipped follower beside M5. M12 (five 10/0.5 fingers, gate on VB_REF, source on VB) is fed from VB_PULL by one PMOS unit (M13, 25 uA), and VB_PULL drives M14 (nfet_01v8 4/0.5 from VB_SINK to VSS). If VB rises, M12's current falls below 25 uA, VB_PULL rises and M14 sinks harder. The loop regulates in the settled state as well, with M14 at about 20 uA at tt, so it sets VB at M12's V_GS below VB_REF, a few mV above VB_SRC, and it brings VB's output impedance down to tens of ohms at low frequency.

M14 returns through M6 rather than straight to VSS. In power-down M13's leakage lifts VB_PULL. With M14 straight to VSS that held VB at VSS while VB_REF was still near 0.3 V, which we take to have left M5 conducting from VDD, and the pd_running bench at ff_hot read 8.5 uA (00:55 UTC) against 3.2 uA with M14 through M6.

| Port | Function |
|---|---|
| TP, TN | tank, through the 30x30 coupling MIMs |
| VTUNE | varactor gates |
| VSS | varactor body and the VB source's return |
| VDD | follower drain and the PMOS units' sources |
| VBN | gate of the two sink mirrors |
| VBP | gate of the PMOS units that feed M4 and M12 |
| BIAS_EN | sink switch |

The xvaractor line of spice/vco_core.spice passes the core's own VDD, VBN, VBP and BIAS_EN. The varactor_cv bench now builds VB from vco_bias with a 50 uA reference and BIAS_EN high, instead of from its 1.0 V tank source.

In the layout, M3 and M13 sit in the pmos row. The four diode fingers are spread through the eight follower fingers in the nmos_core row (FDF four times), and M12's five fingers follow them, between two dummies. M6, M7 and M14 are in the nmos_cmfb row and R3 is in the res row. VB, VB_REF, VB_SRC and VB_PULL get spines. `signoff run signoff/vco_core.toml --only drc,lvs` passed both checks (00:58 UTC on 2026-12-25), and the bounding box grew from 52941 to 57931 um2, mostly from the longer nmos_core row.

## Levels, output impedance and time constant

These figures come from a scratch deck with vco_bias (50 uA reference), this cell with TP and TN at 1.0 V, and the old cell beside it with its tank at the replica level of vco_cmfb. It was run on the schematic, one corner at a time, at 01:07 UTC on 2026-12-25. The impedance is that of VB with GP and GN and their MIMs on it. The time constant is (R1 || R2 + |Z| at 10 MHz) x 4.7 pF, with the 4.7 pF of GP and GN from the slow-drift note.

| Corner | VB, new (V) | VB, old divider (V) | abs(Z) at 100 kHz (ohm) | abs(Z) at 10 MHz (ohm) | Peak of abs(Z) (ohm) | Time constant (ns) | Current from VDD (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.286 | 0.291 | 45 | 82 | 893 | 14.5 | 95 |
| ss_cold | 0.293 | 0.318 | 41 | 77 | 858 | 14.5 | 94 |
| ss_hot | 0.325 | 0.309 | 63 | 117 | 1042 | 14.6 | 95 |
| ff_cold | 0.249 | 0.270 | 33 | 58 | 777 | 14.4 | 99 |
| ff_hot | 0.275 | 0.257 | 53 | 91 | 942 | 14.5 | 99 |

The impedance rises above the loop's bandwidth and peaks near 300 MHz at about M5's own output resistance, so there is no resonance, and GP and GN sit behind R1 and R2 at those frequencies anyway. The common-mode time constant of GP and GN is now set by R1 and R2 alone, 14.5 ns against about 48 ns before. The source draws about 95 uA from VDD, and the divider's 29 uA from the tank is gone, so the macro draws about 66 uA (0.12 mW at 1.8 V) more than before. The midband bench, which judges the power row, was not run.

The old divider followed the tank's common mode, which is highest at ss_cold, so its VB spread 0.257 to 0.318 V. The new VB is I x R3 with IREF fixed, so it follows the resistor's corner and temperature coefficient instead, and it spreads 0.249 to 0.325 V. The spreads are of similar size (61 and 76 mV), but the new source is lowest at ff_cold and highest at ss_hot, while the old one was lowest at ff_hot and highest at ss_cold. In the macro (extracted core, wakeup deck at tt) VB settles at 0.294 V, the same as with the divider.

## Power-down

With BIAS_EN low, VBP goes to VDD and turns M3 and M13 off, and M6 opens the sink and the pull-down. VBN stays at about 0.77 V in power-down, so M7 stays on, but it is in series with M6. VB_REF falls to VSS through the diode, so M5 and M12 are off and VB floats near VSS (0.000 V at tt before BIAS_EN in the wakeup deck). The tank reaches VB only through the coupling MIMs, so nothing leads from the tank to VSS.

The pd_running bench at ff_hot still reads 3.19 uA, against 47.1 uA with the divider. A scratch copy of its deck with more nodes saved (first cut without M12 to M14, extracted core, 00:39 UTC) shows where it goes. After PD rises at 260 ns the tank climbs to VDD, as the note on power-down from a running macro describes, and it drags GP and GN up through the MIMs, and VB with them through R1 and R2, to 1.16 V. VB_REF has fallen to 0.30 V by then, so the follower's gate is 0.86 V below its source, and the sink's switch is open. The supply current falls from 3.7 to 2.8 uA between 385 and 410 ns as the tank settles, so it is the climb and not a path through the VB source.

## Results on the extracted core

Every run is `signoff sim signoff/vco.toml BENCH --corner CORNER` (with `-j 1` or `-j 2`) started on 2026-12-25 at the time given, with the core extracted from this layout and the other cells from their schematics. The tuning figures before the change come from the same command on main (544030d), the varactor_cv figures from the note on the low-VTUNE dip, and the rest from the signoff pending list. The first cut had M5 alone, without M12 to M14.

| Bench, corner | Figure | Before | First cut | Final | Run of the final (UTC) |
|---|---|---|---|---|---|
| wakeup, tt | final_drift_pct | over 0.1 at 4 of 5 corners | 0.167 | 0.151, the bench stops on its settling check | 00:58 |
| wakeup, ss_cold | final_drift_pct | | 0.927 | 0.093 | 00:58 |
| wakeup, ss_hot | final_drift_pct | | 0.050 | 0.030 | 01:03 |
| wakeup, ff_cold | final_drift_pct | | 0.098 | 0.116, the bench stops on its settling check | 01:03 |
| wakeup, ff_hot | final_drift_pct | | 0.093 | 0.078 | 01:01 |
| pdcurrent, ff_hot | ipd_ua | 43.6 | 0.028 | 0.028 | 01:06 |
| pd_running, ff_hot | ipd_ua | 47.1 | 3.17 | 3.19, still over the 2 uA row | 00:58 |
| vtune_sweep, tt | wrong_sign_steps | | 0 | 0 (gain 14.1 to 302.9 MHz/V) | 01:03 |
| varactor_cv, tt (schematic) | cv_ratio, cv_edge_v | 4.80, 0.79 V | 4.76, 0.794 V | 4.77, 0.798 V | 01:06 |
| tuning, tt, `--samples 0` | f_min_ghz, f_max_ghz | 0.6251, 1.3201 | 0.6193, 1.3069 | 0.6186, 1.3058 | 01:06 |
| tuning, tt, `--samples 0` | overlap_min_mhz, amp_min_mvpp | 61.7, 499.9 | 61.6, 510.9 | 61.5, 511.2 | 01:06 |

Where the wakeup bench finished, its other figures are these (final design).

| Corner | Code | f_ghz | freq_err_pct | ready_ns | amp_err_pct |
|---|---|---|---|---|---|
| ss_cold | 2 | 0.932 | 0.139 | 188.72 | 0.01 |
| ss_hot | 6 | 0.9986 | 0.050 | 188.64 | 0.53 |
| ff_hot | 5 | 0.9956 | 0.121 | 188.42 | 0.09 |

At tt (code 4, 0.9814 GHz) and ff_cold (code 1, 0.9429 GHz) the bench printed freq_err_pct 0.221 and 0.162 before it stopped.

At tt every band end of the tuning bench fell by 0.9 to 1.1% and every amplitude rose by 2.3 to 3.1%, so the overlap between codes held. The higher amplitude fits the removal of R3 and R4, which loaded each tank side with about 51 kohm. The cause of the frequency shift was not traced, and the code nearest 1.0 GHz at tt stays 4. Wakeup with mismatch samples, the other corners of tuning, pdcurrent and vtune_sweep, and cmloop, midband and phasenoise were not run.

## Remaining drift at tt and ff_cold

At tt the wakeup bench still reads 0.151% between its last two windows, against 0.1%, and at ff_cold 0.116%. VB itself is settled by then. In a scratch copy of the bench's tt deck (after_edge, extracted core, run to 330 ns with the nodes below saved, started 01:07 UTC), VB reads 0.2941 V in every 20 ns window from 240 ns on, and the tank common mode, VBP and VBN hold within 0.2 mV. What still moves is VTUNE, which decays from 0.9056 V (window from 220 ns) to 0.9003 V (window from 300 ns). The frequency follows it at about 400 MHz/V.

VTUNE is the bench's loop-filter node (10 kohm with 2 pF), and the varactor gates put charge onto it whenever GP and GN move. This happens at BIAS_EN, when the tank's common mode falls from about 1.35 V (power-down, tt) to 1.03 V and pulls GP and GN down through the MIMs, and again at the clamp's release. The charge then leaves through 10 kohm with a time constant of about 30 ns, counting the varactor gates' own capacitance on the node. The following scratch runs of the same deck on the first cut (extracted core, 00:19 to 00:29 UTC, diagnostic only) locate the residue. Each drift is computed over the bench's two windows.

| Variant | Drift (%) |
|---|---|
| first cut as built | 0.166 |
| VTUNE driven through 10 ohm instead of 10 kohm | 0.015 |
| ideal 0.29 V source on VB at all times, power-down included | 0.006 |
| ideal 0.29 V on VB only while BIAS_EN is low, then the follower | 0.107 |
| R1 and R2 at 2/0.35 (about 3 kohm) | 0.082, with code 4 about 1.6% faster |
| a 12x12 to 18x18 MIM from a buffered BIAS_EN onto VB_REF, to start the follower before VBP settles | 0.151 to 0.163 |

About a third of the residue goes when VB is held at 0.29 V through power-down. VB now starts at VSS, so GP and GN end 0.29 V above where they started, and the charge that this puts onto VTUNE through the varactor gates has to leave through the bench's 10 kohm. A source that may draw no current in power-down cannot hold that level. The rest goes only with an ideal source, which holds VB through the fast fall of the tank's common mode at BIAS_EN, while the follower lets VB sag towards VSS for some 20 ns there, even with the start-up kick. Neither the kick nor a power-down level was added. Halving R1 and R2 brings tt under the limit, but it moves every band and loads the tank more. We kept R1 and R2 as they were and leave that trade to the owner of the band plan.

## Noise

VB now carries the thermal noise of R3 (about 11.6 kohm), the PMOS units' current noise and the VBP line's noise, against the divider's 7.2 kohm. The tank's differential signal cancels at VB, so this noise reaches the frequency as common-mode FM through K_VCO, like the bias resistors' own noise. The phasenoise bench was not run here.
