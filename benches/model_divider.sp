* chrono-warden model parameters: the divider's falling and rising ratios at one rail
* hys is driven low, then high at half time, through 10 kohm. The tap carries its wire load and
* the comparator's input gate. benches/model.py sets rail and settle.
xdivider vdd 0 hys tap divider
cwire_tap tap 0 10f
xcomparator_input vdd tap vdd vdd sg13_hv_pmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

vsupply source 0 pwl(0 0 10u {rail})
rsource source vdd 10
vswitch drive 0 pwl(0 0 {settle} 0 {settle + 10n} {rail})
rswitch drive hys 10k
.csparam stop = {2 * settle}

.option klu

.control
save v(vdd) v(tap) v(hys)
tran 1u $&stop 0 1u
let tap = v(tap)
let hys = v(hys)
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(vdd) tap hys
.endc
.end
