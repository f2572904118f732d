* chrono-warden model parameters: the timer's charge of C_T and its rail qualifier on a slow power-up
* The timer runs with its bias, the reference core and the divider that hys drives. ok is pulled up
* to the rail through 100 kohm, so the NAND follows the qualifier and the ready flag. The comparator's
* bias diode is copied. The rail rises from 0 V to rail_high over rise and then holds for hold.
* benches/model.py sets rail_high, rise and hold.
xbias vdd 0 ib_ref ib_cmp ib_tmr bias
xreference vdd 0 ib_ref pgate pgate vref iref irdy refcore
xtimer vdd 0 ib_tmr iref irdy vref ok rst_n hys timer
xdivider vdd 0 hys tap divider
xcomparator_bias ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcomparator_input vdd tap vdd vdd sg13_hv_pmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
rok vdd ok 100k
cwire_vref vref 0 40f
cwire_tap tap 0 10f
cwire_ok ok 0 15f
cwire_hys hys 0 15f
creset rst_n 0 1p

vsupply source 0 pwl(0 0 {rise} {rail_high} {rise + hold} {rail_high})
rsource source vdd 10
.csparam stop = {rise + hold}

.option klu

.control
save v(vdd) v(iref) v(rst_n) v(xtimer.qual) @n.xtimer.xctclamp.nsg13_hv_pmos[ids]
* Steps of at most 0.5 us. With 2 us the qualifier's flip near 2.5 V stopped the run on a time step
* too small at ss_cold with the planted divider fault, and with 1 us the design's own run at ss_cold.
tran 2u $&stop 0 0.5u
* Once C_T rests on its clamp, the clamp carries the whole of the copy's current.
let clamp = @n.xtimer.xctclamp.nsg13_hv_pmos[ids]
let qualifier = v(xtimer.qual)
let ct = v(iref)
set wr_singlescale
set wr_vecnames
wrdata timer.txt v(vdd) ct v(rst_n) qualifier clamp
.endc
.end
