* Sparo OTA
.subckt sparo_ota vdd vss en boost obias ocasc x out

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
xregulate_source regulate_source obias vdd vdd sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half a unit, about 60 nA, is enough for the regulating device
xregulate_casc ncasc ocasc regulate_source vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit cascode

* Load, 8 units
xload_source load_source obias vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 1.0 uA
xload_casc out ocasc load_source vdd sg13_lv_pmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit cascodes

* Boost load
* The sources' gate swings from vdd to obias where boost rises, at the start of the first sample, and
* its charge kicks obias just before that frame's auto-zero. Short sources keep that charge small:
* seven of l=1u carry the same 3 uA as 24 of l=4u, within 5 % at every corner, with a fourteenth
* of the gate area.
xboost_source boost_source boost_gate vdd vdd sg13_lv_pmos w=7u l=1u ng=7 ad=2.38p as=2.38p pd=14.68u ps=14.68u $ 3.0 uA more in boost
xboost_casc out ocasc boost_source vdd sg13_lv_pmos w=7u l=1u ng=7 ad=2.38p as=2.38p pd=14.68u ps=14.68u $ unit cascodes

* Boost switch
* The boost load is switched by its sources' gate alone, and its cascodes stay on ocasc, so no
* switched node floats at a bias level. The sources' gate leaves obias while boost is low. Left on
* obias, their channel charge would kick obias where boost falls, and the next auto-zero would take
* in the OTA's current before it has recovered. The pull-up is weak, so it cannot reach obias
* through the transmission gate while that opens.
xboost_gate_n obias boost boost_gate vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gates only
xboost_gate_p obias boost_b boost_gate vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ passes obias near vdd
xboost_gate_off boost_gate boost vdd vdd sg13_lv_pmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, about 0.3 uA
xboost_inv_n boost_b boost vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default
xboost_inv_p boost_b boost vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic default

* Bias decoupling
* obias and ocasc come from the OTA's own bias, which nothing else loads, so leg A's switching no
* longer reaches them and they need no hold. The capacitors to vdd keep the gate-source voltages
* steady through supply steps and the boost cascodes' switching.
xdecouple_bias obias vdd cap_cmim w=12.9u l=12.9u $ 0.25 pF to vdd
xdecouple_casc ocasc vdd cap_cmim w=12.9u l=12.9u $ 0.25 pF to vdd

* Power-down
* obias and ocasc at vdd already stop every branch. The NMOS cascode gate is grounded too, so the
* stack cannot pull out low while it floats.
xen_inv_p en_b en vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xen_inv_n en_b en vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xen_off ncasc en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
.ends sparo_ota
