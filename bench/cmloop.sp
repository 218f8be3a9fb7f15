* cmloop: loop gain of both common-mode loops (1 tank, 2 X nodes), each broken at its driven gates

* vco_core brings each amplifier's output and the gates that it drives out
* apart. Middlebrook's voltage and current injections between them give the
* loop gain with both sides loaded as in the macro.

.param band0=0 band1=0 band2=0 vtune=0.9 inject_voltage=1 inject_current=0 tank_loop=1

vdd vdd 0 {vdd}
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
* 50 uA sunk at DC: the source's 1 Mohm returns through a DC block
rref iref iref_return 1meg
cref_block iref_return 0 1u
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
xdac vdd 0 vbn vbnc bias_en buf_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac
xcore vdd 0 tp tn xp xn vtune tail1 tail2 tail3 vbn vbnc vbp bias_en aout_t pgt aout_x pgx vco_core
vinject_1 pgt aout_t dc 0 ac {inject_voltage*tank_loop}
iinject_1 0 pgt dc 0 ac {inject_current*tank_loop}
vinject_2 pgx aout_x dc 0 ac {inject_voltage*(1-tank_loop)}
iinject_2 0 pgx dc 0 ac {inject_current*(1-tank_loop)}
xclamp vdd 0 xp xn clamp vbn vbnc vbp vco_clamp
xbufferp vdd 0 tp outp buf_en vbn vbnc vco_buffer
xbuffern vdd 0 tn outn buf_en vbn vbnc vco_buffer
cwire_vbn vbn 0 40f
cwire_vbnc vbnc 0 40f
cwire_vbp vbp 0 40f

* The damping resistor carries no common-mode current, so it leaves both loops
* as they are, but it kills the differential negative resistance. The balanced
* point is then the only one, and no latched state can take the operating point.
rdamp tp tn 100

* Newton alone finds every operating point here. Stepping and the transient
* fallback behind it are switched off after each reset, which drops the optran
* setting. That fallback started the oscillation and left the DAC's 2 us gate
* filter unsettled. A point that does not converge now stops its analysis with
* an error, and the bench prints no margin.
* Newton must start near the balanced point, so the nodesets follow VDD and the
* band code, at the levels of the extracted core at tt, ss and ff.
.param code_weight={(band0+2*band1+4*band2)/7}

* bias cell: wake-up logic at its awake rails, then its analog nodes
.nodeset v(xbias.detect)={vdd-0.12} v(xbias.charging_n)={vdd} v(xbias.charging_stack)={vdd}
+ v(xbias.en_buf)={vdd} v(xbias.vbp_wake)={vdd} v(xbias.wake_gate)={vdd} v(xbias.wake_n)={vdd}
+ v(xbias.wake_n_stack)={vdd} v(xbias.charging)=0 v(xbias.en_n)=0 v(xbias.hold)=0
+ v(xbias.hold_stack)=0 v(xbias.vbnc_wake)=0 v(xbias.wake)=0 v(xbias.wake_timer)=0
+ v(xbias.timer_sink)=0 v(xbias.reservoir)=0 v(xbias.vbp_wake_low)=0 v(xbias.wake_mirror)=0
+ v(xbias.wake_bottom)=0 v(xbias.wake_source)=0
.nodeset v(xbias.detect_sink)={vdd-0.86} v(xbias.keep_gate)={vdd-1.19} v(xbias.keep_mirror)={vdd-1.2}
+ v(xbias.sense_gate)={vdd-1.16} v(xbias.vbp_wake_mid)={vdd-1.18} v(xbias.in_drain)=0.2
+ v(xbias.in_mid)=0.2 v(xbias.keep_bottom)=0.19 v(xbias.keep_source)=0.2 v(xbias.sense_bottom)=0.17
+ v(xbias.sense_source)=0.18 v(xbias.vbp_low)=0.2 v(xbias.vbp_mid)=0.2

* band DAC: switch logic and unit nodes follow the band bits
.nodeset v(xdac.join_timer)=0 v(xdac.joined)={vdd} v(xdac.joined_n)=0 v(xdac.seal_timer)=0
+ v(xdac.sealed)={vdd} v(xdac.sealed_n)=0 v(xdac.on_base)={vdd} v(xdac.en_n)=0
+ v(xdac.bit0_n)={vdd*(1-band0)} v(xdac.bit1_n)={vdd*(1-band1)} v(xdac.bit2_n)={vdd*(1-band2)}
+ v(xdac.on_bit0)={vdd*band0} v(xdac.on_bit1)={vdd*band1} v(xdac.on_bit2)={vdd*band2}
+ v(xdac.bit0_n_stack)=0 v(xdac.bit1_n_stack)=0 v(xdac.bit2_n_stack)=0
+ v(xdac.vbn_filtered)=0.78 v(xdac.xrfilter.rb)=0.78 v(xdac.mirror_gate)=0.78 v(xdac.preset)=0.78
+ v(xdac.tail1_base_low)=0.19 v(xdac.tail2_base_low)=0.19 v(xdac.tail3_base_low)=0.18
+ v(xdac.tail1_base_mid)=0.19 v(xdac.tail2_base_mid)=0.19 v(xdac.tail3_base_mid)=0.19
+ v(xdac.tail1_bit0_low)={0.18*band0} v(xdac.tail2_bit0_low)={0.18*band0} v(xdac.tail3_bit0_low)={0.18*band0}
+ v(xdac.tail1_bit1_low)={0.18*band1} v(xdac.tail2_bit1_low)={0.18*band1} v(xdac.tail3_bit1_low)={0.18*band1}
+ v(xdac.tail1_bit2_low)={0.18*band2} v(xdac.tail2_bit2_low)={0.18*band2} v(xdac.tail3_bit2_low)={0.18*band2}
+ v(xdac.tail1_bit0_mid)={0.39-0.2*band0} v(xdac.tail2_bit0_mid)={0.38-0.19*band0} v(xdac.tail3_bit0_mid)={0.34-0.15*band0}
+ v(xdac.tail1_bit1_mid)={0.39-0.2*band1} v(xdac.tail2_bit1_mid)={0.38-0.19*band1} v(xdac.tail3_bit1_mid)={0.34-0.15*band1}
+ v(xdac.tail1_bit2_mid)={0.39-0.2*band2} v(xdac.tail2_bit2_mid)={0.38-0.19*band2} v(xdac.tail3_bit2_mid)={0.34-0.15*band2}
+ v(xdac.on_top)={vdd*band0*band1*band2} v(xdac.top_n)={vdd*(1-band0*band1*band2)}
+ v(xdac.top_n_stack_a)=0 v(xdac.top_n_stack_b)=0 v(xdac.join_timer_sink)=0 v(xdac.seal_timer_sink)=0
+ v(xdac.tail1_top_low)={0.18*band0*band1*band2} v(xdac.tail2_top_low)={0.18*band0*band1*band2}
+ v(xdac.tail1_top_mid)={0.39-0.2*band0*band1*band2} v(xdac.tail2_top_mid)={0.38-0.19*band0*band1*band2}

* tank, X, bias lines and tails at the balanced point
.param tank_level={1.22-0.01*code_weight+min(0,0.3*(vdd-1.8))}
.nodeset v(tp)={tank_level} v(tn)={tank_level} v(xp)={tank_level} v(xn)={tank_level}
+ v(xcore.cmt)={tank_level} v(xcore.cmx)={tank_level}
+ v(pgt)={1.19+1.65*(vdd-1.8)-0.12*code_weight} v(aout_t)={1.19+1.65*(vdd-1.8)-0.12*code_weight}
+ v(pgx)={1.15+1.7*(vdd-1.8)-0.2*code_weight} v(aout_x)={1.15+1.7*(vdd-1.8)-0.2*code_weight}
+ v(vbn)=0.78 v(vbnc)=1.02 v(vbp)={vdd-1.18}
+ v(tail1)={0.79-0.08*code_weight+min(0.22*(vdd-1.8),0.74*(vdd-1.8))}
+ v(tail2)={0.543-0.055*code_weight+min(0.3*(vdd-1.8),0.55*(vdd-1.8))}
+ v(tail3)={0.505-0.032*code_weight+min(0.29*(vdd-1.8),0.57*(vdd-1.8))}

* common-mode amplifiers (names of the extracted core)
.nodeset v(xcore.xcmfb_tank_d1)={1.32+1.5*(vdd-1.8)} v(xcore.xcmfb_x_d1)={1.32+1.5*(vdd-1.8)}
+ v(xcore.xcmfb_tank_ref)={1.23+min(0,0.3*(vdd-1.8))} v(xcore.xcmfb_x_ref)={1.23+min(0,0.3*(vdd-1.8))}
+ v(xcore.xcmfb_tank_tail)={0.469+min(0.1*(vdd-1.8),0.43*(vdd-1.8))}
+ v(xcore.xcmfb_x_tail)={0.469+min(0.1*(vdd-1.8),0.43*(vdd-1.8))}
+ v(xcore.xcmfb_tank_ns)={0.461+min(0.1*(vdd-1.8),0.43*(vdd-1.8))}
+ v(xcore.xcmfb_x_ns)={0.461+min(0.1*(vdd-1.8),0.43*(vdd-1.8))}
+ v(xcore.xcmfb_tank_nc)=0.25 v(xcore.xcmfb_x_nc)=0.25
+ v(xcore.xcmfb_tank_rs)={0.51+0.5*(vdd-1.8)-0.25*max(0,vdd-1.8)}
+ v(xcore.xcmfb_x_rs)={0.51+0.5*(vdd-1.8)-0.25*max(0,vdd-1.8)}
+ v(xcore.xcmfb_tank_rd)={min(vdd-0.085,1.69)} v(xcore.xcmfb_x_rd)={min(vdd-0.085,1.69)}

* Gm1 divider, lifted about 0.36 V above the tank
.nodeset v(xcore.xgyrator_f1p)={1.57+min(0,0.6*(vdd-1.8))} v(xcore.xgyrator_f1n)={1.57+min(0,0.6*(vdd-1.8))}
+ v(xcore.xgyrator_g1p)={1.57+min(0,0.6*(vdd-1.8))} v(xcore.xgyrator_g1n)={1.57+min(0,0.6*(vdd-1.8))}
+ v(xcore.xgyrator_f1m)={1.66+min(0,0.7*(vdd-1.8))}

.control
set num_threads=1
let margin_min = 1000
let gain_min = 1000
let failures = 0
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

    * a failed analysis leaves the last plot current, so the old ones go first
    destroy all

    * voltage injection
    alterparam inject_voltage=1
    alterparam inject_current=0
    reset
    optran 1 0 0 0 0 0
    ac dec 20 1e4 1e11
    if $loop = 1
      let tv = -v(aout_t)/v(pgt)
    else
      let tv = -v(aout_x)/v(pgx)
    end
    set voltage_plot = $curplot
    setplot const
    let voltage_gain = {$voltage_plot}.tv
    destroy $voltage_plot

    * current injection
    alterparam inject_voltage=0
    alterparam inject_current=1
    reset
    optran 1 0 0 0 0 0
    ac dec 20 1e4 1e11
    let ti = i(vinject_$loop)/(1 - i(vinject_$loop))
    let tv = voltage_gain
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)
    * a failed meas keeps its old value, so each is reset and checked
    let dc_gain_db = -1000
    let ugb = -1
    let phase_at_ugb = 1000
    meas ac dc_gain_db find loop_db at=1e4
    meas ac ugb when loop_db=0
    if ugb > 0
      meas ac phase_at_ugb find loop_phase at=ugb
    end
    if ugb <= 0 or phase_at_ugb > 999 or dc_gain_db < -999
      echo "error: loop $label at code $code has no unity-gain crossing or no phase there"
      let failures = failures + 1
      continue
    end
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
if failures = 0
  echo "phase_margin_deg = $&margin_min"
end
echo "dc_gain_db = $&gain_min"
echo "runs = 12"
.endc
.end
