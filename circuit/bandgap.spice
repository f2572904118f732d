.subckt bandgap vdd vss pgate va vb vref iref irdy

* mirror branches
* About 130 nA each at 0.5 V overdrive. W x L = 150 um^2 sets the mirror matching and
* puts about 2.5 pF from pgate to vdd.
xma va pgate vdd vdd sg13_hv_pmos w=2u l=75u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 130 nA at 0.5 V overdrive, 150 um2 for matching
xmb vb pgate vdd vdd sg13_hv_pmos w=2u l=75u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 130 nA at 0.5 V overdrive, 150 um2 for matching
xmc vref pgate vdd vdd sg13_hv_pmos w=2u l=75u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 130 nA at 0.5 V overdrive, 150 um2 for matching

* timer copies
xmiref iref pgate vdd vdd sg13_hv_pmos w=0.5u l=270u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA
xmirdy irdy pgate vdd vdd sg13_hv_pmos w=0.5u l=270u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA

* core
* R1 and R2 are set for the flattest vref over 0 to 70 C at tt (0.84 and 8.0 Mohm).
xq va q2 vss npn_array
xr1 vb q2 vss rppd w=0.5u l=1654u b=0 $ 0.84 Mohm, sets the PTAT current with N = 8
xr2a va vss vss rppd w=0.5u l=15754u b=0 $ 8.0 Mohm, CTAT current on va
xr2b vb vss vss rppd w=0.5u l=15754u b=0 $ 8.0 Mohm, CTAT current on vb
xr3 vref vss vss rppd w=0.5u l=9059u b=0 $ 4.6 Mohm for vref = 0.600 V

* start-up
* The rising rail lifts kick through xcs, and xminj feeds va from vdd. With va above vb the
* amplifier pulls pgate down itself, so the start-up never fights its output stage. Once vref
* is up, xmsense holds kick at vss and xminj is off. Nothing recharges kick while the rail
* is steady, so only a rail rise can restart a stopped core.
xcs vdd kick cap_cmim w=10u l=10u $ 150 fF, so kick follows most of the rail rise
xminj vdd kick va vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a few uA at most
xmsense kick vref vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds kick at vss once vref is up

.ends bandgap
