.subckt refamp vdd vss ib inp inn out nbias

* bias from ib
xbias ib ib vdd vdd sg13_hv_pmos w=2u l=80u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 40 nA diode, strong inversion
* The 10 nA cascode feed is drawn 0.42 um wide, not a quarter of 2 um, because the narrow-width effect adds about 15 % of current at this width.
xfeed_sink nbias ib vdd vdd sg13_hv_pmos w=1.26u l=80u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u $ 25 nA, so nbias and its 15 pF settle on a 1 ms ramp
xfeed_cascode ncascode ib vdd vdd sg13_hv_pmos w=0.42u l=80u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ 10 nA
xsink_diode nbias nbias vss vss sg13_hv_nmos w=1.44u l=200u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u $ 25 nA, sets nbias for the 54 nA folding sinks
xcascode_diode ncascode ncascode foot vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the cascodes
xfoot foot foot vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the folding nodes near 0.55 V

* tail from the sink bias
* The tail is copied from nbias rather than from ib, so it can never run ahead of the sinks. While the bias start-up overdrives ib, a tail taken from ib pumped the tail and folding nodes to about 2 V.
xtail_copy tail_bias nbias vss vss sg13_hv_nmos w=0.63u l=200u ng=1 as=0.2142p ad=0.2142p ps=1.94u pd=1.94u $ 8 nA, so the tail carries 40 nA
xtail_diode tail_bias tail_bias vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA, short so that tail_bias settles within a few us
xtail tail tail_bias vdd vdd sg13_hv_pmos w=2.5u l=10u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 40 nA

* sink bias boost
* nbias carries about 15 pF and its feed is 25 nA, so the rising rail charges it instead. Through xboost_kick the ramp lifts boost_gate until xboost_replica and xboost_level clamp it one follower drop above the sink-diode level, and the xboost follower pulls nbias up to that level. When the rail stops rising, boost_gate leaks away through the clamp and the follower stays off.
xboost_kick vdd boost_gate cap_cmim w=17.3u l=17.3u $ 450 fF, about 135 nA on a 10 us ramp
xboost_replica boost_gate boost_gate boost_level vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the follower
xboost_level boost_level boost_level vss vss sg13_hv_nmos w=0.78u l=40u ng=1 as=0.2652p ad=0.2652p ps=2.24u pd=2.24u $ sets the clamp for the kick current
xboost vdd boost_gate nbias vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower
* The bleed empties boost_gate once nbias is up. Without it the node has no DC level of its
* own, and an operating point can leave the follower on and the amplifier at ten times its current.
xboost_bleed boost_gate nbias vss vss sg13_hv_nmos w=0.78u l=200u ng=1 as=0.2652p ad=0.2652p ps=2.24u pd=2.24u $ a small copy of the sink diode, off until nbias rises

* input pair
xinput_plus fold_plus inp tail tail sg13_hv_pmos w=80u l=20u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ 1600 um2 for offset, W/L = 4 for weak inversion
xinput_minus fold_minus inn tail tail sg13_hv_pmos w=80u l=20u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ 1600 um2 for offset, W/L = 4 for weak inversion

* folding sinks and cascodes
* Each sink carries more than the whole tail, so the side that takes a fully steered tail still folds current into its cascode and stage 1 never floats.
xsink_plus fold_plus nbias vss vss sg13_hv_nmos w=5.3u l=400u ng=1 as=1.802p ad=1.802p ps=11.28u pd=11.28u $ 54 nA, long for offset, wide for the width spread
xsink_minus fold_minus nbias vss vss sg13_hv_nmos w=5.3u l=400u ng=1 as=1.802p ad=1.802p ps=11.28u pd=11.28u $ 54 nA, long for offset, wide for the width spread
xcascode_plus stage1 ncascode fold_plus vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 34 nA, folding pole above 1 MHz
xcascode_minus mirror ncascode fold_minus vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 34 nA, folding pole above 1 MHz

* mirror load
xload_mirror mirror mirror vdd vdd sg13_hv_pmos w=2.5u l=100u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 34 nA, long for offset, wide for the width spread
xload_stage1 stage1 mirror vdd vdd sg13_hv_pmos w=2.5u l=100u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 34 nA, long for offset, wide for the width spread

* second stage
xsecond out stage1 vdd vdd sg13_hv_pmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u $ 120 nA in weak inversion for the largest gm2 (2.9 uS)
xsink_out out nbias vss vss sg13_hv_nmos w=6.1u l=200u ng=1 as=2.074p ad=2.074p ps=12.88u pd=12.88u $ 120 nA, slews pgate and its 5 pF fast enough for start-up and for a falling rail

* compensation
* Rz is drawn over an nwell tied to vdd, and its bulk pin is vdd. Its 1.4 pF to the substrate would otherwise hold node stage1 to ground on a fast rail step, and the reference would move with the step.
xzero stage1 compensation vdd rppd w=1u l=7446u b=0 $ 1.9 Mohm, zero near 40 kHz to offset the load mirror pole; a larger Rz slowed the assertion on a fast fall
xmiller compensation out cap_cmim w=40.8u l=40.8u $ 2.5 pF, crossover near 8 kHz, below the mirror and diode node poles

.ends refamp
