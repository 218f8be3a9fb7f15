clamp_hold: vco_clamp on two 20 kohm tank nodes with a 0.2 mA differential disturbance
vdd vdd 0 {vdd}
vss vss 0 0
.param pd=0

* bias stand-ins
* These are bench-only until vco_bias exists. The unit diodes are fed 25 uA
* through 1 Mohm, and ideal switches stand in for its power-down, which pulls
* VBP to VDD and VBNC to VSS.
ibn vdd vbn 25u
rbn vdd vbn 1meg
xbnc vbn vbnc bnx vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbn bnx vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibc vdd vbnc 25u
rbc vdd vbnc 1meg
xbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ibp vbp vss 25u
rbp vbp vss 1meg
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
vpd pd_ctl vss {pd*vdd}
swbp vdd vbp pd_ctl vss power_down
swbc vbnc vss pd_ctl vss power_down
.model power_down sw vt=0.9 vh=0.1 ron=10 roff=1e12

* tank nodes, 20 kohm each to the common mode
* The AC sources drive P and N in antiphase for the released capacitance.
vcmp cmp vss dc 0.95 ac 1
vcmn cmn vss dc 0.95 ac 1 180
rp cmp p 20k
rn cmn n 20k

* disturbance, +0.2 mA then -0.2 mA
idist n p pwl(0 0 5n 0 6n {0.2m*(1-pd)} 15n {0.2m*(1-pd)} 16n {-0.2m*(1-pd)} 25n {-0.2m*(1-pd)} 26n 0)

* CLAMP, released at 30 ns
* The DC value holds CLAMP low for the AC run, and the transient starts high.
vcl clamp_src vss dc 0 pwl(0 {vdd} 30n {vdd} 30.2n {vdd*pd})
rcl clamp_src clamp 1k

vsc vdd vddc 0
vmp p pc 0
vmn n nc 0
xclamp vddc vss pc nc clamp vbn vbnc vbp vco_clamp

.control
set num_threads=1

* released capacitance per node, differential drive
op
ac lin 1 1g 1g
let cap_p = imag(i(vmp)/v(p))/(2*pi*1e9)*1e15
let cap_n = imag(i(vmn)/v(n))/(2*pi*1e9)*1e15
let cap_ff = max(cap_p, cap_n)
echo "cap_ff = $&cap_ff"

* hold and release
tran 5p 35n 0 5p
let od = v(p)-v(n)
let cm = (v(p)+v(n))/2
let plus = (time ge 13n) * (time le 15n)
let minus = (time ge 23n) * (time le 25n)
let quiet = (time ge 28n) * (time le 30n)
let offset_plus = vecmin(od*plus + 1e3*(1-plus))
let offset_minus = vecmin(od*minus + 1e3*(1-minus))
let offset_nom = vecmin(od*quiet + 1e3*(1-quiet))
let cm_nom = vecmax(cm*quiet - 1e3*(1-quiet))
let offset_mv = min(offset_plus, offset_minus)*1e3
let offset_nom_mv = offset_nom*1e3
let offset_max_mv = vecmax(od*plus - 1e3*(1-plus))*1e3
let cm_shift_mv = (cm_nom - 0.95)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_nom_mv = $&offset_nom_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "cm_shift_mv = $&cm_shift_mv"
let idd = 1e30
meas tran idd avg i(vsc) from=28n to=30n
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
  let release_ns = (released - 30.1n)*1e9
  echo "release_ns = $&release_ns"
else
  echo "error: release not measured"
end

* power-down, CLAMP high with the bias lines off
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
echo "runs = 4"
.endc
.end
