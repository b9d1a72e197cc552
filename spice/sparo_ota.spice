* Sparo OTA
.subckt sparo_ota vdd vss en boost track trackb pbias pcasc x out

* Input and cascode
* The input is a short channel on purpose. Its higher threshold lifts VX well above the floor of the
* stack at fast_hot, which a long weak-inversion device cannot do. Its offset and low-frequency noise
* are left to the auto-zero, and no noise run has checked that yet.
xin stack x vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion at 1 uA (gm/Id 26), VX 0.375 V at tt
xcasc out ncasc stack vss sg13_lv_nmos w=32u l=4u ng=8 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ long for output resistance, wide for a low VDS

* Cascode regulation
* The regulating device holds the input's drain at its own VGS and raises the cascode's output resistance
* by its gain. The same short channel keeps that level tracking VX over the corners.
xregulate ncasc stack vss vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ holds the stack node at 0.11 V (fast_hot) to 0.23 V (slow_cold)
xregulate_source regulate_source bias_held vdd vdd sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half a unit, about 60 nA, is enough for the regulating device
xregulate_casc ncasc casc_held regulate_source vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit cascode

* Load, 8 units
xload_source load_source bias_held vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 1.0 uA
xload_casc out casc_held load_source vdd sg13_lv_pmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit cascodes

* Boost load, 24 units
xboost_source boost_source bias_held vdd vdd sg13_lv_pmos w=24u l=4u ng=24 ad=8.16p as=8.16p pd=48.68u ps=48.68u $ 3.0 uA more in boost
xboost_casc out boost_casc boost_source vdd sg13_lv_pmos w=24u l=1u ng=24 ad=8.16p as=8.16p pd=48.68u ps=48.68u $ unit cascodes

* Boost switch on the cascode gates
* An NMOS alone passes the cascode level, which sits well below vdd less a threshold. A PMOS pass
* device would sit at VGS = 0 against the boost gates pulled to vdd and leak into the held node.
xboost_pass casc_held boost boost_casc vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gates only, longer for low leakage into casc_held
xboost_off boost_casc boost vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the boost cascodes off

* Held bias
* The load and cascode gates are sampled from the shared bias in cycle 15 only (track) and held
* from the sample phase to the end of the hold phase. Leg A of the core kicks pbias and pcasc when it
* switches, and without the hold the OTA's current, and so the level of X, would differ between the
* auto-zero and the end of the hold. The switches open before p1e rises, so their charge is taken
* up by the auto-zero.
xtrack_bias_n pbias track bias_held vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, little charge
xtrack_bias_p pbias trackb bias_held vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes pbias near vdd
xtrack_casc_n pcasc track casc_held vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, little charge
xtrack_casc_p pcasc trackb casc_held vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes pcasc near vdd
xhold_bias bias_held vdd cap_cmim w=12.9u l=12.9u $ 0.25 pF to vdd, with the gates a refresh settles within cycle 15
xhold_casc casc_held vdd cap_cmim w=12.9u l=12.9u $ 0.25 pF to vdd

* Power-down
* pbias and pcasc at vdd already stop every branch once the held gates have tracked them. The cascode gate is grounded too, so the stack
* cannot pull out low while it floats.
xen_inv_p en_b en vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xen_inv_n en_b en vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xen_off ncasc en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
.ends sparo_ota
