* Sparo phase generator edge order
.include ../spice/sparo_phases.spice


vsupply vdd 0 {vdd}

* Frame signals from the host rail
* The run opens in cycle 14, so cycle 15 at 1 us comes out of a real hold phase. Frame boundaries
* fall at 2 us and 18 us, and cycle 2 opens at 4 us and 20 us.
vsample sample_drive 0 pulse(0 {vdrive} 2u 5n 5n 1.995u 16u)
vhold hold_drive 0 pulse({vdrive} 0 1u 5n 5n 4.995u 16u)
vcore_on core_on_drive 0 pulse(0 {vdrive} 1u 5n 5n 2.995u 16u)
rsample sample_drive sample 1k
rhold hold_drive hold 1k
rcore_on core_on_drive core_on 1k

xdut vdd 0 sample hold core_on p1 p1b p1e p1eb p2 p2b ph phb leg_on sparo_phases

* Switch gates of the capacitor network and the core
vlevel level 0 0.35
xload_p1_c1 level p1 level 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_p1_c2 level p1 level 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xload_p1_c3 0 p1 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xload_p2_c1 level p2 level 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_p2_c2 0 p2 level 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xload_p2_c3 level p2 level 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xload_p1e level p1e level 0 sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_p1eb level p1eb level 0 sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xload_ph level ph level 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_leg_on level leg_on level 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Power-down clamps on the switch gates, held open
xclamp_p1 p1 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclamp_p1e p1e 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclamp_p2 p2 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclamp_ph ph 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclamp_leg_on leg_on 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.options method=gear reltol=1e-4

.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(p1) v(p1e) v(p1eb) v(p2) v(ph) v(leg_on) i(vsupply)
tran 0.5n 20.5u

* Preset every edge time so that a failed measurement is caught
let p1e_fall1 = -1
let p1e_fall2 = -1
let p1_fall1 = -1
let p1_fall2 = -1
let p2_rise1 = -1
let p2_rise2 = -1
let ph_fall1 = -1
let ph_fall2 = -1
let p2_fall1 = -1
let p2_fall2 = -1
let p1e_rise1 = -1
let p1e_rise2 = -1
let p1_rise1 = -1
let p1_rise2 = -1
let leg_fall1 = -1
let leg_fall2 = -1
let p1eb_rise1 = -1
let p1eb_rise2 = -1
let p1eb_fall1 = -1
let p1eb_fall2 = -1
let leg_rise = -1
let idd_mean = 1

* Find the edges of cycle 2
meas tran p1e_fall1 when v(p1e)=$&vhalf fall=1
meas tran p1e_fall2 when v(p1e)=$&vhalf fall=2
meas tran p1_fall1 when v(p1)=$&vhalf fall=1
meas tran p1_fall2 when v(p1)=$&vhalf fall=2
meas tran p2_rise1 when v(p2)=$&vhalf rise=1
meas tran p2_rise2 when v(p2)=$&vhalf rise=2
meas tran leg_fall1 when v(leg_on)=$&vhalf fall=1
meas tran leg_fall2 when v(leg_on)=$&vhalf fall=2
meas tran p1eb_rise1 when v(p1eb)=$&vhalf rise=1
meas tran p1eb_rise2 when v(p1eb)=$&vhalf rise=2

* Find the edges of the frame boundaries
meas tran ph_fall1 when v(ph)=$&vhalf fall=1
meas tran ph_fall2 when v(ph)=$&vhalf fall=2
meas tran p2_fall1 when v(p2)=$&vhalf fall=1
meas tran p2_fall2 when v(p2)=$&vhalf fall=2
meas tran p1e_rise1 when v(p1e)=$&vhalf rise=1
meas tran p1e_rise2 when v(p1e)=$&vhalf rise=2
meas tran p1_rise1 when v(p1)=$&vhalf rise=1
meas tran p1_rise2 when v(p1)=$&vhalf rise=2
meas tran p1eb_fall1 when v(p1eb)=$&vhalf fall=1
meas tran p1eb_fall2 when v(p1eb)=$&vhalf fall=2

* Find leg A's turn-on and the OTA's refresh in cycle 15 of frame 0
meas tran leg_rise when v(leg_on)=$&vhalf rise=1 td=16.5u

* Average the supply current over frame 0
meas tran idd_mean avg i(vsupply) from=2u to=18u

* Check that every edge was found in its own window and the current was read
let edges = vector(20)
let edges[0] = p1e_fall1
let edges[1] = p1e_fall2
let edges[2] = p1_fall1
let edges[3] = p1_fall2
let edges[4] = p2_rise1
let edges[5] = p2_rise2
let edges[6] = leg_fall1
let edges[7] = leg_fall2
let edges[8] = p1eb_rise1
let edges[9] = p1eb_rise2
let edges[10] = ph_fall1
let edges[11] = ph_fall2
let edges[12] = p2_fall1
let edges[13] = p2_fall2
let edges[14] = p1e_rise1
let edges[15] = p1e_rise2
let edges[16] = p1_rise1
let edges[17] = p1_rise2
let edges[18] = p1eb_fall1
let edges[19] = p1eb_fall2
let windows = vector(20)
let windows[0] = 4u
let windows[1] = 20u
let windows[2] = 4u
let windows[3] = 20u
let windows[4] = 4u
let windows[5] = 20u
let windows[6] = 4u
let windows[7] = 20u
let windows[8] = 4u
let windows[9] = 20u
let windows[10] = 1u
let windows[11] = 17u
let windows[12] = 2u
let windows[13] = 18u
let windows[14] = 2u
let windows[15] = 18u
let windows[16] = 2u
let windows[17] = 18u
let windows[18] = 2u
let windows[19] = 18u
let missing = 0
let index = 0
while index < 20
  if edges[index] < windows[index]
    let missing = missing + 1
  end
  if edges[index] > windows[index] + 0.5u
    let missing = missing + 1
  end
  let index = index + 1
end
if idd_mean > 0
  let missing = missing + 1
end
if leg_rise < 17u or leg_rise > 17.5u
  let missing = missing + 1
end
echo "measurements missing or out of place: $&missing"

* Report the gaps, worst of the two frames
if missing = 0
  let gap1 = p1_fall1 - p1e_fall1
  let gap2 = p1_fall2 - p1e_fall2
  let gap_p1e_p1_ns = 1e9*min(gap1, gap2)
  let gap1 = p2_rise1 - p1_fall1
  let gap2 = p2_rise2 - p1_fall2
  let gap_p1_p2_ns = 1e9*min(gap1, gap2)
  let gap1 = p2_fall1 - ph_fall1
  let gap2 = p2_fall2 - ph_fall2
  let gap_ph_p2_ns = 1e9*min(gap1, gap2)
  let gap1 = min(p1e_rise1, p1_rise1) - p2_fall1
  let gap2 = min(p1e_rise2, p1_rise2) - p2_fall2
  let gap_p2_p1_ns = 1e9*min(gap1, gap2)
  let gap1 = leg_fall1 - p1_fall1
  let gap2 = leg_fall2 - p1_fall2
  let gap_leg_p1_ns = 1e9*min(gap1, gap2)
  let skew = vector(4)
  let skew[0] = abs(p1eb_rise1 - p1e_fall1)
  let skew[1] = abs(p1eb_rise2 - p1e_fall2)
  let skew[2] = abs(p1eb_fall1 - p1e_rise1)
  let skew[3] = abs(p1eb_fall2 - p1e_rise2)
  let skew_p1eb_ns = 1e9*vecmax(skew)
  let idd_phases_na = -1e9*idd_mean
  print gap_p1e_p1_ns
  print gap_p1_p2_ns
  print gap_ph_p2_ns
  print gap_p2_p1_ns
  print gap_leg_p1_ns
  print skew_p1eb_ns
  print idd_phases_na
else
  echo "phase edges missing, no figures printed"
end
.endc
.end
