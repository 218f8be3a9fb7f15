buffer_drive: two vco_buffer sides driven from a 1 GHz tank stand-in into the prescaler load
vdd vdd 0 {vdd}
vss vss 0 0
.param enable=1 swing=1

* bias stand-ins
* These are bench-only until vco_bias exists. VBN comes from a wide-swing
* reference and VBNC from a quarter-width diode, each fed 25 uA through 1 Mohm.
ibn vdd vbn 25u
rbn vdd vbn 1meg
xbnc vbn vbnc bnx vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbn bnx vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibc vdd vbnc 25u
rbc vdd vbnc 1meg
xbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* tank stand-in, 0.35 Vpp per side
vtp tp vss dc 0.95 sin(0.95 {0.175*swing} 1g) ac 1
vtn tn vss dc 0.95 sin(0.95 {-0.175*swing} 1g)
rtp tp inp_r 1k
rtn tn inn_r 1k
vmp inp_r inp 0
vmn inn_r inn 0

* BUF_EN
* The DC value holds BUF_EN high for the AC run, and the transient starts low.
ven en_src vss dc {vdd} pwl(0 0 5n 0 5.2n {vdd*enable})
ren en_src buf_en 1k

* buffers, each on its own supply probe
vsp vdd vddp 0
vsn vdd vddn 0
xbufp vddp vss inp outp buf_en vbn vbnc vco_buffer
xbufn vddn vss inn outn buf_en vbn vbnc vco_buffer

* prescaler input estimate
vpre pre vss 0.9
clp outp vss 40f
rlp outp pre 20k
cln outn vss 40f
rln outn pre 20k

.control
set num_threads=1

* operating point and input capacitance
op
let gate_dc_v = v(xbufp.gate)
let src_dc_v = v(xbufp.src)
echo "gate_dc_v = $&gate_dc_v"
echo "src_dc_v = $&src_dc_v"
ac lin 1 1g 1g
let cin_ff = imag(i(vmp)/v(inp))/(2*pi*1e9)*1e15
echo "cin_ff = $&cin_ff"

* enable and drive
tran 5p 45n 0 5p
let od = v(outp)-v(outn)
let id = v(inp)-v(inn)
let vds = v(xbufp.tail)-v(xbufp.mid)
let last = time ge 40n
let vo = vecmax(od*last - 1e3*(1-last)) - vecmin(od*last + 1e3*(1-last))
let vi = vecmax(id*last - 1e3*(1-last)) - vecmin(id*last + 1e3*(1-last))

* Walk 1 ns windows after BUF_EN crosses half supply. The last window that
* misses the final swing by more than 10% sets the enable time.
let enable_ns = 0
let k = 0
while k < 35
  let sel = (time ge 5.1n + k*1n) * (time lt 6.1n + k*1n)
  let swing_k = vecmax(od*sel - 1e3*(1-sel)) - vecmin(od*sel + 1e3*(1-sel))
  if abs(swing_k/vo - 1) > 0.1
    let enable_ns = k + 1
  end
  let k = k + 1
end

let out_vpp_diff_mv = vo*1e3
let out_vpp_side_mv = vo*1e3/2
let gain = vo/vi
let tail_vds_min_mv = vecmin(vds*last + 1e3*(1-last))*1e3
echo "out_vpp_diff_mv = $&out_vpp_diff_mv"
echo "out_vpp_side_mv = $&out_vpp_side_mv"
echo "gain = $&gain"
echo "enable_ns = $&enable_ns"
echo "tail_vds_min_mv = $&tail_vds_min_mv"
let idd = 1e30
meas tran idd avg i(vsp) from=40n to=45n
if idd < 1e29
  let idd_ua = idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "error: supply current not measured"
end

* power-down, BUF_EN low with the bias lines still up
alterparam enable=0
alterparam swing=0
reset
tran 1n 200n
let ipd_p = 1e30
let ipd_n = 1e30
meas tran ipd_p avg i(vsp) from=100n to=200n
meas tran ipd_n avg i(vsn) from=100n to=200n
if ipd_p < 1e29 & ipd_n < 1e29
  let ipd_ua = max(ipd_p, ipd_n)*1e6
  echo "ipd_ua = $&ipd_ua"
else
  echo "error: power-down current not measured"
end
echo "runs = 4"
.endc
.end
