* Sparo bias start-up and core levels
.include ../spice/sparo_bias.spice
.include ../spice/sparo_core.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param vdrive=1.2

vsupply vdd 0 {vdd}

* Enable, kick and core_on
ven en_drive 0 pwl(0 0 1u 0 1.005u {vdrive})
ren en_drive en 1k
vkick kick_drive 0 pwl(0 0 3.5u 0 3.505u {vdd} 7.5u {vdd} 7.505u 0)
rkick kick_drive kick 1k
vcore_on core_on_drive 0 {vdd}
rcore_on core_on_drive core_on 1k

* Bias and core
xbias vdd 0 en kick pbias pcasc sparo_bias
xcore vdd 0 en kick core_on pbias pcasc core_a core_b sparo_core
xwire_pbias pbias vdd cap_cmim w=3.6u l=3.6u
xwire_pcasc pcasc vdd cap_cmim w=3.6u l=3.6u
xwire_core_a core_a 0 cap_cmim w=2.5u l=2.5u
xwire_core_b core_b 0 cap_cmim w=2.5u l=2.5u

* OTA sources, 8 normal and 24 boost units
xota_source ota_source pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xota_casc ota_drain pcasc ota_source vdd sg13_lv_pmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xota_load ota_drain ota_drain 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xboost_source boost_source pbias vdd vdd sg13_lv_pmos w=24u l=4u ng=24 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xboost_casc boost_drain pcasc boost_source vdd sg13_lv_pmos w=24u l=1u ng=24 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xboost_load boost_drain boost_drain 0 0 sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* Mirrored unit source
xunit_source unit_source pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xunit_casc unit_drain pcasc unit_source vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vunit unit_drain unit_load 0
xunit_load unit_load unit_load 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.options method=gear reltol=1e-4
.csparam vhalf={vdrive/2}

.control
set num_threads=1
save v(en) i(vunit) v(core_a) v(core_b)
tran 5n 12u uic

* Settle values over the last 0.5 us
let ifinal = -1
let vgs_a = -1
let vgs_b = -1
let ten = -1
let tlast = -1
meas tran ifinal avg i(vunit) from=11.5u to=12u
meas tran vgs_a avg v(core_a) from=11.5u to=12u
meas tran vgs_b avg v(core_b) from=11.5u to=12u
meas tran ten when v(en)=$&vhalf rise=1

* Find the last entry into the 10 % band
if ifinal > 1e-9
  let band = abs(i(vunit) / ifinal - 1)
  meas tran tlast when band=0.1 cross=last
end

if ten > 0 and tlast > ten and vgs_a > 0 and vgs_b > 0
  let startup_us = (tlast - ten) * 1e6
  let ibias_na = ifinal * 1e9
  let vgs_a_mv = vgs_a * 1e3
  let vgs_b_mv = vgs_b * 1e3
  print startup_us
  print ibias_na
  print vgs_a_mv
  print vgs_b_mv
else
  echo "bias bench failed: a measurement is missing"
end
.endc

.end
