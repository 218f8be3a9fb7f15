dac_sweep: vco_band_dac tail currents at every band code, tails held at 0.4 V

.param band=0

vdd vdd 0 {vdd}
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
* 50 uA sunk at DC: the source's 1 Mohm returns through a DC block
rref iref iref_return 1meg
cref_block iref_return 0 1u
cref vref_supply iref 0.5p

* BAND is set in power-down, then BIAS_EN rises at 10 ns and BUF_EN at 100 ns
ven en_source 0 pwl(0 0 10n 0 10.2n {vdd})
ren en_source bias_en 1k
vbuf_en buf_en_source 0 pwl(0 0 100n 0 100.2n {vdd})
rbuf_en buf_en_source buf_en 1k
vb0 b0_source 0 {vdd*(band-2*floor(band/2))}
vb1 b1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_source 0 {vdd*floor(band/4)}
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k

xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias
xdac vdd 0 vbn vbnc bias_en buf_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac

vtail1 tail1 0 0.4
vtail2 tail2 0 0.4
vtail3 tail3 0 0.4

.control
set num_threads=1
save vtail1#branch vtail2#branch vtail3#branch
let runs = 0
let code = 0
let tail2_code0 = -1
let tail2_code7 = -1
repeat 8
  alterparam band = $&code
  reset
  tran 0.1n 150n
  let runs = runs + 1
  set c = "$&code"
  foreach t 1 2 3
    let itail = -vtail{$t}#branch*1e6
    let average = -1
    meas tran average avg itail from=130n to=150n
    if average < 0
      echo "error: tail $t at code $c not measured"
    end
    set name = itail{$t}_code{$c}_ua
    echo "$name = $&average"
    if $t = 2
      if code = 0
        let tail2_code0 = average
      end
      if code = 7
        let tail2_code7 = average
      end
    end
  end
  let code = code + 1
end

if tail2_code0 > 0 & tail2_code7 > 0
  let dac_range = tail2_code7/tail2_code0
  echo "dac_range = $&dac_range"
else
  echo "error: dac_range not measured"
end
echo "runs = $&runs"
.endc
.end
