* Sparo OTA gain, headroom and hold-loop stability
.include ../spice/sparo_ota.spice
.include ../spice/sparo_otabias.spice

* Supply and enables
* The OTAs stay enabled throughout. Only the bias block's own supply and enable are switched.
vsupply vdd 0 {vdd}
ren vdd en 1k
vbias_supply bias_vdd 0 dc 0 pwl(0 0 0.1u 0 0.2u {vdd})
vbias_en bias_en_drive 0 dc 0 pwl(0 0 1u 0 1.005u {vdrive})
rbias_en bias_en_drive bias_en 1k

* OTA bias block
* Its levels are read at the end of a transient, which starts from an operating point with the block
* unpowered. That is a dead start for the bias and leaves the OTA fixtures at their DC levels. The
* block's supply rises at 0.1 us and its enable at 1 us. Both are set back to 0 V for the operating
* points that follow. Its decoupling capacitors stand in for those of the OTA.
xbias bias_vdd 0 bias_en bias_obias bias_ocasc sparo_otabias
xdecouple_obias bias_obias bias_vdd cap_cmim w=12.9u l=12.9u
xdecouple_ocasc bias_ocasc bias_vdd cap_cmim w=12.9u l=12.9u

* Bias of the OTAs
* Ideal sources carry the levels that the bias block settled to in the transient, so that every OTA
* sees the same bias and no operating point depends on the start-up. The values here are
* placeholders.
vobias obias 0 {vdd-0.42}
vocasc ocasc 0 {vdd-0.6}

* Boost levels
rboost_low boost_low 0 1k
vboost_drive boost_drive 0 {vdd}
rboost_high boost_drive boost_high 1k

* Auto-zero level
* Unity feedback as in the sample phase. The AC source in the loop gives out/x directly.
xauto vdd 0 en boost_low obias ocasc auto_x auto_out sparo_ota
vauto auto_x auto_out dc 0 ac 1

* Gain at a set output level
* The servo moves x around VX until out sits at the target, and its AC source gives out/x.
xlevel vdd 0 en boost_low obias ocasc level_x level_out sparo_ota
vtarget target 0 0.4
elevel level_servo auto_x level_out target 10
vlevel level_x level_servo dc 0 ac 1

* Hold loop
* The servo holds out near 0.40 V through an inductor that opens above a few hertz. A resistor
* there would drop the input's gate leakage at fast_hot and pull out off target. The loop is broken
* between the capacitor network (fb) and the input gate (x).
.subckt hold_loop vdd en boost obias ocasc vx_level target fb x
xota vdd 0 en boost obias ocasc x out sparo_ota
eservo servo vx_level out target 10
lservo servo x 1e10
xc3 fb c3 cap_cmim w=14.80u l=14.80u $ C3 at mid code, 331 fF
xc3_switch c3 vdd out 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xc1_c2 fb 0 cap_cmim w=24.62u l=24.62u $ C1 + C2 at mid codes, 913 fF
xparasitic fb 0 cap_cmim w=11.20u l=11.20u $ switches, arrays and wire at X, 190 fF
xwire out 0 cap_cmim w=3.6u l=3.6u
xhold_switch out vdd vref 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhold0 vref 0 cap_cmim w=57.682u l=57.682u
xhold1 vref 0 cap_cmim w=57.682u l=57.682u
xhold2 vref 0 cap_cmim w=57.682u l=57.682u
xhold3 vref 0 cap_cmim w=57.682u l=57.682u
xhold4 vref 0 cap_cmim w=57.682u l=57.682u
xhold5 vref 0 cap_cmim w=57.682u l=57.682u
.ends hold_loop

* Tian probes
* Each loop is excited alone, once by voltage and once by current, because every instance shares
* obias and ocasc and would otherwise feel the others.
vhold_target hold_target 0 0.4
xnormal vdd en boost_low obias ocasc auto_x hold_target normal_fb normal_x hold_loop
vprobe_normal normal_fb normal_x dc 0 ac 0
iprobe_normal 0 normal_x dc 0 ac 0
xboost vdd en boost_high obias ocasc auto_x hold_target boost_fb boost_x hold_loop
vprobe_boost boost_fb boost_x dc 0 ac 0
iprobe_boost 0 boost_x dc 0 ac 0

.options method=gear reltol=1e-4
.csparam vdd_level={vdd}

.control
set num_threads=1
save auto_x auto_out level_x level_out normal_x normal_fb boost_x boost_fb xnormal.out xboost.out vprobe_normal#branch vprobe_boost#branch
save bias_obias bias_ocasc

* Keep the sweep state in the constants plot
setplot const
let vx = 0
let floor = -1
let out_above = 0
let gain_above = 0
let out_now = 0
let gain_now = 0
let index = 0
let step_count = 31
let obias_level = -1
let ocasc_level = -1

* Start the bias block
* The level servo is opened for the transient only. Its loop has no compensation and oscillates at
* fast_hot, which stops the transient.
echo "ota: bias transient, enable at 1 us"
alter elevel gain = 0
tran 10n 30u
alter elevel gain = 10

* Clear the readings first, since a failed measure keeps its old value
let obias_before = -1
let ocasc_before = -1
let obias_end = -1
let ocasc_end = -1

* Read the bias levels 2 us before the end and at the end
meas tran obias_before find v(bias_obias) at=28u
meas tran ocasc_before find v(bias_ocasc) at=28u
meas tran obias_end find v(bias_obias) at=30u
meas tran ocasc_end find v(bias_ocasc) at=30u

* Check that the bias runs and has settled
* obias and ocasc well below vdd rule out the dead state, which is also settled.
let ok_found = (obias_before gt 0) and (ocasc_before gt 0) and (obias_end gt 0) and (ocasc_end gt 0)
let ok_running = (obias_end lt vdd_level - 0.1) and (ocasc_end lt vdd_level - 0.1)
if ok_found and ok_running
  let obias_step_uv = 1e6*abs(obias_end - obias_before)
  let ocasc_step_uv = 1e6*abs(ocasc_end - ocasc_before)
  print obias_step_uv
  print ocasc_step_uv
else
  echo ota: the bias block did not start and no figures
  quit 1
end
if (obias_step_uv gt 1000) or (ocasc_step_uv gt 1000)
  echo ota: the bias levels moved by more than 1 mV over the last 2 us and no figures
  quit 1
end
let obias_mv = 1000*obias_end
let ocasc_mv = 1000*ocasc_end
print obias_mv
print ocasc_mv
let const.obias_level = obias_end
let const.ocasc_level = ocasc_end
destroy all

* Move the OTAs onto the measured levels and power the bias block down
alter vobias dc = const.obias_level
alter vocasc dc = const.ocasc_level
alter vbias_en dc = 0
alter vbias_supply dc = 0

* Check the operating point
echo ota: operating point
op
let ok_vx = (v(auto_x) gt 0.1) and (v(auto_x) lt 0.7)
let ok_hold = (abs(v(xnormal.out) - 0.4) lt 0.02) and (abs(v(xboost.out) - 0.4) lt 0.02)
if ok_vx and ok_hold
  let const.vx = v(auto_x)
  let vx_mv = 1000*v(auto_x)
  print vx_mv

  * Compare the input's gm with its value at tt and 27 C, 25.6 uS
  let gm_us = 1e6*@n.xauto.xin.nsg13_lv_nmos[gm]
  let gm_ratio = gm_us/25.6
  print gm_us
  print gm_ratio
else
  echo ota: operating point out of range and no figures
  quit 1
end
destroy all

* Measure the DC gains
echo ota: DC gain at VX and at 0.40 V
ac lin 1 1m 1m
let gain_vx_db = db(v(auto_out)/v(auto_x))
let gain_vref_db = db(v(level_out)/v(level_x))
print gain_vx_db
print gain_vref_db
destroy all

* Find the floor of the stack
* The floor is the lowest output level at which the DC gain is still 60 dB. The target steps down
* from 0.40 V by 10 mV until the gain falls below 60 dB, and the floor is interpolated between the
* last two steps. It is left empty if 0.40 V already misses 60 dB, and set to the lowest step (an
* upper bound) if the gain never falls that far. The output level is read from the stack's own VDS,
* because an AC run keeps no node voltages.
echo ota: floor of the stack
while const.index lt const.step_count
  alter vtarget dc = 0.4 - 0.01*const.index
  let const.gain_now = -1e6
  ac lin 1 1m 1m
  let const.out_now = @n.xlevel.xin.nsg13_lv_nmos[vds] + @n.xlevel.xcasc.nsg13_lv_nmos[vds]
  let const.gain_now = db(v(level_out)/v(level_x))
  destroy all
  if const.gain_now lt -1e5
    echo ota: AC run failed in the floor search
    let const.floor = -1
    let const.index = const.step_count
  else
    if const.gain_now lt 60
      if const.index gt 0
        let const.floor = const.out_now + (const.out_above - const.out_now)*(60 - const.gain_now)/(const.gain_above - const.gain_now)
      end
      let const.index = const.step_count
    else
      let const.out_above = const.out_now
      let const.gain_above = const.gain_now
      let const.floor = const.out_now
      let const.index = const.index + 1
    end
  end
end
alter vtarget dc = 0.4
if const.floor gt 0
  let floor_mv = 1000*const.floor
  let vx_margin_mv = 1000*(const.vx - const.floor)
  print floor_mv
  print vx_margin_mv
else
  echo ota: 0.40 V already misses 60 dB and no floor is found
end

* Run the hold loops
* A run counts only if its own probe carried the excitation, which also catches a failed AC run
* that leaves the previous plot current.
echo ota: hold loop at normal bias
alter @vauto[acmag] = 0
alter @vlevel[acmag] = 0
alter @vprobe_normal[acmag] = 1
ac dec 20 100 100meg
let ok_normal_v = mag(v(normal_fb)[0] - v(normal_x)[0] - 1) lt 1e-6
set normal_voltage_run = $curplot
alter @vprobe_normal[acmag] = 0
alter @iprobe_normal[acmag] = 1
ac dec 20 100 100meg
let ok_normal_i = mag(i(vprobe_normal)[0] + 1) lt 0.1

* Combine both injections
* Middlebrook's double injection: the voltage ratio from the first run, the current ratio from the second.
let ok_normal = ok_normal_i and {$normal_voltage_run}.ok_normal_v
if ok_normal
  let tv = -(1 + {$normal_voltage_run}.normal_x)/{$normal_voltage_run}.normal_x
  let ti = -i(vprobe_normal)/(i(vprobe_normal) + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac normal_unity when loop_db=0 fall=1
  meas ac normal_phase find loop_phase at=normal_unity
  let ugb_khz = normal_unity/1000
  let pm_deg = 180 + normal_phase
  print ugb_khz
  print pm_deg
else
  echo ota: normal-bias injections failed
end
alter @iprobe_normal[acmag] = 0

* Repeat at boost bias
echo ota: hold loop at boost bias
alter @vprobe_boost[acmag] = 1
ac dec 20 100 100meg
let ok_boost_v = mag(v(boost_fb)[0] - v(boost_x)[0] - 1) lt 1e-6
set boost_voltage_run = $curplot
alter @vprobe_boost[acmag] = 0
alter @iprobe_boost[acmag] = 1
ac dec 20 100 100meg
let ok_boost_i = mag(i(vprobe_boost)[0] + 1) lt 0.1
let ok_boost = ok_boost_i and {$boost_voltage_run}.ok_boost_v
if ok_boost
  let tv = -(1 + {$boost_voltage_run}.boost_x)/{$boost_voltage_run}.boost_x
  let ti = -i(vprobe_boost)/(i(vprobe_boost) + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac boost_unity when loop_db=0 fall=1
  meas ac boost_phase find loop_phase at=boost_unity
  let ugb_boost_khz = boost_unity/1000
  let pm_boost_deg = 180 + boost_phase
  print ugb_boost_khz
  print pm_boost_deg
else
  echo ota: boost-bias injections failed
end
.endc
.end
