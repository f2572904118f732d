.subckt comparator vdd vss ib inp inn out outb

* bias diode, 40 nA
xdiode ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 40 nA diode from ib_cmp

* tail, 40 nA
xtail tail ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 copy, 40 nA tail

* input pair
* The wells sit on the tail, so a rail edge does not drag vref and tap through the gate-to-well
* capacitance. The tap drives the mirror side, so stage1 is high while the rail is good.
xpairp mirror inp tail tail sg13_hv_pmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 144 um2 for about 0.5 mV sigma
xpairn stage1 inn tail tail sg13_hv_pmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 144 um2 for about 0.5 mV sigma

* load mirror
* At 20 nA the loads run at about 0.2 V overdrive, so their gm is a third of the pair's and
* their mismatch adds about 0.4 mV at the input. Longer loads would match better, but their
* gates held the mirror node back for about 4 us after the large overdrive at 3.6 V.
xloadd mirror mirror vss vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong inversion, gm a third of the pair
xloado stage1 mirror vss vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong inversion, gm a third of the pair

* second stage
xgain stage2 stage1 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, little Miller capacitance
xsource stage2 ib vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 45 nA, narrow to kick ib less

* Both clamps close a loop from stage2 back to stage1, so stage1 rests within a few tens of
* millivolts of the gain stage's trip point instead of half a volt away, and the lag on the
* 1 ms ramp is about 4 to 6 us per edge. Near the trip stage2 sits between the clamp levels and
* neither clamp conducts, so they add no offset. Stage2 swings only from about 0.2 V to 1.4 V,
* so a third stage restores the full swing.
xclamph stage1 stage1 stage2 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum size, little Miller capacitance
xclampl stage1 stage1 stage2 vdd sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ well on vdd, so stage2 reaches 1.4 V at ff_hot

* third stage
* The load is a narrow copy from ib, because a wide one kicked ib through its drain capacitance
* and the comparator oscillated near balance at ff_hot.
xthird stage3 stage2 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ trips near 0.6 V, between the clamp levels
xload3 stage3 ib vdd vdd sg13_hv_pmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 25 nA, only while reset is asserted

* Only the bias current can pull stage3 up. When the bias has not started, biased stays low and
* xhold pulls stage3 down to one threshold, so out stays low. The tap gates only the weak sink on
* biased, a node that does not move when the comparator flips. Gated by the tap directly on stage3,
* the sink kicked the tap by about 3 mV at every flip and stopped the simulator there.
xbiasedp biased ib vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 15 nA, outruns the sink at every corner
xbiasedn biased inp vss vss sg13_hv_nmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.1 to 7 nA with the rail up, empties biased without bias
xhold vss biased stage3 stage3 sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ well on its source, so stage3 falls to about 0.65 V

* output inverters
xinvp1 outb stage3 vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on stage3
xinvn1 outb stage3 vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on stage3
xinvp2 out outb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, drives ok
xinvn2 out outb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, drives ok

* estimated wire loads
* With only their junctions on stage2 and stage3, or with 5 and 10 fF, the simulator stopped at
* the comparator's flip on a timestep too small when its step could reach 5 us.
cwire_stage2 stage2 vss 20f
cwire_stage3 stage3 vss 30f
cwire_outb outb vss 10f

.ends comparator
