* chrono-warden model parameters: the comparator's flip on a falling sweep of its input
* The comparator runs from a steady rail with its bias, and the reference's and the timer's bias
* diodes are copied. inn sits at the vref level behind 1 Mohm. inp is the divider's tap, and the
* sweep drives the divider's top from top_start down to top_stop at top_rate after a hold, so the
* string's own delay on the ramp counts as it does in the macro. benches/model.py sets rail,
* vref_level, top_start, top_stop, top_rate and hold.
xbias vdd 0 ib_ref ib_cmp ib_tmr bias
xcomparator vdd 0 ib_cmp tap vref ok okb comparator
xdivider top 0 hys tap divider
xreference_bias ib_ref ib_ref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_bias ib_tmr ib_tmr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rhys hys 0 10k
cwire_tap tap 0 10f
cwire_vref vref 0 40f
cwire_ok ok 0 15f

vsupply source 0 pwl(0 0 10u {rail})
rsource source vdd 10
vlevel level 0 pwl(0 0 10u {vref_level})
rlevel level vref 1meg
vsweep sweep 0 pwl(0 0 10u {top_start} {hold} {top_start} {hold + (top_start - top_stop) / top_rate} {top_stop})
rsweep sweep top 10
.csparam stop = {hold + (top_start - top_stop) / top_rate}

.option klu

.control
save v(vdd) v(top) v(tap) v(vref) v(ok)
tran 0.1u $&stop 0 0.5u
let top = v(top)
let tap = v(tap)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(vdd) top tap vref v(ok)
.endc
.end
