* gyrator_drive: the gyrator alone, driven from the tank side at 1 GHz

* The tank side is driven differentially through 1 kohm per side and AC
* coupling, with the bias, the band DAC and both common-mode loops in place and
* no negm pair or varactor, so nothing else can hold the swing. The drive is
* set from an AC run and corrected four times, so that the tank reaches
* 0.35 Vpp per side.

* the leaf schematics, as the drawn core is one flat cell
.include build/xschem/vco_gyrator.spice
.include build/xschem/vco_cmfb.spice

.param band0=0 band1=0 band2=0 drive=0

vdd vdd 0 {vdd}
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
* 50 uA sunk at DC: the source's 1 Mohm returns through a DC block
rref iref iref_return 1meg
cref_block iref_return 0 1u
cref iref 0 0.5p
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
ven bias_en 0 {vdd}
vbuf_en buf_en 0 {vdd}

xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias
xdac vdd 0 vbn vbnc bias_en buf_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac
xgyrator vdd 0 tp tn xp xn pgx pgt tail1 tail2 vbp vco_gyrator
xcmfb_tank vdd 0 tp tn cmt pgt pgt vbn vbnc vbp bias_en vco_cmfb
xcmfb_x vdd 0 xp xn cmx pgx pgx vbn vbnc vbp bias_en vco_cmfb
* the negm tail's copy, so the DAC runs as in the macro
vtail3 tail3 tail3_sink 0
rtail3 tail3_sink vdd 100

* drive from a differential source through 1 kohm per side
vdrive_p drive_p 0 dc 0 ac 0.5 sin(0 {drive} 1g)
vdrive_n drive_n 0 dc 0 ac -0.5 sin(0 {-drive} 1g)
rsource_p drive_p coupled_p 1k
rsource_n drive_n coupled_n 1k
ccouple_p coupled_p tp 20p
ccouple_n coupled_n tn 20p

.option rshunt=1e9

.control
set num_threads=1
* results go through shell variables and the const plot, which outlive each analysis
let worst_compression = 0
let worst_headroom = 100
foreach code 0 3 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam band2 = $&bit2
  alterparam drive = 0
  reset

  * tank swing for drive = 0.5, to set the drive for 0.175 V peak per side
  ac lin 1 1g 1g
  let drive_large = 0.0875 / (abs(v(tp) - v(tn)) / 2)
  let drive_small = drive_large / 20
  set drive_large = "$&drive_large"
  set drive_small = "$&drive_small"
  setplot const
  destroy all

  * a small drive for the small-signal Gm1, then the large one, corrected four times
  * for the gyrator's own compression
  let amplitude = $drive_small
  let pass = 0
  while pass < 6
    alterparam drive = $&amplitude
    reset
    save v(tp) v(tn) @m.xgyrator.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgyrator.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgyrator.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgyrator.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
    tran 2p 20n 0 2p
    linearize

    * fundamentals over the last ten periods
    let window = time ge 10n
    let count = mean(window)
    let phase = 2 * pi * 1e9 * time
    let tank = (v(tp) - v(tn)) / 2
    let gm1_out = (@m.xgyrator.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xgyrator.xm2.msky130_fd_pr__nfet_01v8_lvt[id]) / 2
    let gm2_out = (@m.xgyrator.xm3.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xgyrator.xm4.msky130_fd_pr__nfet_01v8_lvt[id]) / 2
    let tank_c = 2 * mean(tank * cos(phase) * window) / count
    let tank_s = 2 * mean(tank * sin(phase) * window) / count
    let out_c = 2 * mean(gm1_out * cos(phase) * window) / count
    let out_s = 2 * mean(gm1_out * sin(phase) * window) / count
    let gm1_value = sqrt(out_c^2 + out_s^2) / sqrt(tank_c^2 + tank_s^2)
    let tank_mvpp = 2e3 * sqrt(tank_c^2 + tank_s^2)
    let gm2_peak_ma = 1e3 * vecmax(abs(gm2_out) * window)
    let gm2_device_ma = 1e3 * vecmax(@m.xgyrator.xm3.msky130_fd_pr__nfet_01v8_lvt[id] * window)
    let tail2_ma = 1e3 * mean((@m.xgyrator.xm3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgyrator.xm4.msky130_fd_pr__nfet_01v8_lvt[id]) * window) / count
    set gm1_value = "$&gm1_value"
    set tank_mvpp = "$&tank_mvpp"
    set gm2_peak_ma = "$&gm2_peak_ma"
    set gm2_device_ma = "$&gm2_device_ma"
    set tail2_ma = "$&tail2_ma"
    echo "pass $&pass: drive $&amplitude V, tank $tank_mvpp mVpp per side"
    setplot const
    destroy all
    * the swing grows faster than the drive, so the corrections are secant steps
    if pass = 0
      let gm1_small = $gm1_value
      let amplitude = $drive_large
    else
      let next = amplitude * 350 / $tank_mvpp
      if pass > 1
        if abs($tank_mvpp - last_tank) > 0.1
          let next = amplitude + (350 - $tank_mvpp) * (amplitude - last_amplitude) / ($tank_mvpp - last_tank)
        end
      end
      let last_amplitude = amplitude
      let last_tank = $tank_mvpp
      let amplitude = next
    end
    let pass = pass + 1
  end

  let compression_pct = 100 * (1 - $gm1_value / gm1_small)
  let headroom = $tail2_ma / $gm2_peak_ma
  let gm1_small_us = 1e6 * gm1_small
  echo "code $code: tank $tank_mvpp mVpp per side, small-signal Gm1 $&gm1_small_us uS, compressed by $&compression_pct %, Gm2 peak $gm2_peak_ma mA per side (device $gm2_device_ma mA) on a tail of $tail2_ma mA"
  if compression_pct > worst_compression
    let worst_compression = compression_pct
  end
  if headroom < worst_headroom
    let worst_headroom = headroom
  end
end
echo "gm1_compression_pct = $&worst_compression"
echo "gm2_tail_over_peak = $&worst_headroom"
echo "runs = 21"
.endc
.end
