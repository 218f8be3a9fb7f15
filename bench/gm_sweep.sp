* gm_sweep: Gm1 and Gm2 of the gyrator against their tail currents over the band codes

* the leaf schematic, as the drawn core is one flat cell
.include build/xschem/vco_gyrator.spice

* The tails are ideal sinks scaled as the band DAC scales them, and the tank
* and X nodes are held at the replica level by sources, so each Gm is read as
* a short-circuit current.
.param units=48 level=1.0 drive_tank=1
vdd vdd 0 {vdd}
vtp tp 0 dc {level} ac {0.5*drive_tank}
vtn tn 0 dc {level} ac {-0.5*drive_tank}
vxp xp 0 dc {level} ac {0.5*(1-drive_tank)}
vxn xn 0 dc {level} ac {-0.5*(1-drive_tank)}
vpgx pgx 0 dc {vdd - 0.75}
vpgt pgt 0 dc {vdd - 0.75}
itail1 tail1 0 {units*25u/6}
itail2 tail2 0 {units*25u}
xgyrator vdd 0 tp tn xp xn pgx pgt tail1 tail2 vco_gyrator

.control
set num_threads=1
let codes = 8
let gm1 = vector(codes)
let gm2 = vector(codes)
let tail_current = vector(codes)
let code = 0
while code < codes
  let value = 48 + 12 * code
  alterparam units = $&value
  alterparam drive_tank = 1
  reset
  ac lin 1 1e6 1e6
  let gm1[code] = abs(real(i(vxp) - i(vxn))) / 2
  alterparam drive_tank = 0
  reset
  ac lin 1 1e6 1e6
  let gm2[code] = abs(real(i(vtp) - i(vtn))) / 2
  let tail_current[code] = value * 25e-6
  let code = code + 1
end
print tail_current gm1 gm2

* exponents of Gm and of sqrt(Gm1 Gm2), which frequency follows, against current
let last = codes - 1
let span = ln(tail_current[last] / tail_current[0])
let gm1_exponent = ln(gm1[last] / gm1[0]) / span
let gm2_exponent = ln(gm2[last] / gm2[0]) / span
let frequency_exponent = 0.5 * (gm1_exponent + gm2_exponent)
let gm1_code0 = gm1[0] * 1e6
let gm2_code0 = gm2[0] * 1e3
echo "gm1_code0_us = $&gm1_code0"
echo "gm2_code0_ms = $&gm2_code0"
echo "gm1_exponent = $&gm1_exponent"
echo "gm2_exponent = $&gm2_exponent"
echo "frequency_exponent = $&frequency_exponent"
echo "runs = 16"
.endc
.end
