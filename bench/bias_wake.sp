bias_wake: vco_bias and vco_band_dac leaving power-down with every VBN, VBNC and VBP consumer attached

* highest code, where most unit mirrors change state at wake-up
.param band=7

vdd vdd 0 {vdd}

* IREF and the consumer loads have their own supplies, so that I(vdd) is the bias and DAC alone
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
* 50 uA sunk at DC: the source's 1 Mohm returns through a DC block
rref iref iref_return 1meg
cref_block iref_return 0 1u
cref vref_supply iref 0.5p
vload_supply load_supply 0 {vdd}

* BIAS_EN rises at 100 ns and BUF_EN at 191 ns, as the sequencer spaces them, BAND stays put
ven en_source 0 pwl(0 0 100n 0 100.2n {vdd})
ren en_source bias_en 1k
vbuf_en buf_en_source 0 pwl(0 0 191.2n 0 191.4n {vdd})
rbuf_en buf_en_source buf_en 1k
vb0 b0_source 0 {vdd*(band-2*floor(band/2))}
vb1 b1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_source 0 {vdd*floor(band/4)}
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k

xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias
xdac vdd 0 vbn vbnc bias_en buf_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac

* tail nodes held at the consumers' lowest level
vtail1 tail1 0 0.4
vtail2 tail2 0 0.4
vtail3 tail3 0 0.4

* other consumers enabled with the bias, 78 unit sinks: the clamp's 48, 12 in each buffer,
* 2 in each common-mode loop and 2 in the varactor's VB source
vload_en load_en_source 0 pwl(0 0 100n 0 100.2n {vdd})
rload_en load_en_source load_en 1k
vload_drain load_drain 0 0.4
xload_cascode load_drain vbnc load_mid 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=78 m=78
xload_switch load_mid load_en load_low 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=78 m=78
xload_mirror load_low vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=78 m=78

* 5 PMOS unit sources on VBP: one in each common-mode loop, the Gm1 lift and two
* in the varactor's VB source
vpmos_drain pmos_drain 0 0.8
xload_pmos pmos_drain vbp load_supply load_supply sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=5 m=5

.control
set num_threads=1
save v(vdd) v(bias_en) v(vbn) v(vbnc) v(vbp) vdd#branch vtail1#branch vtail2#branch vtail3#branch vpmos_drain#branch
tran 20p 300n

let itail2 = -vtail2#branch
let ipmos = vpmos_drain#branch/5
let isupply = -vdd#branch
let ileak = -(vtail1#branch + vtail2#branch + vtail3#branch)

* final values over the last 20 ns
let tail2_final = -1
let pmos_final = -1
meas tran tail2_final avg itail2 from=280n to=300n
meas tran pmos_final avg ipmos from=280n to=300n

* power-down current over the 40 ns before BIAS_EN
let supply_pd = -1
let tail_pd = -1
meas tran supply_pd avg isupply from=60n to=100n
meas tran tail_pd avg ileak from=60n to=100n

* settling, from BIAS_EN at VDD/2 to the last 1% crossing
let en_time = -1
let tail2_time = -1
let pmos_time = -1
let half = mean(v(vdd))/2
meas tran en_time when v(bias_en)=$&half rise=1
let tail2_error = abs(itail2/tail2_final-1)
let pmos_error = abs(ipmos/pmos_final-1)
meas tran tail2_time when tail2_error=0.01 cross=last
meas tran pmos_time when pmos_error=0.01 cross=last

* supply current once settled, IREF excluded
let supply_on = -1
meas tran supply_on avg isupply from=280n to=300n

if tail2_final < 0 | en_time < 0 | tail2_time < 0 | pmos_time < 0 | supply_pd eq -1 | supply_on < 0
  echo "error: a measurement failed"
else
  let settle_ns = (tail2_time-en_time)*1e9
  let settle_vbp_ns = (pmos_time-en_time)*1e9
  let ipd_ua = supply_pd*1e6
  let itail_pd_ua = tail_pd*1e6
  let ion_ua = supply_on*1e6
  let itail2_ma = tail2_final*1e3
  echo "settle_ns = $&settle_ns"
  echo "settle_vbp_ns = $&settle_vbp_ns"
  echo "ipd_ua = $&ipd_ua"
  echo "itail_pd_ua = $&itail_pd_ua"
  echo "ion_ua = $&ion_ua"
  echo "itail2_ma = $&itail2_ma"
end
echo "runs = 1"
.endc
.end
