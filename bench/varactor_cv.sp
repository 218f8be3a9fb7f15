* varactor_cv: tank-side capacitance of one varactor branch against VTUNE

* the leaf schematics, as the drawn core is one flat cell
.include build/xschem/vco_varactor.spice
.include build/xschem/vco_bias.spice
.param vtune=0.9
vdd vdd 0 {vdd}
vtank tp 0 dc 1.0 ac 1
vtankn tn 0 dc 1.0
vvtune vtune 0 {vtune}

* VB comes from the bias lines, with the reference as in the macro benches
iref vdd iref 50u
xbias vdd 0 iref vdd vbn vbnc vbp vco_bias
xvaractor tp tn vtune 0 vdd vbn vbp vdd vco_varactor

.control
set num_threads=1
let points = 15
let c_ff = vector(points)
let v_tune = vector(points)
let index = 0
while index < points
  let value = 0.2 + 0.1 * index
  alterparam vtune = $&value
  reset
  ac lin 1 1e9 1e9
  let c_ff[index] = -imag(i(vtank))/(2*pi*1e9)*1e15
  let v_tune[index] = value
  let index = index + 1
end
print v_tune c_ff

* span, and the VTUNE where C crosses halfway between its ends
let c_low = c_ff[0]
let c_high = c_ff[points - 1]
let ratio = c_high / c_low
let dip = 0
let index = 1
while index < points
  if c_ff[index] < c_ff[0]
    if (c_ff[0] - c_ff[index]) / c_ff[0] * 100 > dip
      let dip = (c_ff[0] - c_ff[index]) / c_ff[0] * 100
    end
  end
  let index = index + 1
end
let middle = 0.5 * (c_low + c_high)
let edge = -1
let index = 1
while index < points
  if edge < 0
    if c_ff[index] >= middle
      let edge = v_tune[index - 1] + 0.1 * (middle - c_ff[index - 1]) / (c_ff[index] - c_ff[index - 1])
    end
  end
  let index = index + 1
end
echo "c_vtune_low_ff = $&c_low"
echo "c_vtune_high_ff = $&c_high"
echo "cv_ratio = $&ratio"
echo "cv_edge_v = $&edge"
echo "cv_dip_pct = $&dip"
echo "runs = 15"
.endc
.end
