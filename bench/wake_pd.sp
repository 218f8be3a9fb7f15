* vco_wake supply current in power-down, sequencer as kit cells, clock running

.include build/logic/vco_wake_gates.spice

vdd vdd 0 {vdd}

vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclk clk_source clk32 1k
vpd pd_source 0 {vdd}
rpd pd_source pd 1k

xwake vdd 0 pd clk32 bias_en clamp buf_en ready vco_wake

* next-stage loads
cbias_en bias_en 0 50f
cclamp clamp 0 50f
cbuf_en buf_en 0 50f
cready ready 0 50f

.control
set num_threads=1
save vdd#branch v(vdd) v(clk32) v(bias_en) v(clamp) v(buf_en) v(ready)
tran 20p 187.5n

* average over exactly four clock periods, after two of settling
let supply = 1
let ipd_ua = -1
meas tran supply avg vdd#branch from=62.5n to=187.5n
if supply eq 1
  echo "error: supply current not measured"
else
  let ipd_ua = -1e6 * supply
end

* outputs must rest at their power-down levels
let wrong_levels = 0
let half = 0.5 * v(vdd)[0]
if vecmax(v(bias_en)) > half
  let wrong_levels = wrong_levels + 1
end
if vecmin(v(clamp)) < half
  let wrong_levels = wrong_levels + 1
end
if vecmax(v(buf_en)) > half
  let wrong_levels = wrong_levels + 1
end
if vecmax(v(ready)) > half
  let wrong_levels = wrong_levels + 1
end

echo "transients = 1"
echo "wrong_levels = $&wrong_levels"
echo "ipd_ua = $&ipd_ua"
.endc

.end
