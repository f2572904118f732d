.subckt comparator vdd vss ib inp inn out outb

* bias diode, 40 nA
xdiode ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 40 nA diode from ib_cmp

* tail, 40 nA
xtail tail ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 copy, 40 nA tail

* input pair, 80 um2 each for 0.7 mV sigma
xpairp stage1 inp tail vdd sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 80 um2 for about 0.7 mV sigma
xpairn mirror inn tail vdd sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 80 um2 for about 0.7 mV sigma

* The load runs in strong inversion, so its gm is a third of the pair's and its
* mismatch adds 0.7 mV at the input (1.0 mV sigma in all).
xloadd mirror mirror vss vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong inversion, gm a quarter of the pair
xloado stage1 mirror vss vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong inversion, gm a quarter of the pair

* These two diodes hold stage1 within about 0.45 V of the mirror node, so the input
* device never enters triode and the recovery swing stays short. Both are off near balance.
xclamp mirror mirror stage1 stage1 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ off near balance
xclampn mirror mirror stage1 vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ off near balance

* second stage, 40 nA
xgain stage2 stage1 vss vss sg13_hv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short for little stage1 capacitance
xsource stage2 ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 40 nA from the bias

* Only the bias current can pull stage2 up. This weak sink, gated by the tap, pulls it
* down when the bias has not started, so out stays low. It takes about 2 nA at 3.3 V.
xleak stage2 inp vss vss sg13_hv_nmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA, holds out low without bias

* output inverters
xinvp1 outb stage2 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, starved first inverter
xinvn1 outb stage2 vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, starved first inverter
xinvp2 out outb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, drives ok
xinvn2 out outb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ rated length, drives ok

.ends comparator
