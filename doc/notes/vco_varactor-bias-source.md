# VB source of vco_varactor

The varactor's coupled nodes GP and GN return through R1 and R2 (res_high_po 5/0.35, about 6 kohm) to VB. VB now comes from a small replica follower inside vco_varactor, fed by the core's bias lines, instead of the divider from the tank (R3, R4 and R5) that set it before.

## Design

One PMOS unit (M3, pfet_01v8 8/0.5 on VBP) feeds 25 uA into M4, a diode-connected nfet_01v8 40/0.5 whose source sits on R3 (res_high_po 10.6/0.35, about 11.6 kohm) to VSS. The diode's source (VB_SRC) is then at 25 uA x R3, about 0.29 V at tt, and its gate (VB_REF) one V_GS above. The follower M5 (two nfet_01v8 40/0.5) has its gate on VB_REF, its drain on VDD and its source on VB. Two unit mirrors on VBN (M7, 4/0.5 each) sink 50 uA from VB through a BIAS_EN switch (M6, two 4/0.15). The follower is twice the diode at twice its current, and its source sits at the same level as the diode's, so the two V_GS and body effects match and VB follows VB_SRC to a few mV.

The sink has no VBNC cascode. With its drain at 0.29 V a cascoded unit would leave saturation, while the plain mirror still sees about 0.28 V of V_DS. The sink current may be a few percent off the unit current because of that, which moves VB by only a few mV, as the follower runs near weak inversion.

The diode and follower are wide so that they run near weak inversion, where the follower gives the most transconductance for its current. With a 20/0.5 diode (and a follower twice that) the output resistance at tt was 849 ohm, with 40/0.5 it was 768 ohm and with 80/0.5 only 718 ohm, so 40/0.5 was kept.

| Port | Function |
|---|---|
| TP, TN | tank, through the 30x30 coupling MIMs |
| VTUNE | varactor gates |
| VSS | varactor body and the VB source's return |
| VDD | follower drain and the PMOS unit's source |
| VBN | gate of the two sink mirrors |
| VBP | gate of the PMOS unit that feeds the diode |
| BIAS_EN | sink switch |

The xvaractor line of spice/vco_core.spice passes the core's own VDD, VBN, VBP and BIAS_EN. The varactor_cv bench now builds VB from vco_bias with a 50 uA reference and BIAS_EN high, instead of from its 1.0 V tank source.

In the layout, M3 sits in the pmos row, the four diode fingers are spread through the eight follower fingers in the nmos_core row (FDF four times between two dummies), M6 and M7 are in the nmos_cmfb row and R3 is in the res row. VB, VB_REF and VB_SRC get spines. `signoff run signoff/vco_core.toml --only drc,lvs` passed both checks (00:07 UTC on 2026-12-25), and the area grew from 52941 to 53098 um2.

## Levels, output resistance and time constant

These figures come from a scratch deck (vco_bias with a 50 uA reference, this cell with TP and TN at 1.0 V, and the old cell beside it with its tank at the replica level of vco_cmfb), schematic, one corner at a time, 00:41 UTC on 2026-12-25. The output resistance is the AC impedance at VB at 1 MHz. The time constant is (R1 || R2 + R_out) x 4.7 pF, with the 4.7 pF of GP and GN from the slow-drift note.

| Corner | VB, new (V) | VB, old divider (V) | R_out (ohm) | Common-mode time constant (ns) | Current from VDD (uA) |
|---|---|---|---|---|---|
| tt | 0.283 | 0.290 | 768 | 17.7 | 75.9 |
| ss_cold | 0.289 | 0.319 | 659 | 17.2 | 76.2 |
| ss_hot | 0.320 | 0.309 | 909 | 18.4 | 75.1 |
| ff_cold | 0.247 | 0.270 | 662 | 17.2 | 76.1 |
| ff_hot | 0.273 | 0.257 | 913 | 18.4 | 76.1 |

The old divider followed the tank's common mode, which is highest at ss_cold, so its VB spread 0.257 to 0.319 V. The new VB is I x R3 with IREF fixed, so it follows the resistor's corner and temperature coefficient instead, and it spreads 0.247 to 0.320 V. The two spreads are about the same size (62 and 73 mV) but are ordered differently: the new source is lowest at ff_cold and highest at ss_hot. In the macro (extracted core, wakeup bench at tt) VB settles at 0.290 V against 0.294 V with the divider.

The common-mode time constant of GP and GN drops from about 48 ns to 17 to 18 ns at every corner. The source draws about 76 uA from VDD, and the divider's 29 uA from the tank is gone.

## Power-down

With BIAS_EN low, VBP goes to VDD and turns M3 off, and M6 opens the sink. VBN stays at about 0.77 V in power-down, so M7 stays on, but it is in series with M6. VB_REF falls to VSS through the diode, so the follower is off and VB floats near VSS (0.000 V at tt before BIAS_EN in the wakeup deck). The tank reaches VB only through the coupling MIMs, so nothing leads from the tank to VSS.

The pd_running bench at ff_hot still reads 3.17 uA, against 47.1 uA with the divider. A scratch copy of its deck with more nodes saved (extracted core, 00:39 UTC) shows where it goes. After PD rises at 260 ns the tank climbs to VDD, as the note on power-down from a running macro describes, and it drags GP and GN up through the MIMs, and VB with them through R1 and R2, to 1.16 V. VB_REF has fallen to 0.30 V by then, so the follower's gate is 0.86 V below its source, and the sink's switch is open. The supply current falls from 3.7 to 2.8 uA between 385 and 410 ns as the tank settles, so it is the climb and not a path through the VB source.

## Results on the extracted core

Every run is `signoff sim signoff/vco.toml BENCH --corner CORNER` on 2026-12-25, with the core extracted from this layout and the other cells from their schematics. The figures from before the change come from the same command on main (544030d) or, where marked, from the signoff pending list.

| Bench, corner | Figure | Before | After | Run (UTC) |
|---|---|---|---|---|
| wakeup, tt | final_drift_pct | over 0.1 (pending list) | 0.167, so the bench still stops on its settling check | 00:11 |
| wakeup, tt | freq_err_pct, ready_ns, amp_err_pct | not measured | 0.244, 188.49, 0.18 (code 4, 0.9805 GHz) | 00:11 |
| wakeup, ff_hot | final_drift_pct | over 0.1 (pending list) | 0.093 | 00:35 |
| wakeup, ff_hot | freq_err_pct, ready_ns, amp_err_pct | not measured | 0.142, 188.42, 0.11 (code 5, 0.9958 GHz), all wake-up rows met | 00:35 |
| wakeup, ss_hot | final_drift_pct | over 0.1 (pending list) | 0.050 | 00:39 |
| wakeup, ss_hot | freq_err_pct, ready_ns, amp_err_pct | not measured | 0.077, 188.64, 0.53 (code 6, 0.997 GHz), all wake-up rows met | 00:39 |
| pdcurrent, ff_hot | ipd_ua | 43.6 (pending list) | 0.028 | 00:19 |
| pd_running, ff_hot | ipd_ua | 47.1 (pending list) | 3.17, still over the 2 uA row | 00:38 |
| vtune_sweep, tt | wrong_sign_steps | | 0 (gain 13.8 to 304.8 MHz/V) | 00:24 |
| varactor_cv, tt (schematic) | cv_ratio, cv_edge_v | 4.80, 0.79 V (with the divider) | 4.76, 0.794 V | 00:09 |
| tuning, tt, `--samples 0` | f_min_ghz, f_max_ghz | 0.6251, 1.3201 | 0.6193, 1.3069 | 00:07 and 00:38 |
| tuning, tt, `--samples 0` | overlap_min_mhz, amp_min_mvpp | 61.7, 499.9 | 61.6, 510.9 | 00:07 and 00:38 |

The tuning runs were made with `-j 2`, and the wakeup runs at tt and ff_hot with `-j 3`. Every band end fell by 0.8 to 1.0% and every amplitude rose by about 3%, so the overlap between codes held. The higher amplitude fits the removal of R3 and R4, which loaded each tank side with about 51 kohm. The cause of the frequency shift was not traced. Wakeup at ss_cold and ff_cold, the other corners of tuning and vtune_sweep, cmloop, midband and phasenoise were not run.

## Remaining drift at tt

At tt the wakeup bench still reads 0.167% between its last two windows, against 0.1%. VB itself is settled by then. In a scratch copy of the bench's tt deck (after_edge, extracted core, run to 330 ns with the nodes below saved, 00:16 UTC), VB reads 0.2899 V in every 20 ns window from 240 ns on, and the tank common mode, VBP and VBN hold within 0.2 mV. What still moves is VTUNE, which decays from 0.9056 V (window from 220 ns) to 0.9004 V (window from 300 ns). The frequency follows it at about 400 MHz/V.

VTUNE is the bench's loop-filter node (10 kohm with 2 pF), and the varactor gates dump charge onto it whenever GP and GN move. This happens at BIAS_EN, when the tank's common mode falls from about 1.35 V (power-down) to 1.03 V and pulls GP and GN down through the MIMs, and again at the clamp's release. The charge then leaves through 10 kohm with a time constant of about 30 ns, counting the varactor gates' own capacitance on the node. The following scratch runs of the same deck (extracted core, 00:19 to 00:29 UTC, diagnostic only) locate the residue. Each drift is computed over the bench's two windows.

| Variant | Drift (%) |
|---|---|
| as built | 0.166 |
| VTUNE driven through 10 ohm instead of 10 kohm | 0.015 |
| ideal 0.29 V source on VB at all times, power-down included | 0.006 |
| ideal 0.29 V on VB only while BIAS_EN is low, then this source | 0.107 |
| R1 and R2 at 2/0.35 (about 3 kohm) | 0.082, with code 4 about 1.6% faster |
| a 12x12 to 18x18 MIM from a buffered BIAS_EN onto VB_REF, to start the follower before VBP settles | 0.151 to 0.163 |

Most of what remains comes from VB starting at VSS in power-down. GP and GN then end 0.29 V above where they started, and that charge, which the varactor gates put onto VTUNE, has to leave through the bench's 10 kohm. A source that may draw no current in power-down cannot hold VB at 0.29 V there, and the start-up kick on VB_REF did not help, so neither was added. Halving R1 and R2 brings tt under the limit, but it moves every band and loads the tank more. We kept R1 and R2 as they were and leave that trade to the owner of the band plan.

## Noise

VB now carries the thermal noise of R3 (about 11.6 kohm), the PMOS unit's current noise times R3, and the VBP line's noise, against the divider's 7.2 kohm. Because the tank's differential signal cancels at VB, this noise reaches the frequency as common-mode FM through K_VCO, as the bias resistor noise already does. The phasenoise bench was not run here.
