* sequencer wake-up timing, co-simulated sequencer, PD released at two clock phases

.include spice/vco_wake_cosim.spice

vdd vdd 0 {vdd}

* CLK32 crosses VDD/2 at 0.1 ns + k x 31.25 ns
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclk clk_source clk32 1k

* PD falls 0.3 ns after the rising edge at 125.1 ns, rises again at 400 ns and
* falls 0.2 ns before the rising edge at 437.6 ns, so one run sees both phases
vpd pd_source 0 pwl(0 {vdd} 125.3n {vdd} 125.5n 0 400n 0 400.2n {vdd}
+ 437.3n {vdd} 437.5n 0)
rpd pd_source pd 1k

xwake vdd 0 pd clk32 bias_en clamp buf_en ready vco_wake

* next-stage loads
cbias_en bias_en 0 50f
cclamp clamp 0 50f
cbuf_en buf_en 0 50f
cready ready 0 50f

.control
set num_threads=1
save v(vdd) v(pd) v(clk32) v(bias_en) v(clamp) v(buf_en) v(ready)
tran 20p 680n

let half = 0.5 * v(vdd)[0]

* power-down levels just before each release
let wrong_levels = 0
foreach time 120n 430n
  meas tran bias_en_pd find v(bias_en) at=$time
  meas tran clamp_pd find v(clamp) at=$time
  meas tran buf_en_pd find v(buf_en) at=$time
  meas tran ready_pd find v(ready) at=$time
  if bias_en_pd > half | clamp_pd < half | buf_en_pd > half | ready_pd > half
    let wrong_levels = wrong_levels + 1
  end
end

* delays from PD falling, -1 where an edge is missing
let start_1 = 0
let start_2 = 400n
foreach phase 1 2
  let bias_en_$phase = -1
  let clamp_$phase = -1
  let buf_en_$phase = -1
  let ready_$phase = -1
  let start = start_$phase
  meas tran bias_en_$phase trig v(pd) val=$&half td=$&start fall=1 targ v(bias_en) val=$&half td=$&start rise=1
  meas tran clamp_$phase trig v(pd) val=$&half td=$&start fall=1 targ v(clamp) val=$&half td=$&start fall=1
  meas tran buf_en_$phase trig v(pd) val=$&half td=$&start fall=1 targ v(buf_en) val=$&half td=$&start rise=1
  meas tran ready_$phase trig v(pd) val=$&half td=$&start fall=1 targ v(ready) val=$&half td=$&start rise=1
end

* later phase taken
let bias_en_ns = 1e9 * bias_en_1
if bias_en_2 > bias_en_1
  let bias_en_ns = 1e9 * bias_en_2
end
let clamp_ns = 1e9 * clamp_1
if clamp_2 > clamp_1
  let clamp_ns = 1e9 * clamp_2
end
let buf_en_ns = 1e9 * buf_en_1
if buf_en_2 > buf_en_1
  let buf_en_ns = 1e9 * buf_en_2
end
let ready_ns = 1e9 * ready_1
if ready_2 > ready_1
  let ready_ns = 1e9 * ready_2
end

* a missing edge voids every figure
let missing = 0
foreach delay bias_en_1 bias_en_2 clamp_1 clamp_2 buf_en_1 buf_en_2 ready_1 ready_2
  if $delay <= 0
    echo "error: no edge for $delay"
    let missing = missing + 1
  end
end
if missing > 0
  let bias_en_ns = -1
  let clamp_ns = -1
  let buf_en_ns = -1
  let ready_ns = -1
end

let ready_after_edge_ns = 1e9 * ready_1
let ready_before_edge_ns = 1e9 * ready_2
if missing > 0
  let ready_after_edge_ns = -1
  let ready_before_edge_ns = -1
end

echo "transients = 1"
echo "wrong_levels = $&wrong_levels"
echo "ready_after_edge_ns = $&ready_after_edge_ns"
echo "ready_before_edge_ns = $&ready_before_edge_ns"
echo "bias_en_ns = $&bias_en_ns"
echo "clamp_ns = $&clamp_ns"
echo "buf_en_ns = $&buf_en_ns"
echo "ready_ns = $&ready_ns"
.endc

.end
