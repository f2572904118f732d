* chrono-warden supply rejection of vref with the reference loop closed
xbias vdd 0 ib_ref ib_cmp ib_tmr bias
xreference vdd 0 ib_ref pgate pgate vref iref irdy refcore
xdivider vdd 0 hys tap divider
* The loads are those of the loop bench: the comparator's and the timer's bias diodes, the timer's
* input device on vref and its clamp on iref, and the estimated wire on vref.
xcomparator_bias ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_input vdd vref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_bias ib_tmr ib_tmr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_clamp 0 0 iref iref sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vhys hys 0 0
cwire_vref vref 0 40f

vsupply source 0 dc {vdd} ac 1
rsource source vdd 10

.nodeset v(pgate)={vdd-1.25} v(vref)=0.6
.nodeset v(xreference.va)=0.55 v(xreference.vb)=0.55 v(xreference.nbias)=0.85
.option rshunt=1e15

.control
* The operating point is a DC solve from nodesets, as in the loop bench.
optran 1 1 1 0 0 0
op
set wr_singlescale
set wr_vecnames
ac dec 40 10 10meg
wrdata psrr.txt v(vdd) v(vref) v(pgate)
.endc
.end
