* Sparo phase generator
.subckt sparo_phases vdd_gated vss sample hold core_on p1 p1b p1e p1eb p2 p2b ph phb leg_on

* Invert sample
xsample_n sample_n sample vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default, long channel
xsample_p sample_n sample vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice the NMOS

* Request p1 once p2 is low
xp1_set_na p1_set sample_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default
xp1_set_nb p1_set p2 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default
xp1_set_pa p1_set_mid sample_n vdd_gated vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair, twice the inverter PMOS
xp1_set_pb p1_set p2 p1_set_mid vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair

* Delay the p1 request
* Long channels and a small capacitor set about 18 ns at slow_cold and 15 ns at tt. The pair inverts
* twice, so every edge sees one slow pull-up and one slow pull-down and both edges get the same delay.
xp1_slow1_n p1_slow1 p1_set vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ delay stage, weak
xp1_slow1_p p1_slow1 p1_set vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage, weak
xp1_slow2_n p1_slow2 p1_slow1 vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ delay stage, weak
xp1_slow2_p p1_slow2 p1_slow1 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage, weak
xp1_slow2_c p1_slow2 vss cap_cmim w=3u l=3u $ 14 fF sets the delay
xp1_early_n_n p1_early_n p1_slow2 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ restores the slow edge, small crowbar
xp1_early_n_p p1_early_n p1_slow2 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ restores the slow edge, small crowbar

* Drive p1e and its complement
* p1e passes a transmission gate where p1eb passes an inverter, so the two edges line up at the
* auto-zero switch and its dummy.
xp1e_pass_n p1e_in vdd_gated p1_early_n vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches one inverter delay
xp1e_pass_p p1e_in vss p1_early_n vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ matches one inverter delay
xp1e_n p1e p1e_in vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one 0.3u x 0.3u gate
xp1e_p p1e p1e_in vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one 0.3u x 0.3u gate
xp1_early_n p1_early p1_early_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default
xp1_early_p p1_early p1_early_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic default
xp1eb_n p1eb p1_early vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as the p1e driver
xp1eb_p p1eb p1_early vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same as the p1e driver

* Delay p1 behind p1e
xp1_tap_n p1_tap p1_early_n vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeps the delay load off p1_early_n
xp1_tap_p p1_tap p1_early_n vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeps the delay load off p1_early_n
xp1_slow3_n p1_slow3 p1_tap vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ delay stage, weak
xp1_slow3_p p1_slow3 p1_tap vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage, weak
xp1_slow4_n p1_slow4 p1_slow3 vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ delay stage, weak
xp1_slow4_p p1_slow4 p1_slow3 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage, weak
xp1_slow4_c p1_slow4 vss cap_cmim w=3u l=3u $ 14 fF sets the delay
xp1_late_n p1_late_n p1_slow4 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ restores the slow edge, small crowbar
xp1_late_p p1_late_n p1_slow4 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ restores the slow edge, small crowbar

* Drive p1
xp1_n p1 p1_late_n vss vss sg13_lv_nmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 2u of switch gates plus wire
xp1_p p1 p1_late_n vdd_gated vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 2u of switch gates plus wire
xp1b_n p1b p1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ complement, unloaded
xp1b_p p1b p1 vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ complement, unloaded

* Request p2 once p1 is low
xp2_set_na p2_set sample vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default
xp2_set_nb p2_set p1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default
xp2_set_pa p2_set_mid sample vdd_gated vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair
xp2_set_pb p2_set p1 p2_set_mid vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair

* Delay the p2 request
xp2_slow1_n p2_slow1 p2_set vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ delay stage, weak
xp2_slow1_p p2_slow1 p2_set vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage, weak
xp2_slow2_n p2_slow2 p2_slow1 vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ delay stage, weak
xp2_slow2_p p2_slow2 p2_slow1 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ delay stage, weak
xp2_slow2_c p2_slow2 vss cap_cmim w=3u l=3u $ 14 fF sets the delay
xp2_set_late_n p2_set_late_n p2_slow2 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ restores the slow edge, small crowbar
xp2_set_late_p p2_set_late_n p2_slow2 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ restores the slow edge, small crowbar

* Drive p2, held high while ph is high
* p2 = p2_set_late OR ph, so p2 cannot fall before ph has fallen even when hold and sample move
* on the same clock edge.
xp2_na p2 p2_set_late_n p2_mid vss sg13_lv_nmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair, 2.5u of switch gates plus wire
xp2_nb p2_mid ph_n vss vss sg13_lv_nmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair
xp2_pa p2 p2_set_late_n vdd_gated vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 2.5u of switch gates plus wire
xp2_pb p2 ph_n vdd_gated vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 2.5u of switch gates plus wire
xp2b_n p2b p2 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ complement, unloaded
xp2b_p p2b p2 vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ complement, unloaded

* Drive ph from p2 and hold
xph_set_na ph_n p2 ph_set_mid vss sg13_lv_nmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair
xph_set_nb ph_set_mid hold vss vss sg13_lv_nmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair
xph_set_pa ph_n p2 vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic default
xph_set_pb ph_n hold vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic default
xph_n ph ph_n vss vss sg13_lv_nmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one 2u hold switch plus wire
xph_p ph ph_n vdd_gated vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one 2u hold switch plus wire
xphb_n phb ph vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ complement, unloaded
xphb_p phb ph vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ complement, unloaded

* Drive leg_on from core_on or p1
xleg_set_na leg_n core_on vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default
xleg_set_nb leg_n p1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic default
xleg_set_pa leg_mid core_on vdd_gated vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair
xleg_set_pb leg_n p1 leg_mid vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair
xleg_n leg_on leg_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small core switch plus wire
xleg_p leg_on leg_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one small core switch plus wire

* Estimated wire loads
xwire_p1 p1 vss cap_cmim w=2.5u l=2.5u $ about 10 fF to the capacitor arrays
xwire_p2 p2 vss cap_cmim w=2.5u l=2.5u $ about 10 fF to the capacitor arrays
xwire_ph ph vss cap_cmim w=2.5u l=2.5u $ about 10 fF to the hold switch
xwire_p1e p1e vss cap_cmim w=1.8u l=1.8u $ about 5 fF, routed beside p1eb
xwire_p1eb p1eb vss cap_cmim w=1.8u l=1.8u $ about 5 fF, routed beside p1e
xwire_leg_on leg_on vss cap_cmim w=2.5u l=2.5u $ about 10 fF to the core
.ends sparo_phases
