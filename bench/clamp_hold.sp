clamp_hold: vco_clamp on two 20 kohm X nodes at the X replica level, disturbed by half the Gm1 tail at code 7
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
.param xtie=0.95

* reference current, fed apart from VDD
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
rref vref_supply iref 1meg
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

xbias vdd vss iref bias_en vbn vbnc vbp vco_bias
xdac vdd vss vbn vbnc bias_en clamp b0 b1 b2 tail1 tail2 tail3 vco_band_dac

* tails held at 0.6 V, where every code gives its full current
vtail1 tail1 vss 0.6
vtail2 tail2 vss 0.6
vtail3 tail3 vss 0.6

* X common-mode amplifier, here only for its replica level (sense inputs held there)
vsense sense vss {xlevel}
xcmfb vdd vss sense sense sense_mid amplifier_out amplifier_out vbn vbnc vbp bias_en vco_cmfb

* X nodes, 20 kohm each to a level set so that their common mode sits at the
* replica level while clamped, as the X loop would hold it. The clamp's source
* and sink differ by tens of uA, which would otherwise move it by 0.1 to 0.3 V.
* The AC sources drive P and N in antiphase for the released capacitance.
vcmp cmp vss dc {xtie} ac 1
vcmn cmn vss dc {xtie} ac 1 180
rp cmp p 20k
rn cmn n 20k

* disturbance, +idisturb then -idisturb
idist n p pwl(0 0 105n 0 106n {idisturb*(1-pd)} 115n {idisturb*(1-pd)} 116n {-idisturb*(1-pd)} 125n {-idisturb*(1-pd)} 126n 0)

vsc vdd vddc 0
vmp p pc 0
vmn n nc 0
xclamp vddc vss pc nc clamp vbn vbnc vbp vco_clamp

.control
set num_threads=1
save vtail1#branch v(xcmfb.ref) v(p) v(n) i(vsc) i(vmp) i(vmn)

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
set replica_level = "$&replica"
alterparam idisturb = $&half_tail1
alterparam xlevel = $&replica
alterparam xtie = $&replica
reset

* tie level that puts the clamped common mode on the replica level, in three steps
set tie_level = "$replica_level"
repeat 3
  tran 10p 135n 0 10p
  let cm = (v(p)+v(n))/2
  let quiet = (time ge 128n) * (time le 130n)
  let cm_clamped = vecmax(cm*quiet - 1e3*(1-quiet))
  let tie = $tie_level + $replica_level - cm_clamped
  if tie > 2 | tie < 0
    echo "error: no tie level for the replica common mode"
    quit 1
  end
  set tie_level = "$&tie"
  alterparam xtie = $&tie
  reset
end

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
let idd = 1e30
meas tran idd avg i(vsc) from=128n to=130n
if idd < 1e29
  let idd_ua = idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "error: supply current not measured"
end

* Release is timed from the CLAMP edge's midpoint until P - N has fallen
* below a tenth of its undisturbed clamped value for good.
let threshold = 0.1*offset_nom
let released = 1e30
meas tran released when od=$&threshold fall=last
if released < 1e29
  let release_ns = (released - 130.1n)*1e9
  echo "release_ns = $&release_ns"
else
  echo "error: release not measured"
end

* power-down, CLAMP high with the bias off and X tied at the replica level
alterparam pd=1
alterparam xtie = $replica_level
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
echo "runs = 7"
.endc
.end
