.subckt refamp vdd vss ib inp inn out

* bias from ib
xbias ib ib vdd vdd sg13_hv_pmos w=2u l=80u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 40 nA diode, strong inversion
* The two 10 nA feeds are drawn 0.42 um wide, not a quarter of 2 um, because the narrow-width effect adds about 15 % of current at this width.
xfeed_sink nbias ib vdd vdd sg13_hv_pmos w=0.42u l=80u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ 10 nA
xfeed_cascode ncascode ib vdd vdd sg13_hv_pmos w=0.42u l=80u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ 10 nA
xsink_diode nbias nbias vss vss sg13_hv_nmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 nA, 0.45 V overdrive
xcascode_diode ncascode ncascode foot vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the cascodes
xfoot foot foot vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the folding nodes near 0.55 V

* tail from the sink bias
* The tail is copied from nbias rather than from ib, so it can never run ahead of the sinks. While the bias start-up overdrives ib, a tail taken from ib pumped the tail and folding nodes to about 2 V.
xtail_copy tail_bias nbias vss vss sg13_hv_nmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the sink diode, 10 nA
xtail_diode tail_bias tail_bias vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA, short so that tail_bias settles within a few us
xtail tail tail_bias vdd vdd sg13_hv_pmos w=2.5u l=10u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 40 nA

* sink bias boost
* nbias carries about 4.6 pF and its feed is 10 nA, so the rising rail charges it instead. Through xboost_kick the ramp lifts boost_gate until xboost_replica and xboost_level clamp it one follower drop above the sink-diode level, and the xboost follower pulls nbias up to that level. When the rail stops rising, boost_gate leaks away through the clamp and the follower stays off.
xboost_kick vdd boost_gate cap_cmim w=10u l=10u $ 150 fF, about 50 nA on a 10 us ramp
xboost_replica boost_gate boost_gate boost_level vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the follower
xboost_level boost_level boost_level vss vss sg13_hv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ five sink diodes, for the kick current
xboost vdd boost_gate nbias vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower
* The bleed empties boost_gate once nbias is up. Without it the node has no DC level of its
* own, and an operating point can leave the follower on and the amplifier at ten times its current.
xboost_bleed boost_gate nbias vss vss sg13_hv_nmos w=0.3u l=200u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copy of the sink diode, off until nbias rises

* input pair
xinput_plus fold_plus inp tail tail sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 400 um2 for offset, weak inversion
xinput_minus fold_minus inn tail tail sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 400 um2 for offset, weak inversion

* folding sinks and cascodes
* Each sink carries more than the whole tail, so the side that takes a fully steered tail still folds current into its cascode and stage 1 never floats.
xsink_plus fold_plus nbias vss vss sg13_hv_nmos w=1.35u l=200u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ 54 nA, gm about 0.55 of the pair
xsink_minus fold_minus nbias vss vss sg13_hv_nmos w=1.35u l=200u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u $ 54 nA, gm about 0.55 of the pair
xcascode_plus stage1 ncascode fold_plus vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 34 nA, folding pole above 1 MHz
xcascode_minus mirror ncascode fold_minus vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 34 nA, folding pole above 1 MHz

* mirror load
xload_mirror mirror mirror vdd vdd sg13_hv_pmos w=0.7u l=40u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 34 nA, gm about 0.4 of the pair, small for a high mirror pole
xload_stage1 stage1 mirror vdd vdd sg13_hv_pmos w=0.7u l=40u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 34 nA, gm about 0.4 of the pair

* second stage
xsecond out stage1 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 80 nA in weak inversion for the largest gm2 (1.8 uS)
xsink_out out nbias vss vss sg13_hv_nmos w=1.9u l=200u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 80 nA

* compensation
* Rz is drawn over an nwell tied to vdd, and its bulk pin is vdd. Its 0.7 pF to the substrate would otherwise hold node stage1 to ground on a fast rail step, and the reference then moves by about 90 mV.
xzero stage1 compensation vdd rppd w=1u l=4860u b=0 $ 1.25 Mohm, about (1 + CL/Cc)/gm2 for CL of 2.5 pF
xmiller compensation out cap_cmim w=36.5u l=36.5u $ 2.0 pF

.ends refamp
