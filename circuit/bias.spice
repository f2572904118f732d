.subckt bias vdd vss ib_ref ib_cmp ib_tmr

* pmos mirror
xm3 pbias pbias vdd vdd sg13_hv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for low gds across the rail
xm4 nbias pbias vdd vdd sg13_hv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xm3, 1:1 mirror

* nmos pair, K = 4
* Each device is in weak inversion at 39 nA (W/L = 5). The bulk stays on vss, so the loop
* current is Vt ln(K) / R and does not depend on the slope factor.
xm1 nbias nbias vss vss sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ W/L = 5, weak inversion at 39 nA
xm2a pbias nbias rtop vss sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ one of four, K = 4 against xm1
xm2b pbias nbias rtop vss sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ one of four, K = 4 against xm1
xm2c pbias nbias rtop vss sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ one of four, K = 4 against xm1
xm2d pbias nbias rtop vss sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ one of four, K = 4 against xm1

* Keep w = 1 um, because the refamp nulling resistor is rppd at the same width and gm2 x Rz
* must stay a ratio of two rppd resistors.
xresistor rtop vss vss rppd w=1u l=3700u b=0 $ 0.93 Mohm, 39 nA at tt

* outputs
* Copies of xm1, about 40 nA at 3.3 V. Their drains move with the rail, so the current rises
* by about 4.5 % from 1.7 V to 3.6 V.
xmref ib_ref nbias vss vss sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 1:1 copy of xm1, 40 nA to refamp
xmcmp ib_cmp nbias vss vss sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 1:1 copy of xm1, 40 nA to the comparator
xmtmr ib_tmr nbias vss vss sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 1:1 copy of xm1, 40 nA to the timer

* start-up
* The rising rail lifts kick through xcs, and xmstart pulls pbias down until the loop runs.
* Once nbias is up, xmsense holds kick at vss and the start-up draws no current. Nothing
* recharges kick while the rail is steady, so only a rail rise can restart a stopped loop.
xcs vdd kick cap_cmim w=10u l=10u $ 150 fF, so kick follows most of the rail rise
xmstart pbias kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls pbias down hard while kick is high
xmsense kick nbias vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a twentieth of xm1, about 2 nA

.ends bias
