clamp_hold: vco_clamp on two X nodes with copies of the X loads at the X replica level, disturbed by half the Gm1 tail at code 7
* vco_cmfb from its leaf schematic for the X replica level, as the drawn core is one flat cell
.include build/xschem/vco_cmfb.spice
vdd vdd 0 {vdd}
vss vss 0 0
.param pd=0
.param acrun=0
.param band=7

* Both are measured in the first run below and set before the others: half the
* TAIL1 current at code 7 (the latched Gm1 pair steers all of it to one X node),
* and the replica level of vco_cmfb, where the X loop holds the X nodes.
.param idisturb=0.25m
.param xlevel=0.95
.param xgate=0.5

* reference current, fed apart from VDD
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
* 50 uA sunk at DC: the source's 1 Mohm returns through a DC block
rref iref iref_return 1meg
cref_block iref_return 0 1u
cref vref_supply iref 0.5p

* BIAS_EN rises at 10 ns, and stays low in power-down and in the AC run
ven en_source vss pwl(0 0 10n 0 10.2n {vdd*(1-pd)*(1-acrun)})
ren en_source bias_en 1k

* band code 7
vb0 b0_source vss {vdd*(band-2*floor(band/2))}
vb1 b1_source vss {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_source vss {vdd*floor(band/4)}
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k

* CLAMP falls at 130 ns, stays high in power-down, and is low in the AC run
vcl clamp_src vss pwl(0 {vdd*(1-acrun)} 130n {vdd*(1-acrun)} 130.2n {vdd*pd})
rcl clamp_src clamp 1k

* the band DAC sees BUF_EN low, as through the clamped part of the wake-up
vdac_buf_en dac_buf_en vss 0

xbias vdd vss iref bias_en vbn vbnc vbp vco_bias
xdac vdd vss vbn vbnc bias_en dac_buf_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac

* tails held at 0.6 V, where every code gives its full current
vtail1 tail1 vss 0.6
vtail2 tail2 vss 0.6
vtail3 tail3 vss 0.6

* X common-mode amplifier, here only for its replica level (sense inputs held there)
vsense sense vss {xlevel}
xcmfb vdd vss sense sense sense_mid amplifier_out amplifier_out vbn vbnc vbp bias_en vco_cmfb

* X nodes, 20 kohm each to the replica level. The AC sources drive P and N in
* antiphase for the released capacitance.
vcmp cmp vss dc {xlevel} ac 1
vcmn cmn vss dc {xlevel} ac 1 180
rp cmp p 20k
rn cmn n 20k

* X loads as drawn in vco_gyrator, on a gate level searched below so that the
* clamped common mode sits at the replica level, as the X loop would hold it.
* The clamp's sinks draw their whole current through these loads.
vxgate xgate vss {xgate*(1-pd)*(1-acrun) + vdd*max(pd, acrun)}
vsl vdd vddl 0
xloadp p xgate vddl vddl sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xloadn n xgate vddl vddl sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* latched Gm1 pair: the whole tail into N (along the offset), then into P
* (against it), and half into each node before and after
igm1p p vss pwl(0 {idisturb*(1-pd)*(1-acrun)} 105n {idisturb*(1-pd)*(1-acrun)} 106n 0 115n 0 116n {2*idisturb*(1-pd)*(1-acrun)} 125n {2*idisturb*(1-pd)*(1-acrun)} 126n {idisturb*(1-pd)*(1-acrun)})
igm1n n vss pwl(0 {idisturb*(1-pd)*(1-acrun)} 105n {idisturb*(1-pd)*(1-acrun)} 106n {2*idisturb*(1-pd)*(1-acrun)} 115n {2*idisturb*(1-pd)*(1-acrun)} 116n 0 125n 0 126n {idisturb*(1-pd)*(1-acrun)})

vsc vdd vddc 0
vmp p pc 0
vmn n nc 0
xclamp vddc vss pc nc clamp vbn vbnc vbp vco_clamp

.control
set num_threads=1
save vtail1#branch v(xcmfb.ref) v(vdd) v(p) v(n) i(vsc) i(vmp) i(vmn) i(vsl)

* TAIL1 at code 7 and the replica level, once the bias has settled
tran 0.1n 100n
let itail1 = -vtail1#branch
let tail1_average = -1
meas tran tail1_average avg itail1 from=80n to=100n
let replica = -1
meas tran replica avg v(xcmfb.ref) from=80n to=100n
if tail1_average < 0 | replica < 0
  echo "error: TAIL1 or the replica level not measured"
  quit 1
end
let half_tail1 = tail1_average/2
let itail1_ua = tail1_average*1e6
let idisturb_ua = half_tail1*1e6
let x_level_v = replica
echo "itail1_ua = $&itail1_ua"
echo "idisturb_ua = $&idisturb_ua"
echo "x_level_v = $&x_level_v"
let supply = -1
meas tran supply avg v(vdd) from=80n to=100n
if supply < 0
  echo "error: supply not measured"
  quit 1
end
set replica_level = "$&replica"
set supply_level = "$&supply"
alterparam idisturb = $&half_tail1
alterparam xlevel = $&replica
reset

* load gate that puts the clamped common mode on the replica level, by bisection
set gate_low = 0
set gate_high = "$supply_level"
repeat 16
  let gate = ($gate_low + $gate_high)/2
  set gate_now = "$&gate"
  alterparam xgate = $gate_now
  reset
  tran 0.1n 100n
  let cm_search = (v(p)+v(n))/2
  let cm_clamped = 1e30
  meas tran cm_clamped avg cm_search from=95n to=100n
  if cm_clamped > 1e29
    echo "error: clamped common mode not measured"
    quit 1
  end
  if cm_clamped > $replica_level
    set gate_low = "$gate_now"
  else
    set gate_high = "$gate_now"
  end
end
let gate = ($gate_low + $gate_high)/2
if gate < 0.01 | gate > $supply_level - 0.01
  echo "error: no load gate level for the replica common mode"
  quit 1
end
let xgate_v = gate
echo "xgate_v = $&xgate_v"
alterparam xgate = $&gate
reset

* released capacitance per node, differential drive, bias off so that the
* operating point has no latch to settle
alterparam acrun=1
reset
op
ac lin 1 1g 1g
let cap_p = imag(i(vmp)/v(p))/(2*pi*1e9)*1e15
let cap_n = imag(i(vmn)/v(n))/(2*pi*1e9)*1e15
let cap_ff = max(cap_p, cap_n)
echo "cap_ff = $&cap_ff"
alterparam acrun=0
reset

* hold and release
tran 10p 135n 0 10p
let od = v(p)-v(n)
let cm = (v(p)+v(n))/2
let plus = (time ge 113n) * (time le 115n)
let minus = (time ge 123n) * (time le 125n)
let quiet = (time ge 128n) * (time le 130n)
let offset_plus = vecmin(od*plus + 1e3*(1-plus))
let offset_minus = vecmin(od*minus + 1e3*(1-minus))
let offset_nom = vecmin(od*quiet + 1e3*(1-quiet))
let cm_nom = vecmax(cm*quiet - 1e3*(1-quiet))
let offset_mv = min(offset_plus, offset_minus)*1e3
let offset_nom_mv = offset_nom*1e3
let offset_max_mv = vecmax(od*plus - 1e3*(1-plus))*1e3
let cm_shift_mv = (cm_nom - $replica_level)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_nom_mv = $&offset_nom_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "cm_shift_mv = $&cm_shift_mv"
let iload = 1e30
meas tran iload avg i(vsl) from=128n to=130n
if iload < 1e29
  let iload_ua = iload*1e6
  echo "iload_ua = $&iload_ua"
else
  echo "error: load current not measured"
end
let idd = 1e30
meas tran idd avg i(vsc) from=128n to=130n
if idd < 1e29
  let idd_ua = idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "error: supply current not measured"
end

* Release is timed from the start of the CLAMP edge until P - N has fallen
* below a tenth of its undisturbed clamped value for good. The sink lets go
* within the 0.2 ns edge, so the edge's midpoint would give a negative time.
let threshold = 0.1*offset_nom
let released = 1e30
meas tran released when od=$&threshold fall=last
if released < 1e29
  let release_ns = (released - 130n)*1e9
  echo "release_ns = $&release_ns"
else
  echo "error: release not measured"
end

* power-down, CLAMP high with the bias and the loads off and X tied at the replica level
alterparam pd=1
reset
tran 1n 200n
let ipd = 1e30
meas tran ipd avg i(vsc) from=100n to=200n
if ipd < 1e29
  let ipd_ua = ipd*1e6
  echo "ipd_ua = $&ipd_ua"
else
  echo "error: power-down current not measured"
end
echo "runs = 21"
.endc
.end
