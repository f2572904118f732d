* chrono-warden model parameters: vref of the bias and the reference core, settled at two rails
* The comparator and the timer are left out, and their bias diodes and their loads on vref and
* iref are copied, as in the loop bench. benches/model.py sets rail_high, rail_low and settle.
xbias vdd 0 ib_ref ib_cmp ib_tmr bias
xreference vdd 0 ib_ref pgate pgate vref iref irdy refcore
xcomparator_bias ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_input vdd vref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_bias ib_tmr ib_tmr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_clamp 0 0 iref iref sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire_vref vref 0 40f

* From 0 V to rail_high, settled there, then down to rail_low and settled again
vsupply source 0 pwl(0 0 10u {rail_high} {settle} {rail_high} {settle + 0.1m} {rail_low} {2 * settle} {rail_low})
rsource source vdd 10
.csparam stop = {2 * settle}

.option klu

.control
save v(vdd) v(vref)
tran 1u $&stop 0 2u
set wr_singlescale
set wr_vecnames
wrdata reference.txt v(vdd) v(vref)
.endc
.end
