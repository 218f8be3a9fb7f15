* gm_sweep: Gm1 and Gm2 of the gyrator against their tail currents over the band codes

* the leaf schematic, as the drawn core is one flat cell
.include build/xschem/vco_gyrator.spice

* The tails are ideal sinks scaled as the band DAC scales them, and the tank
* and X nodes are held at the replica level by sources, so each Gm is read as
* a short-circuit current.
.param units1=13 units2=52 level=1.2 drive_tank=1
vdd vdd 0 {vdd}
vtp tp 0 dc {level} ac {0.5*drive_tank}
vtn tn 0 dc {level} ac {-0.5*drive_tank}
vxp xp 0 dc {level} ac {0.5*(1-drive_tank)}
vxn xn 0 dc {level} ac {-0.5*(1-drive_tank)}
vpgx pgx 0 dc {vdd - 0.75}
vpgt pgt 0 dc {vdd - 0.75}
itail1 tail1 0 {units1*25u}
itail2 tail2 0 {units2*25u}

* VBP as vco_bias makes it, a pfet_01v8 8/0.5 diode at one unit's 25 uA
xvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1
ivbp vbp 0 25u

xgyrator vdd 0 tp tn xp xn pgx pgt tail1 tail2 vbp vco_gyrator

.control
set num_threads=1
let codes = 8
let gm1 = vector(codes)
let gm2 = vector(codes)
let tail1_current = vector(codes)
let tail2_current = vector(codes)
let code = 0
while code < codes
  let value1 = 13 + 3 * code
  let value2 = 52 + 9 * code
  alterparam units1 = $&value1
  alterparam units2 = $&value2
  alterparam drive_tank = 1
  reset
  ac lin 1 1e6 1e6
  let gm1[code] = abs(real(i(vxp) - i(vxn))) / 2
  alterparam drive_tank = 0
  reset
  ac lin 1 1e6 1e6
  let gm2[code] = abs(real(i(vtp) - i(vtn))) / 2
  let tail1_current[code] = value1 * 25e-6
  let tail2_current[code] = value2 * 25e-6
  let code = code + 1
end
print tail1_current tail2_current gm1 gm2

* exponents of each Gm against its own tail, and of sqrt(Gm1 Gm2), which frequency follows
let last = codes - 1
let gm1_exponent = ln(gm1[last] / gm1[0]) / ln(tail1_current[last] / tail1_current[0])
let gm2_exponent = ln(gm2[last] / gm2[0]) / ln(tail2_current[last] / tail2_current[0])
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
