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
* The pull-up feeds kick through the diode xfeed whenever the loop is stopped, also at DC, and
* kick then sits one diode drop high on xkick. xmstart, ten times xkick, pulls pbias down with
* ten times the pull-up current until the loop runs. Once nbias is up, xmsense, at twice the
* current of xm1, takes the whole pull-up current, kick falls to a few millivolts and xmstart is
* off. The diode xkick limits the start-up current to a few hundred nanoamperes, because a switch
* driven to the rail put microamperes through the mirrors and stopped the simulator at ff_hot.
* The rail-rise kick through xcs starts the loop during a fast ramp. The pull-up is a single long
* device, because the inner nodes of a stack of such devices float in the simulator. Its channel
* takes about a picocoulomb from its drain as the rail rises, so xfeed keeps that drain off kick,
* which the ramp would otherwise pull below vss.
xcs vdd kick cap_cmim w=10u l=10u $ 150 fF, so kick follows most of the rail rise
xpullup up vss vdd vdd sg13_hv_pmos w=0.3u l=800u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weakest single device, 30 to 42 nA
xfeed up up kick vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, blocks while up is pulled low
xkick kick kick vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode for the pull-up current
xmstart pbias kick vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ ten times xkick, 0.3 to 0.4 uA into the mirror
xmsense kick nbias vss vss sg13_hv_nmos w=80u l=8u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ twice xm1, 65 to 100 nA against the pull-up

.ends bias
