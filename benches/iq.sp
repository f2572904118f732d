* chrono-warden supply current after the timing capacitor has settled
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

vsupply source 0 pwl(0 0 10u {vdd})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

* KLU, because the default sparse solver stopped on a time step too small at ff_hot on the drawn
* core (Design failures, Drawn core).
.option klu

.control
save v(vdd) v(rst_n) i(vsupply) v(xdut.iref)
tran 0.5u 1.9m 0 1u
let ct = v(xdut.iref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) i(vsupply) ct
.endc
.end
