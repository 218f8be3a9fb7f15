bias_op: vco_bias with vco_band_dac at code 7, tails held below their levels in the oscillating macro, V_DS - V_DSAT of every current source

.param band=7

vdd vdd 0 {vdd}
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
* 50 uA sunk at DC: the source's 1 Mohm returns through a DC block
rref iref iref_return 1meg
cref_block iref_return 0 1u
cref vref_supply iref 0.5p
vload_supply load_supply 0 {vdd}

* BIAS_EN rises at 10 ns and BUF_EN at 100 ns, and the figures are read once the wake sequence is over
ven en_source 0 pwl(0 0 10n 0 10.2n {vdd})
ren en_source bias_en 1k
vbuf_en buf_en_source 0 pwl(0 0 100n 0 100.2n {vdd})
rbuf_en buf_en_source buf_en 1k
vband band_level 0 {band}
vb0 b0_source 0 {vdd*(band-2*floor(band/2))}
vb1 b1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_source 0 {vdd*floor(band/4)}
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k

xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias
xdac vdd 0 vbn vbnc bias_en buf_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac

* Each tail is held 50 mV below the lowest level that it reaches in vco_analog at
* code 7, VTUNE 0.9 V, over 30 to 50 ns of a 50 ns transient. The levels come from
* the extracted core with the supply-limited common-mode reference of vco_cmfb,
* in the deck that bench/startpoint.py builds for the command benches (balanced
* start, clamp released at 2.2 ns), run by hand under the kit's spiceinit
* (2026-12-25 01:10 UTC).
*
*   corner    TAIL1   TAIL2   TAIL3   (lowest, V)
*   tt        0.704   0.481   0.463
*   ss_cold   0.574   0.375   0.363
*   ss_hot    0.575   0.383   0.371
*   ff_cold   0.731   0.534   0.515
*   ff_hot    0.746   0.538   0.518
*
* The deck knows its corner only by the supply (1.62, 1.8 or 1.98 V) and the
* temperature, so the held levels are chosen from those two.
btail1 tail1_held 0 v={vdd} < 1.7 ? (temper < 0 ? 0.524 : 0.525) : ({vdd} > 1.9 ? (temper < 0 ? 0.681 : 0.696) : 0.654)
btail2 tail2_held 0 v={vdd} < 1.7 ? (temper < 0 ? 0.325 : 0.333) : ({vdd} > 1.9 ? (temper < 0 ? 0.484 : 0.488) : 0.431)
btail3 tail3_held 0 v={vdd} < 1.7 ? (temper < 0 ? 0.313 : 0.321) : ({vdd} > 1.9 ? (temper < 0 ? 0.465 : 0.468) : 0.413)
vtail1 tail1 tail1_held 0
vtail2 tail2 tail2_held 0
vtail3 tail3 tail3_held 0

* VBP loaded by one PMOS unit on its own supply
vpmos_drain pmos_drain 0 0.8
xpmos pmos_drain vbp load_supply load_supply sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vdd#branch vtail1#branch vtail2#branch vtail3#branch vpmos_drain#branch v(band_level) v(vbn) v(vbnc) v(vbp) v(tail1) v(tail2) v(tail3)
save @m.xbias.xminm.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xminm.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xminc.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xminc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xmpm.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmpm.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmpc.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmpc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xmkf.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmkf.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdac.xmm1base.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm1base.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc1base.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc1base.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm1bit0.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm1bit0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc1bit0.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc1bit0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm1bit1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm1bit1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc1bit1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc1bit1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm1bit2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm1bit2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc1bit2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc1bit2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm2base.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm2base.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc2base.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc2base.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm2bit0.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm2bit0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc2bit0.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc2bit0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm2bit1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm2bit1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc2bit1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc2bit1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm2bit2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm2bit2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc2bit2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc2bit2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm3base.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm3base.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc3base.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc3base.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm3bit0.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm3bit0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc3bit0.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc3bit0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm3bit1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm3bit1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc3bit1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc3bit1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdac.xmm3bit2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmm3bit2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmc3bit2.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xmc3bit2.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1n 200n

* band bits, to skip the segments that are off
let band = mean(v(band_level))
let on_base = 1
let on_bit0 = band-2*floor(band/2)
let on_bit1 = floor(band/2)-2*floor(band/4)
let on_bit2 = floor(band/4)
let on_bias = 1

* V_DS - V_DSAT over the last 10 ns (PMOS values are negative, hence abs)
let vds_margin_min = 9
let margin = abs(@m.xbias.xminm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xminm.msky130_fd_pr__nfet_01v8[vdsat])
let average_input_mirror = -99
meas tran average_input_mirror avg margin from=190n to=200n
if average_input_mirror eq -99
  echo "error: average_input_mirror not measured"
end
if on_bias > 0.5
  echo "vds_margin_input_mirror = $&average_input_mirror"
  if average_input_mirror < vds_margin_min
    let vds_margin_min = average_input_mirror
  end
end
let margin = abs(@m.xbias.xminc.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xminc.msky130_fd_pr__nfet_01v8[vdsat])
let average_input_cascode = -99
meas tran average_input_cascode avg margin from=190n to=200n
if average_input_cascode eq -99
  echo "error: average_input_cascode not measured"
end
if on_bias > 0.5
  echo "vds_margin_input_cascode = $&average_input_cascode"
  if average_input_cascode < vds_margin_min
    let vds_margin_min = average_input_cascode
  end
end
let margin = abs(@m.xbias.xmpm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmpm.msky130_fd_pr__nfet_01v8[vdsat])
let average_vbp_mirror = -99
meas tran average_vbp_mirror avg margin from=190n to=200n
if average_vbp_mirror eq -99
  echo "error: average_vbp_mirror not measured"
end
if on_bias > 0.5
  echo "vds_margin_vbp_mirror = $&average_vbp_mirror"
  if average_vbp_mirror < vds_margin_min
    let vds_margin_min = average_vbp_mirror
  end
end
let margin = abs(@m.xbias.xmpc.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmpc.msky130_fd_pr__nfet_01v8[vdsat])
let average_vbp_cascode = -99
meas tran average_vbp_cascode avg margin from=190n to=200n
if average_vbp_cascode eq -99
  echo "error: average_vbp_cascode not measured"
end
if on_bias > 0.5
  echo "vds_margin_vbp_cascode = $&average_vbp_cascode"
  if average_vbp_cascode < vds_margin_min
    let vds_margin_min = average_vbp_cascode
  end
end
let margin = abs(@m.xbias.xmkf.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmkf.msky130_fd_pr__pfet_01v8[vdsat])
let average_vbnc_feed = -99
meas tran average_vbnc_feed avg margin from=190n to=200n
if average_vbnc_feed eq -99
  echo "error: average_vbnc_feed not measured"
end
if on_bias > 0.5
  echo "vds_margin_vbnc_feed = $&average_vbnc_feed"
  if average_vbnc_feed < vds_margin_min
    let vds_margin_min = average_vbnc_feed
  end
end
let margin = abs(@m.xdac.xmm1base.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm1base.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail1_base_mirror = -99
meas tran average_tail1_base_mirror avg margin from=190n to=200n
if average_tail1_base_mirror eq -99
  echo "error: average_tail1_base_mirror not measured"
end
if on_base > 0.5
  echo "vds_margin_tail1_base_mirror = $&average_tail1_base_mirror"
  if average_tail1_base_mirror < vds_margin_min
    let vds_margin_min = average_tail1_base_mirror
  end
end
let margin = abs(@m.xdac.xmc1base.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc1base.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail1_base_cascode = -99
meas tran average_tail1_base_cascode avg margin from=190n to=200n
if average_tail1_base_cascode eq -99
  echo "error: average_tail1_base_cascode not measured"
end
if on_base > 0.5
  echo "vds_margin_tail1_base_cascode = $&average_tail1_base_cascode"
  if average_tail1_base_cascode < vds_margin_min
    let vds_margin_min = average_tail1_base_cascode
  end
end
let margin = abs(@m.xdac.xmm1bit0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm1bit0.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail1_bit0_mirror = -99
meas tran average_tail1_bit0_mirror avg margin from=190n to=200n
if average_tail1_bit0_mirror eq -99
  echo "error: average_tail1_bit0_mirror not measured"
end
if on_bit0 > 0.5
  echo "vds_margin_tail1_bit0_mirror = $&average_tail1_bit0_mirror"
  if average_tail1_bit0_mirror < vds_margin_min
    let vds_margin_min = average_tail1_bit0_mirror
  end
end
let margin = abs(@m.xdac.xmc1bit0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc1bit0.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail1_bit0_cascode = -99
meas tran average_tail1_bit0_cascode avg margin from=190n to=200n
if average_tail1_bit0_cascode eq -99
  echo "error: average_tail1_bit0_cascode not measured"
end
if on_bit0 > 0.5
  echo "vds_margin_tail1_bit0_cascode = $&average_tail1_bit0_cascode"
  if average_tail1_bit0_cascode < vds_margin_min
    let vds_margin_min = average_tail1_bit0_cascode
  end
end
let margin = abs(@m.xdac.xmm1bit1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm1bit1.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail1_bit1_mirror = -99
meas tran average_tail1_bit1_mirror avg margin from=190n to=200n
if average_tail1_bit1_mirror eq -99
  echo "error: average_tail1_bit1_mirror not measured"
end
if on_bit1 > 0.5
  echo "vds_margin_tail1_bit1_mirror = $&average_tail1_bit1_mirror"
  if average_tail1_bit1_mirror < vds_margin_min
    let vds_margin_min = average_tail1_bit1_mirror
  end
end
let margin = abs(@m.xdac.xmc1bit1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc1bit1.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail1_bit1_cascode = -99
meas tran average_tail1_bit1_cascode avg margin from=190n to=200n
if average_tail1_bit1_cascode eq -99
  echo "error: average_tail1_bit1_cascode not measured"
end
if on_bit1 > 0.5
  echo "vds_margin_tail1_bit1_cascode = $&average_tail1_bit1_cascode"
  if average_tail1_bit1_cascode < vds_margin_min
    let vds_margin_min = average_tail1_bit1_cascode
  end
end
let margin = abs(@m.xdac.xmm1bit2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm1bit2.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail1_bit2_mirror = -99
meas tran average_tail1_bit2_mirror avg margin from=190n to=200n
if average_tail1_bit2_mirror eq -99
  echo "error: average_tail1_bit2_mirror not measured"
end
if on_bit2 > 0.5
  echo "vds_margin_tail1_bit2_mirror = $&average_tail1_bit2_mirror"
  if average_tail1_bit2_mirror < vds_margin_min
    let vds_margin_min = average_tail1_bit2_mirror
  end
end
let margin = abs(@m.xdac.xmc1bit2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc1bit2.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail1_bit2_cascode = -99
meas tran average_tail1_bit2_cascode avg margin from=190n to=200n
if average_tail1_bit2_cascode eq -99
  echo "error: average_tail1_bit2_cascode not measured"
end
if on_bit2 > 0.5
  echo "vds_margin_tail1_bit2_cascode = $&average_tail1_bit2_cascode"
  if average_tail1_bit2_cascode < vds_margin_min
    let vds_margin_min = average_tail1_bit2_cascode
  end
end
let margin = abs(@m.xdac.xmm2base.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm2base.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail2_base_mirror = -99
meas tran average_tail2_base_mirror avg margin from=190n to=200n
if average_tail2_base_mirror eq -99
  echo "error: average_tail2_base_mirror not measured"
end
if on_base > 0.5
  echo "vds_margin_tail2_base_mirror = $&average_tail2_base_mirror"
  if average_tail2_base_mirror < vds_margin_min
    let vds_margin_min = average_tail2_base_mirror
  end
end
let margin = abs(@m.xdac.xmc2base.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc2base.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail2_base_cascode = -99
meas tran average_tail2_base_cascode avg margin from=190n to=200n
if average_tail2_base_cascode eq -99
  echo "error: average_tail2_base_cascode not measured"
end
if on_base > 0.5
  echo "vds_margin_tail2_base_cascode = $&average_tail2_base_cascode"
  if average_tail2_base_cascode < vds_margin_min
    let vds_margin_min = average_tail2_base_cascode
  end
end
let margin = abs(@m.xdac.xmm2bit0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm2bit0.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail2_bit0_mirror = -99
meas tran average_tail2_bit0_mirror avg margin from=190n to=200n
if average_tail2_bit0_mirror eq -99
  echo "error: average_tail2_bit0_mirror not measured"
end
if on_bit0 > 0.5
  echo "vds_margin_tail2_bit0_mirror = $&average_tail2_bit0_mirror"
  if average_tail2_bit0_mirror < vds_margin_min
    let vds_margin_min = average_tail2_bit0_mirror
  end
end
let margin = abs(@m.xdac.xmc2bit0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc2bit0.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail2_bit0_cascode = -99
meas tran average_tail2_bit0_cascode avg margin from=190n to=200n
if average_tail2_bit0_cascode eq -99
  echo "error: average_tail2_bit0_cascode not measured"
end
if on_bit0 > 0.5
  echo "vds_margin_tail2_bit0_cascode = $&average_tail2_bit0_cascode"
  if average_tail2_bit0_cascode < vds_margin_min
    let vds_margin_min = average_tail2_bit0_cascode
  end
end
let margin = abs(@m.xdac.xmm2bit1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm2bit1.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail2_bit1_mirror = -99
meas tran average_tail2_bit1_mirror avg margin from=190n to=200n
if average_tail2_bit1_mirror eq -99
  echo "error: average_tail2_bit1_mirror not measured"
end
if on_bit1 > 0.5
  echo "vds_margin_tail2_bit1_mirror = $&average_tail2_bit1_mirror"
  if average_tail2_bit1_mirror < vds_margin_min
    let vds_margin_min = average_tail2_bit1_mirror
  end
end
let margin = abs(@m.xdac.xmc2bit1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc2bit1.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail2_bit1_cascode = -99
meas tran average_tail2_bit1_cascode avg margin from=190n to=200n
if average_tail2_bit1_cascode eq -99
  echo "error: average_tail2_bit1_cascode not measured"
end
if on_bit1 > 0.5
  echo "vds_margin_tail2_bit1_cascode = $&average_tail2_bit1_cascode"
  if average_tail2_bit1_cascode < vds_margin_min
    let vds_margin_min = average_tail2_bit1_cascode
  end
end
let margin = abs(@m.xdac.xmm2bit2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm2bit2.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail2_bit2_mirror = -99
meas tran average_tail2_bit2_mirror avg margin from=190n to=200n
if average_tail2_bit2_mirror eq -99
  echo "error: average_tail2_bit2_mirror not measured"
end
if on_bit2 > 0.5
  echo "vds_margin_tail2_bit2_mirror = $&average_tail2_bit2_mirror"
  if average_tail2_bit2_mirror < vds_margin_min
    let vds_margin_min = average_tail2_bit2_mirror
  end
end
let margin = abs(@m.xdac.xmc2bit2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc2bit2.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail2_bit2_cascode = -99
meas tran average_tail2_bit2_cascode avg margin from=190n to=200n
if average_tail2_bit2_cascode eq -99
  echo "error: average_tail2_bit2_cascode not measured"
end
if on_bit2 > 0.5
  echo "vds_margin_tail2_bit2_cascode = $&average_tail2_bit2_cascode"
  if average_tail2_bit2_cascode < vds_margin_min
    let vds_margin_min = average_tail2_bit2_cascode
  end
end
let margin = abs(@m.xdac.xmm3base.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm3base.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail3_base_mirror = -99
meas tran average_tail3_base_mirror avg margin from=190n to=200n
if average_tail3_base_mirror eq -99
  echo "error: average_tail3_base_mirror not measured"
end
if on_base > 0.5
  echo "vds_margin_tail3_base_mirror = $&average_tail3_base_mirror"
  if average_tail3_base_mirror < vds_margin_min
    let vds_margin_min = average_tail3_base_mirror
  end
end
let margin = abs(@m.xdac.xmc3base.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc3base.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail3_base_cascode = -99
meas tran average_tail3_base_cascode avg margin from=190n to=200n
if average_tail3_base_cascode eq -99
  echo "error: average_tail3_base_cascode not measured"
end
if on_base > 0.5
  echo "vds_margin_tail3_base_cascode = $&average_tail3_base_cascode"
  if average_tail3_base_cascode < vds_margin_min
    let vds_margin_min = average_tail3_base_cascode
  end
end
let margin = abs(@m.xdac.xmm3bit0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm3bit0.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail3_bit0_mirror = -99
meas tran average_tail3_bit0_mirror avg margin from=190n to=200n
if average_tail3_bit0_mirror eq -99
  echo "error: average_tail3_bit0_mirror not measured"
end
if on_bit0 > 0.5
  echo "vds_margin_tail3_bit0_mirror = $&average_tail3_bit0_mirror"
  if average_tail3_bit0_mirror < vds_margin_min
    let vds_margin_min = average_tail3_bit0_mirror
  end
end
let margin = abs(@m.xdac.xmc3bit0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc3bit0.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail3_bit0_cascode = -99
meas tran average_tail3_bit0_cascode avg margin from=190n to=200n
if average_tail3_bit0_cascode eq -99
  echo "error: average_tail3_bit0_cascode not measured"
end
if on_bit0 > 0.5
  echo "vds_margin_tail3_bit0_cascode = $&average_tail3_bit0_cascode"
  if average_tail3_bit0_cascode < vds_margin_min
    let vds_margin_min = average_tail3_bit0_cascode
  end
end
let margin = abs(@m.xdac.xmm3bit1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm3bit1.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail3_bit1_mirror = -99
meas tran average_tail3_bit1_mirror avg margin from=190n to=200n
if average_tail3_bit1_mirror eq -99
  echo "error: average_tail3_bit1_mirror not measured"
end
if on_bit1 > 0.5
  echo "vds_margin_tail3_bit1_mirror = $&average_tail3_bit1_mirror"
  if average_tail3_bit1_mirror < vds_margin_min
    let vds_margin_min = average_tail3_bit1_mirror
  end
end
let margin = abs(@m.xdac.xmc3bit1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc3bit1.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail3_bit1_cascode = -99
meas tran average_tail3_bit1_cascode avg margin from=190n to=200n
if average_tail3_bit1_cascode eq -99
  echo "error: average_tail3_bit1_cascode not measured"
end
if on_bit1 > 0.5
  echo "vds_margin_tail3_bit1_cascode = $&average_tail3_bit1_cascode"
  if average_tail3_bit1_cascode < vds_margin_min
    let vds_margin_min = average_tail3_bit1_cascode
  end
end
let margin = abs(@m.xdac.xmm3bit2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmm3bit2.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail3_bit2_mirror = -99
meas tran average_tail3_bit2_mirror avg margin from=190n to=200n
if average_tail3_bit2_mirror eq -99
  echo "error: average_tail3_bit2_mirror not measured"
end
if on_bit2 > 0.5
  echo "vds_margin_tail3_bit2_mirror = $&average_tail3_bit2_mirror"
  if average_tail3_bit2_mirror < vds_margin_min
    let vds_margin_min = average_tail3_bit2_mirror
  end
end
let margin = abs(@m.xdac.xmc3bit2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdac.xmc3bit2.msky130_fd_pr__nfet_01v8[vdsat])
let average_tail3_bit2_cascode = -99
meas tran average_tail3_bit2_cascode avg margin from=190n to=200n
if average_tail3_bit2_cascode eq -99
  echo "error: average_tail3_bit2_cascode not measured"
end
if on_bit2 > 0.5
  echo "vds_margin_tail3_bit2_cascode = $&average_tail3_bit2_cascode"
  if average_tail3_bit2_cascode < vds_margin_min
    let vds_margin_min = average_tail3_bit2_cascode
  end
end
echo "vds_margin_min = $&vds_margin_min"

* tail currents and line levels
let itail = -vtail1#branch*1e6
let average_tail1 = -99
meas tran average_tail1 avg itail from=190n to=200n
echo "itail1_ua = $&average_tail1"
let itail = -vtail2#branch*1e6
let average_tail2 = -99
meas tran average_tail2 avg itail from=190n to=200n
echo "itail2_ua = $&average_tail2"
let itail = -vtail3#branch*1e6
let average_tail3 = -99
meas tran average_tail3 avg itail from=190n to=200n
echo "itail3_ua = $&average_tail3"
let average_vbn = -99
meas tran average_vbn avg v(vbn) from=190n to=200n
echo "vbn_v = $&average_vbn"
let average_vbnc = -99
meas tran average_vbnc avg v(vbnc) from=190n to=200n
echo "vbnc_v = $&average_vbnc"
let average_vbp = -99
meas tran average_vbp avg v(vbp) from=190n to=200n
echo "vbp_v = $&average_vbp"
foreach t 1 2 3
  let level = -99
  meas tran level avg v(tail{$t}) from=190n to=200n
  echo "vtail{$t}_v = $&level"
end
let isupply = -vdd#branch*1e6
let average_supply = -99
meas tran average_supply avg isupply from=190n to=200n
echo "ibias_ua = $&average_supply"
echo "runs = 1"
.endc
.end
