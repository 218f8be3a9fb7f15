* gm_sweep: Gm1 and Gm2 of the gyrator against their tail currents, over the band codes

* The tails are ideal sinks here, scaled as the band DAC scales them, and the
* tank and X nodes are held at the common-mode loop's level by sources.
.param units=12 level=1.0
vdd vdd 0 {vdd}
vtp tp 0 dc {level} ac 0.5
vtn tn 0 dc {level} ac -0.5
vxp xp 0 dc {level}
vxn xn 0 dc {level}
vpgate pgate 0 dc {vdd - 0.7}
vcms cms 0 dc {level}
itail1 tail1 0 {units*25u*2/12}
itail2 tail2 0 {units*25u}
xgyrator vdd 0 tp tn xp xn pgate cms tail1 tail2 vco_gyrator

.control
set num_threads=1
let codes = 8
let gm1 = vector(codes)
let gm2 = vector(codes)
let current = vector(codes)
let code = 0
while code < codes
  let value = 48 + 12 * code
  alterparam units = $&value
  reset
  ac lin 1 1e6 1e6
  * Gm1: differential current into X for 1 V differential at the tank
  let gm1[code] = abs(real(i(vxp) - i(vxn)))/2
  let current[code] = value * 25e-6
  let code = code + 1
end
print current gm1
let exponent = ln(gm1[codes - 1]/gm1[0]) / ln(current[codes - 1]/current[0])
echo "gm1_code0_us = $&gm1[0]"
echo "gm1_exponent = $&exponent"
.endc
.end
