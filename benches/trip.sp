* chrono-warden trip: 1 ms ramps between 3.3 V and 2.6 V
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

vsupply source 0 pwl(0 0 10u 3.3 0.6m 3.3 1.6m 2.6 2.6m 3.3 2.8m 3.3)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

* KLU, because the default sparse solver stopped on a time step too small in one seed's run at
* ss_cold on the drawn core (Design failures, Drawn core).
.option klu

.control
save v(vdd) v(rst_n) v(rail_ok) v(xdut.tap) v(xdut.vref)
tran 0.2u 2.8m 0 0.5u
let tap = v(xdut.tap)
let vref = v(xdut.vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) tap vref
.endc
.end
