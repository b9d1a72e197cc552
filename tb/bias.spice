* Sparo bias start-up, unit current, bias_ok and core levels
.include ../spice/sparo_bias.spice
.include ../spice/sparo_core.spice
.include ../spice/sparo_otabias.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

* Enable with the supply up
* core_on stays low while the bias starts, as it does while the sequencer is held in reset, so leg A
* tracks pbias and pcasc on its hold capacitors. It rises at 14 us and leg A runs on the held gates.
* Start-up and bias_ok are read before 14 us, the unit current and core levels at the end.
vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.005u {vdrive})
ren en_drive en 1k
rkick kick 0 1k
vcore_on core_on_drive 0 pwl(0 0 14u 0 14.005u {vdd})
rcore_on core_on_drive core_on 1k
vbias_supply vdd bias_vdd 0
xbias bias_vdd 0 en pbias pcasc bias_ok sparo_bias
xcore vdd 0 en kick core_on pbias pcasc core_a core_b sparo_core
xwire_pbias pbias vdd cap_cmim w=3.6u l=3.6u
xwire_pcasc pcasc vdd cap_cmim w=3.6u l=3.6u
xwire_core_a core_a 0 cap_cmim w=2.5u l=2.5u
xwire_core_b core_b 0 cap_cmim w=2.5u l=2.5u

* Mirrored unit source
xunit_source unit_source pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xunit_casc unit_drain pcasc unit_source vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vunit unit_drain unit_load 0
xunit_load unit_load unit_load 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Supply ramp from 0 in 10 us with en tied high
* core_on stays low here, so leg A's hold capacitors load pbias and pcasc throughout.
vramp ramp_vdd 0 pwl(0 0 10u {vdd})
rramp_en ramp_vdd ramp_en 1k
rramp_kick ramp_kick 0 1k
rramp_core_on ramp_core_on 0 1k
xramp_bias ramp_vdd 0 ramp_en ramp_pbias ramp_pcasc ramp_ok sparo_bias
xramp_core ramp_vdd 0 ramp_en ramp_kick ramp_core_on ramp_pbias ramp_pcasc ramp_core_a ramp_core_b sparo_core
xramp_wire_pbias ramp_pbias ramp_vdd cap_cmim w=3.6u l=3.6u
xramp_wire_pcasc ramp_pcasc ramp_vdd cap_cmim w=3.6u l=3.6u
xramp_wire_core_a ramp_core_a 0 cap_cmim w=2.5u l=2.5u
xramp_wire_core_b ramp_core_b 0 cap_cmim w=2.5u l=2.5u
xramp_unit_source ramp_unit_source ramp_pbias ramp_vdd ramp_vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xramp_unit_casc ramp_unit_drain ramp_pcasc ramp_unit_source ramp_vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vramp_unit ramp_unit_drain ramp_unit_load 0
xramp_unit_load ramp_unit_load ramp_unit_load 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OTA bias with a mirrored unit, from the same enable and on the supply ramp
xotabias vdd 0 en obias ocasc sparo_otabias
xota_decouple_obias obias vdd cap_cmim w=12.9u l=12.9u
xota_decouple_ocasc ocasc vdd cap_cmim w=12.9u l=12.9u
xota_unit_source ota_unit_source obias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xota_unit_casc ota_unit_drain ocasc ota_unit_source vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vota_unit ota_unit_drain ota_unit_load 0
xota_unit_load ota_unit_load ota_unit_load 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xramp_otabias ramp_vdd 0 ramp_en ramp_obias ramp_ocasc sparo_otabias
xramp_ota_decouple_obias ramp_obias ramp_vdd cap_cmim w=12.9u l=12.9u
xramp_ota_decouple_ocasc ramp_ocasc ramp_vdd cap_cmim w=12.9u l=12.9u
xramp_ota_unit_source ramp_ota_unit_source ramp_obias ramp_vdd ramp_vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xramp_ota_unit_casc ramp_ota_unit_drain ramp_ocasc ramp_ota_unit_source ramp_vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vramp_ota_unit ramp_ota_unit_drain ramp_ota_unit_load 0
xramp_ota_unit_load ramp_ota_unit_load ramp_ota_unit_load 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Power-down
vpd_supply vdd pd_vdd 0
rpd_en pd_en 0 1k
xpd_bias pd_vdd 0 pd_en pd_pbias pd_pcasc pd_ok sparo_bias
xpd_wire_pbias pd_pbias vdd cap_cmim w=3.6u l=3.6u
xpd_wire_pcasc pd_pcasc vdd cap_cmim w=3.6u l=3.6u

.options method=gear reltol=1e-4
.csparam vhalf={vdrive/2}
.csparam vdd_half={vdd/2}

.control
set num_threads=1
save v(en) v(bias_ok) i(vunit) i(vbias_supply) v(core_a) v(core_b)
save v(ramp_vdd) v(ramp_ok) i(vramp_unit) i(vpd_supply) i(vota_unit) i(vramp_ota_unit)
echo "bias bench: transient from a dead start, 26 us"
tran 5n 26u uic

* Clear every result first, since a failed measure keeps its old value
let ten = -1
let isettled = -1
let ifinal = -1
let iprevious = -1
let tlast = -1
let tok = -1
let vgs_a = -1
let vgs_b = -1
let supply = -1
let rfinal = -1
let rlast = -1
let rok = -1
let pd_supply = -1
let ota_settled = -1
let ota_final = -1
let ota_previous = -1
let ota_last = -1
let ota_ramp_final = -1
let ota_ramp_last = -1

* Read the settled values, before leg A runs and over the last two windows
meas tran ten when v(en)=$&vhalf rise=1
meas tran isettled avg i(vunit) from=13u to=14u
meas tran ifinal avg i(vunit) from=25u to=26u
meas tran iprevious avg i(vunit) from=24u to=25u
meas tran vgs_a avg v(core_a) from=25u to=26u
meas tran vgs_b avg v(core_b) from=25u to=26u
meas tran supply avg i(vbias_supply) from=25u to=26u
meas tran rfinal avg i(vramp_unit) from=25u to=26u
meas tran pd_supply avg i(vpd_supply) from=25u to=26u
meas tran ota_settled avg i(vota_unit) from=13u to=14u
meas tran ota_final avg i(vota_unit) from=25u to=26u
meas tran ota_previous avg i(vota_unit) from=24u to=25u
meas tran ota_ramp_final avg i(vramp_ota_unit) from=25u to=26u

* Find the last entry into the 10 % band and the first rise of bias_ok
if isettled > 1e-9
  let band = abs(i(vunit) / isettled - 1) * (time lt 14e-6)
  meas tran tlast when band=0.1 cross=last
end
let ok_level = v(bias_ok) - $&vdd_half
meas tran tok when ok_level=0 rise=1 td=0.1u
if rfinal > 1e-9
  let ramp_band = abs(i(vramp_unit) / rfinal - 1)
  meas tran rlast when ramp_band=0.1 cross=last
end
if ota_settled > 1e-9
  let ota_band = abs(i(vota_unit) / ota_settled - 1) * (time lt 14e-6)
  meas tran ota_last when ota_band=0.1 cross=last
end
if ota_ramp_final > 1e-9
  let ota_ramp_band = abs(i(vramp_ota_unit) / ota_ramp_final - 1)
  meas tran ota_ramp_last when ota_ramp_band=0.1 cross=last
end
let ramp_ok_level = v(ramp_ok) - 0.5 * v(ramp_vdd)
meas tran rok when ramp_ok_level=0 rise=1 td=0.1u

* Print only the figures whose measures succeeded
echo "bias bench: figures"
if ten > 0 and tlast > ten
  let startup_us = (tlast - ten) * 1e6
  print startup_us
else
  echo "bias bench failed: no start-up time after enable"
end
if ifinal > 1e-9 and iprevious > 1e-9
  let ibias_na = ifinal * 1e9
  let ibias_step_pct = 100 * (ifinal - iprevious) / ifinal
  print ibias_na
  print ibias_step_pct
else
  echo "bias bench failed: no unit current"
end
if tlast > 0 and tok > 0
  let bias_ok_delay_us = (tok - tlast) * 1e6
  print bias_ok_delay_us
else
  echo "bias bench failed: bias_ok never rose after enable"
end
if vgs_a > 0 and vgs_b > 0
  let vgs_a_mv = vgs_a * 1e3
  let vgs_b_mv = vgs_b * 1e3
  print vgs_a_mv
  print vgs_b_mv
else
  echo "bias bench failed: no core levels"
end
if supply > 0
  let bias_supply_na = supply * 1e9
  print bias_supply_na
else
  echo "bias bench failed: no supply current"
end
if rfinal > 1e-9 and rlast > 0
  let ramp_start_us = rlast * 1e6
  print ramp_start_us
else
  echo "bias bench failed: no start on the supply ramp"
end
if rlast > 0 and rok > 0
  let ramp_ok_delay_us = (rok - rlast) * 1e6
  print ramp_ok_delay_us
else
  echo "bias bench failed: bias_ok never rose on the supply ramp"
end
if ten > 0 and ota_last > ten
  let ota_startup_us = (ota_last - ten) * 1e6
  print ota_startup_us
else
  echo "bias bench failed: no start-up time of the OTA bias after enable"
end
if ota_final > 1e-9 and ota_previous > 1e-9
  let ota_unit_na = ota_final * 1e9
  let ota_unit_step_pct = 100 * (ota_final - ota_previous) / ota_final
  print ota_unit_na
  print ota_unit_step_pct
else
  echo "bias bench failed: no unit current of the OTA bias"
end
if ota_ramp_final > 1e-9 and ota_ramp_last > 0
  let ota_ramp_start_us = ota_ramp_last * 1e6
  print ota_ramp_start_us
else
  echo "bias bench failed: the OTA bias did not start on the supply ramp"
end
if pd_supply > -1
  let pd_supply_na = pd_supply * 1e9
  print pd_supply_na
else
  echo "bias bench failed: no power-down current"
end
.endc

.end
