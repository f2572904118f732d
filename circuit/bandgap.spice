.subckt bandgap vdd vss pgate va vb vref iref irdy nbias

* mirror branches
* About 130 nA each at 0.5 V overdrive. W x L = 340 um^2 and the 3 um width set the mirror
* matching and put about 3.4 pF from pgate to vdd.
xma va pgate vdd vdd sg13_hv_pmos w=3u l=112.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 130 nA at 0.5 V overdrive, 340 um2 and 3 um wide for matching
xmb vb pgate vdd vdd sg13_hv_pmos w=3u l=112.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 130 nA at 0.5 V overdrive, 340 um2 and 3 um wide for matching
xmc vref pgate vdd vdd sg13_hv_pmos w=3u l=112.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 130 nA at 0.5 V overdrive, 340 um2 and 3 um wide for matching

* timer copies
xmiref iref pgate vdd vdd sg13_hv_pmos w=0.5u l=270u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA
xmirdy irdy pgate vdd vdd sg13_hv_pmos w=0.5u l=270u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA

* core
* R1 and R2 are set for the flattest vref over 0 to 70 C at tt (0.79 and 8.0 Mohm).
xq va q2 vss npn_array $ 64 and 512 separate units, N = 8, for the matching of a large count
xr1 vb q2 vss rppd w=0.5u l=1546u b=0 $ 0.79 Mohm, sets the PTAT current with N = 8
xr2a va vss vss rppd w=0.5u l=15754u b=0 $ 8.0 Mohm, CTAT current on va
xr2b vb vss vss rppd w=0.5u l=15754u b=0 $ 8.0 Mohm, CTAT current on vb
xr3 vref vss vss rppd w=0.5u l=8981u b=0 $ 4.56 Mohm for vref = 0.600 V

* vref filter
* vref is the xmc branch into R3, outside the loop. The capacitor divides down what a rail edge
* couples into vref through the gates that load it, and is kept small because vref recovers from
* such a dip with the time constant R3 C, which adds to the assertion time on a fast fall.
xfilter vref vss cap_cmim w=11.5u l=11.5u $ 0.2 pF, so R3 C is about 1 us

* start-up on a rising rail
* The rising rail lifts kick through xcs, and xminj feeds va from vdd. With va above vb the
* amplifier pulls pgate down itself, so the start-up never fights its output stage. Once vref
* is up, xmsense holds kick at vss and xminj is off.
xcs vdd kick cap_cmim w=10u l=10u $ 150 fF, so kick follows most of the rail rise
xminj vdd kick va vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a few uA at most
xmsense kick vref vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds kick at vss once vref is up

* start-up at DC
* A copy of the amplifier's sink bias pulls on start, and a copy of the mirror supplies it once
* the core runs. Whatever the copy cannot supply flows in the diode xstart_diode, and xstart_inject
* mirrors it into va. A stopped core has pgate at vdd, so the whole sink current is mirrored into
* va until the core runs. A running core out-supplies the sink, start rises to vdd and
* xstart_inject has no gate drive. The diode keeps start a low-impedance node, because a bare
* current comparator there stalled the simulator at the hand-over on slow power-up ramps.
xstart_sink start nbias vss vss sg13_hv_nmos w=0.78u l=400u ng=1 as=0.2652p ad=0.2652p ps=2.24u pd=2.24u $ about 5 nA, a copy of the amplifier's sink bias
xstart_sense start pgate vdd vdd sg13_hv_pmos w=0.4u l=100u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ about 15 nA with the core running, three times the sink
xstart_diode start start vdd vdd sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ carries what the copy leaves of the sink current
xstart_inject va start vdd vdd sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1:1 with the diode, about 5 nA into a stopped core

.ends bandgap
