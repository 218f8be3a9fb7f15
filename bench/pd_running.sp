* pd_running: power-down entered from the running macro at code 7, mid-VTUNE

.include spice/vco_core.spice
.include spice/vco_top.spice
.include build/logic/vco_wake_gates.spice

.param band0=1 band1=1 band2=1 vtune=0.9

vdd vdd 0 {vdd}

* IREF flows on in power-down from its own supply, so it never counts here
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
* 50 uA sunk at DC: the source's 1 Mohm returns through a DC block
rref iref iref_return 1meg
cref_block iref_return 0 1u
cref iref 0 0.5p

vb0 b0_source 0 {band0*vdd}
vb1 b1_source 0 {band1*vdd}
vb2 b2_source 0 {band2*vdd}
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k
vvtune vtune_source 0 {vtune}
rvtune vtune_source vtune 10k
cvtune vtune 0 2p
* Every source corner must lie on a multiple of the 10 ps step, hence the
* 15.43 ns high time. After a breakpoint ngspice steps 1, 2, 4 and 8 ps and
* then 10 ps, so a quiet circuit never lands on a later corner. With 15.425 ns
* a time point landed exactly on a falling clock corner, and once the logic
* was awake the step after it collapsed to "timestep too small".
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.43n 31.25n)
rclock clock_source clk32 1k

* PD falls just after clock edge 1, READY follows at about 220 ns, and PD
* rises again at 260 ns, 40 ns after READY and off any clock edge
vpd pd_source 0 pwl(0 {vdd} 31.55n {vdd} 31.75n 0 260n 0 260.2n {vdd})
rpd pd_source pd 1k

vprescaler prescaler_bias 0 0.9
cloadp outp 0 40f
rloadp outp prescaler_bias 20k
cloadn outn 0 40f
rloadn outn prescaler_bias 20k
cready ready 0 50f

xdut vdd 0 iref pd clk32 b0 b1 b2 vtune outp outn ready vco_top

* Clock edges after PD falls stop the transient on a source's current at the
* default abstol (PD's at tt, VDD's at ss_hot). A 1 Gohm rshunt also passes,
* but its 1.7 uA of node currents would swamp the figure, so the current
* tolerance is eased to 1 nA instead, well below the microamps judged here.
.option abstol=1e-9

.control
set num_threads=1
save vdd#branch v(vdd) v(outp) v(outn) v(ready) v(pd)
tran 10p 416.25n 0 10p

* PD rising edge
let pd_rise = 1
let vhalf = 0.5 * v(vdd)[0]
meas tran pd_rise when v(pd)=vhalf rise=1
if pd_rise eq 1
  echo "error: PD never rose"
  quit 1
end

* the macro must be awake and swinging when PD rises
let ready_high = 0
meas tran ready_high find v(ready) at=$&pd_rise
let diff = v(outp) - v(outn)
let before = 1
meas tran before pp diff from=240n to=$&pd_rise
if before eq 1
  echo "error: swing before PD not measured"
  quit 1
end
let swing_before_mvpp = 1e3 * before

* supply current over one clock period, from four periods after PD rises
let start = pd_rise + 125n
let stop = start + 31.25n
let supply = 1
meas tran supply avg vdd#branch from=$&start to=$&stop
if supply eq 1
  echo "error: supply current not measured"
  quit 1
end
let ipd_ua = -1e6 * supply

* outputs at their power-down levels in that window: READY low, OUTP and
* OUTN still and back at the prescaler's 0.9 V through the coupling capacitors
let ready_max = 1
meas tran ready_max max v(ready) from=$&start to=$&stop
let outp_max = 1
let outp_min = 1
let outn_max = 1
let outn_min = 1
meas tran outp_max max v(outp) from=$&start to=$&stop
meas tran outp_min min v(outp) from=$&start to=$&stop
meas tran outn_max max v(outn) from=$&start to=$&stop
meas tran outn_min min v(outn) from=$&start to=$&stop
let wrong_levels = 0
if ready_high < vhalf
  let wrong_levels = wrong_levels + 1
  echo "READY was low when PD rose"
end
if swing_before_mvpp < 100
  let wrong_levels = wrong_levels + 1
  echo "the output was not swinging when PD rose"
end
if ready_max > 0.1 * v(vdd)[0]
  let wrong_levels = wrong_levels + 1
  echo "READY not low after power-down"
end
if abs(outp_max - 0.9) > 0.02 or abs(outp_min - 0.9) > 0.02
  let wrong_levels = wrong_levels + 1
  echo "OUTP not at 0.9 V after power-down"
end
if abs(outn_max - 0.9) > 0.02 or abs(outn_min - 0.9) > 0.02
  let wrong_levels = wrong_levels + 1
  echo "OUTN not at 0.9 V after power-down"
end

let pd_rise_ns = 1e9 * pd_rise
let outp_mv = 1e3 * outp_max
let outn_mv = 1e3 * outn_max
echo "pd_rise_ns = $&pd_rise_ns"
echo "swing_before_mvpp = $&swing_before_mvpp"
echo "outp_mv = $&outp_mv"
echo "outn_mv = $&outn_mv"
echo "wrong_levels = $&wrong_levels"
echo "ipd_ua = $&ipd_ua"
echo "runs = 1"
.endc
.end
