* cmloop: loop gain of both common-mode loops (1 tank, 2 X nodes), each broken at its driven gates

* The core is built here from its leaf cells, as vco_core does, but with the
* amplifier outputs apart from the gates that they drive. Middlebrook's
* voltage and current injections at that point give the loop gain with both
* sides loaded as in the macro.
.include spice/vco_top.spice

.subckt core_broken VDD VSS TP TN XP XN VTUNE TAIL1 TAIL2 TAIL3 VBN VBNC VBP BIAS_EN
xgyrator VDD VSS TP TN XP XN PGX PGT TAIL1 TAIL2 vco_gyrator
xnegm TP TN TAIL3 VSS vco_negm
xvaractor TP TN VTUNE VSS vco_varactor
xcmfb_tank VDD VSS TP TN CMT AOUT_1 PGT VBN VBNC VBP BIAS_EN vco_cmfb
xcmfb_x VDD VSS XP XN CMX AOUT_2 PGX VBN VBNC VBP BIAS_EN vco_cmfb
vinject_1 PGT AOUT_1 dc 0 ac {inject_voltage*tank_loop}
iinject_1 0 PGT dc 0 ac {inject_current*tank_loop}
vinject_2 PGX AOUT_2 dc 0 ac {inject_voltage*(1-tank_loop)}
iinject_2 0 PGX dc 0 ac {inject_current*(1-tank_loop)}
.ends core_broken

.param band0=0 band1=0 band2=0 vtune=0.9 inject_voltage=1 inject_current=0 tank_loop=1

vdd vdd 0 {vdd}
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
rref vref_supply iref 1meg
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
ven en_source 0 {vdd}
rbias_en en_source bias_en 1k
rbuf_en en_source buf_en 1k
vclamp clamp 0 0
vprescaler prescaler_bias 0 0.9
cloadp outp 0 40f
rloadp outp prescaler_bias 20k
cloadn outn 0 40f
rloadn outn prescaler_bias 20k

* vco_analog with the broken core
xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias
xdac vdd 0 vbn vbnc bias_en clamp b0 b1 b2 tail1 tail2 tail3 vco_band_dac
xcore vdd 0 tp tn xp xn vtune tail1 tail2 tail3 vbn vbnc vbp bias_en core_broken
xclamp vdd 0 xp xn clamp vbn vbnc vbp vco_clamp
xbufferp vdd 0 tp outp buf_en vbn vbnc vco_buffer
xbuffern vdd 0 tn outn buf_en vbn vbnc vco_buffer
cwire_tp tp 0 20f
cwire_tn tn 0 20f
cwire_xp xp 0 10f
cwire_xn xn 0 10f
cwire_tail1 tail1 0 15f
cwire_tail2 tail2 0 30f
cwire_tail3 tail3 0 15f
cwire_vbn vbn 0 40f
cwire_vbnc vbnc 0 40f
cwire_vbp vbp 0 40f

* A 1 Gohm shunt on every node lets the operating point converge without
* ngspice's transient fallback, and changes the loop gain by nothing visible.
.option rshunt=1e9

* The oscillator's balanced operating point is unstable, so Newton is started
* next to it. Left alone, the transient fallback starts the oscillation and
* takes minutes.
.nodeset v(tp)=1.0 v(tn)=1.0 v(xp)=1.0 v(xn)=1.0

.control
set num_threads=1
let margin_min = 1000
let gain_min = 1000
foreach loop 1 2
  if $loop = 1
    alterparam tank_loop=1
    set label = tank
  else
    alterparam tank_loop=0
    set label = xnode
  end
  foreach code 0 3 7
    if $code = 0
      alterparam band0=0
      alterparam band1=0
      alterparam band2=0
    end
    if $code = 3
      alterparam band0=1
      alterparam band1=1
      alterparam band2=0
    end
    if $code = 7
      alterparam band0=1
      alterparam band1=1
      alterparam band2=1
    end

    * voltage injection
    alterparam inject_voltage=1
    alterparam inject_current=0
    reset
    ac dec 20 1e4 1e11
    if $loop = 1
      let tv = -v(xcore.aout_1)/v(xcore.pgt)
    else
      let tv = -v(xcore.aout_2)/v(xcore.pgx)
    end
    set voltage_plot = $curplot

    * current injection
    alterparam inject_voltage=0
    alterparam inject_current=1
    reset
    ac dec 20 1e4 1e11
    let ti = i(v.xcore.vinject_$loop)/(1 - i(v.xcore.vinject_$loop))
    let tv = {$voltage_plot}.tv
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)
    meas ac dc_gain_db find loop_db at=1e4
    meas ac ugb when loop_db=0
    meas ac phase_at_ugb find loop_phase at=ugb
    let margin = 180 + phase_at_ugb
    let ugb_mhz = ugb/1e6
    echo "phase_margin_deg_$label$code = $&margin"
    echo "ugb_mhz_$label$code = $&ugb_mhz"
    echo "dc_gain_db_$label$code = $&dc_gain_db"
    if margin < margin_min
      let margin_min = margin
    end
    if dc_gain_db < gain_min
      let gain_min = dc_gain_db
    end
  end
end
echo "phase_margin_deg = $&margin_min"
echo "dc_gain_db = $&gain_min"
echo "runs = 12"
.endc
.end
