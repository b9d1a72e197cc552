* Sparo kernel auto-zero level
.include ../spice/sparo_kernel.spice
.include ../spice/sparo_otabias.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* Shared bias
* A PMOS diode pair on ideal currents of 125 nA stands in for sparo_bias. The cascoded unit sets pbias
* and the long diode sets pcasc.
xbias_source bias_mid pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbias_casc pbias pcasc bias_mid vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
ibias pbias 0 125n
xcasc_diode pcasc pcasc vdd vdd sg13_lv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
icasc pcasc 0 125n

* OTA bias
xotabias vdd 0 high obias ocasc sparo_otabias

* Sample phase with auto-zero
* p1 and p1e are closed, so the OTA sits in unity feedback at X. kick and leg_on are high, so leg A
* runs on gates that follow the shared bias. boost, p2 and ph are low. The codes are at mid range
* (100, 100 and 100000).
xdut vdd 0 high high high 0 obias ocasc pbias pcasc high high 0 0 0
+ high 0 0 high 0 0
+ high 0 0 0 0 0
+ 0 high high 0 high high
+ 0 high high high high high
+ core_a core_b x out vref sparo_kernel

* Give vref a DC path
* The open hold switch leaves vref on capacitors alone, and the operating point fails to converge at
* slow_cold without this resistor.
rvref vref 0 1g

.options method=gear reltol=1e-4

.control
set num_threads=1
save x xdut.xota.stack core_a out

* Find the operating point
echo kernel: operating point in auto-zero
op
let ok = (v(x) gt 0.1) and (v(x) lt 0.8) and (abs(v(out) - v(x)) lt 0.01) and (v(core_a) gt 0.1)
if ok
  let vx_mv = 1000*v(x)
  let stack_mv = 1000*v(xdut.xota.stack)
  let vx_margin_mv = vx_mv - stack_mv
  print vx_mv
  print stack_mv
  print vx_margin_mv
else
  echo kernel: operating point out of range and no figures
  print v(x) v(out) v(core_a)
  quit 1
end
.endc
.end
