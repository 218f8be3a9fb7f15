* cmloop: loop gain of both common-mode loops (1 tank, 2 X nodes), each broken at its driven gates

* vco_core brings each amplifier's output and the gates that it drives out
* apart. Middlebrook's voltage and current injections between them give the
* loop gain with both sides loaded as in the macro.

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

* The bias cell's wake-up logic has latched states of its own. Newton is
* started with its nodes at their awake rails, and next to the balanced point
* elsewhere. Without them, gmin and source stepping failed under the kit's
* HSPICE compatibility mode, and the transient operating point that ngspice
* fell back to left the 2 us filter of the DAC's gate line unsettled.
.nodeset v(xbias.detect)={vdd} v(xbias.charging_n)={vdd} v(xbias.charging_stack)={vdd}
+ v(xbias.en_buf)={vdd} v(xbias.vbp_wake)={vdd} v(xbias.wake_gate)={vdd} v(xbias.wake_n)={vdd}
+ v(xbias.wake_n_stack)={vdd} v(xbias.charging)=0 v(xbias.en_n)=0 v(xbias.hold)=0
+ v(xbias.hold_stack)=0 v(xbias.vbnc_wake)=0 v(xbias.wake)=0 v(xbias.wake_timer)=0
+ v(xbias.timer_sink)=0 v(xbias.reservoir)=0 v(xbias.vbp_wake_low)=0 v(xbias.wake_mirror)=0
.nodeset v(tp)=1.04 v(tn)=1.04 v(xp)=1.05 v(xn)=1.05 v(pgt)={vdd-0.58} v(pgx)={vdd-0.56}
+ v(aout_t)={vdd-0.58} v(aout_x)={vdd-0.56} v(vbn)=0.78 v(vbnc)=1.02 v(vbp)={vdd-1.18}
+ v(tail1)=0.36 v(tail2)=0.39 v(tail3)=0.35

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

    * voltage injection
    alterparam inject_voltage=1
    alterparam inject_current=0
    reset
    ac dec 20 1e4 1e11
    if $loop = 1
      let tv = -v(aout_t)/v(pgt)
    else
      let tv = -v(aout_x)/v(pgx)
    end
    set voltage_plot = $curplot

    * current injection
    alterparam inject_voltage=0
    alterparam inject_current=1
    reset
    ac dec 20 1e4 1e11
    let ti = i(vinject_$loop)/(1 - i(vinject_$loop))
    let tv = {$voltage_plot}.tv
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
