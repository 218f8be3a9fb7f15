* pdcurrent: the macro in power-down with the clock running, every block as transistors

.include spice/vco_top.spice
.include build/logic/vco_wake_gates.spice

* highest code and VTUNE, where the most devices hang off the supply
.param band0=1 band1=1 band2=1 vtune=1.6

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
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk32 1k
vpd pd_source 0 {vdd}
rpd pd_source pd 1k
vprescaler prescaler_bias 0 0.9
cloadp outp 0 40f
rloadp outp prescaler_bias 20k
cloadn outn 0 40f
rloadn outn prescaler_bias 20k
cready ready 0 50f

xdut vdd 0 iref pd clk32 b0 b1 b2 vtune outp outn ready vco_top

.control
set num_threads=1
save vdd#branch v(ready) v(xdut.bias_en)
tran 50p 250n

* four clock periods, after the floating tank and X nodes have had 125 ns to settle
let supply = 1
let ipd_ua = -1
meas tran supply avg vdd#branch from=125n to=250n
if supply eq 1
  echo "error: supply current not measured"
else
  let ipd_ua = -1e6 * supply
end
echo "ipd_ua = $&ipd_ua"
echo "runs = 1"
.endc
.end
