* gate_lead: reset delay against the latest gated edge that PD falling can start, sequencer as kit cells

.include build/logic/vco_wake_gates.spice

* PD's midpoint falls at CLK32's midpoint plus shift_ps
* Whole picoseconds keep every source corner on the time step's grid. Corners a
* fraction of a step apart stopped ngspice on "timestep too small".
.param shift_ps=0

vdd vdd 0 {vdd}

* CLK32 crosses VDD/2 at 2.1 ns + k x 31.25 ns
vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p 15.425n 31.25n)
rclk clk_source clk32 1k
vpd pd_source 0 pwl(0 {vdd} {2n + shift_ps * 1p} {vdd} {2.2n + shift_ps * 1p} 0)
rpd pd_source pd 1k

xwake vdd 0 pd clk32 bias_en clamp buf_en ready vco_wake

cbias_en bias_en 0 50f
cclamp clamp 0 50f
cbuf_en buf_en 0 50f
cready ready 0 50f

.control
set num_threads=1
save v(clk32) v(pd) v(xwake.gclk) v(xwake.rst)

* PD falling 0.6 ns ahead of CLK32 lets its edge through, 0.6 ns after it does not
let early = -600
let late = 600
let failed = 0
foreach end -600 600
  alterparam shift_ps = $end
  reset
  tran 1p 5n 0 10p
  let half = 0.5 * maximum(v(clk32))
  let gate_rise = -1
  meas tran gate_rise when v(xwake.gclk)=$&half rise=1
  if $end < 0 & gate_rise <= 0
    echo "error: no gated edge with PD falling 0.6 ns ahead of CLK32"
    let failed = failed + 1
  end
  if $end > 0 & gate_rise > 0
    echo "error: a gated edge with PD falling 0.6 ns after CLK32"
    let failed = failed + 1
  end
  destroy all
end

* bisect to the picosecond for the last PD fall whose gated edge still comes
let passing = early
let blocked = late
while blocked - passing > 1
  let middle = floor(0.5 * (passing + blocked))
  alterparam shift_ps = $&middle
  reset
  tran 1p 5n 0 10p
  let half = 0.5 * maximum(v(clk32))
  let gate_rise = -1
  meas tran gate_rise when v(xwake.gclk)=$&half rise=1
  if gate_rise > 0
    let passing = middle
  else
    let blocked = middle
  end
  destroy all
end

* PD 50 ps ahead of the boundary, where the latch takes the enable cleanly,
* then 1 ps ahead, where it resolves late; a plain edge one period later
let clean = passing - 50
let lead_ns = -1
let lead_critical_ns = -1
let boundary_ns = -1
let critical_gate_ns = -1
let gate_ns = -1
let reset_ns = -1
foreach end $&clean $&passing
  alterparam shift_ps = $end
  reset
  tran 1p 36n 0 10p
  let half = 0.5 * maximum(v(clk32))
  let clock_rise = -1
  let gate_rise = -1
  let pd_fall = -1
  let reset_fall = -1
  let clock_next = -1
  let gate_next = -1
  meas tran clock_rise when v(clk32)=$&half rise=1
  meas tran gate_rise when v(xwake.gclk)=$&half rise=1
  meas tran pd_fall when v(pd)=$&half fall=1
  meas tran reset_fall when v(xwake.rst)=$&half fall=1
  meas tran clock_next when v(clk32)=$&half rise=2
  meas tran gate_next when v(xwake.gclk)=$&half rise=2
  foreach value clock_rise gate_rise pd_fall reset_fall clock_next gate_next
    if $value <= 0
      echo "error: $value not measured"
      let failed = failed + 1
    end
  end
  if failed eq 0 & $end eq clean
    let lead_ns = 1e9 * (reset_fall - gate_rise)
    let gate_ns = 1e9 * (gate_next - clock_next)
    let reset_ns = 1e9 * (reset_fall - pd_fall)
  end
  if failed eq 0 & $end eq passing
    let lead_critical_ns = 1e9 * (reset_fall - gate_rise)
    let boundary_ns = 1e9 * (clock_rise - pd_fall)
    let critical_gate_ns = 1e9 * (gate_rise - clock_rise)
  end
  destroy all
end

echo "boundary_ns = $&boundary_ns"
echo "gate_ns = $&gate_ns"
echo "critical_gate_ns = $&critical_gate_ns"
echo "reset_ns = $&reset_ns"
echo "lead_ns = $&lead_ns"
echo "lead_critical_ns = $&lead_critical_ns"
.endc

.end
