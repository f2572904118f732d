* chrono-warden trip on slow ramps: both thresholds crossed at 0.1 mV/us
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

* The rail moves quickly between the two slow stretches, which cover every threshold the corners give.
vsupply source 0 pwl(0 0 10u 3.3 0.45m 3.3 0.5m 2.98 1.9m 2.84 1.95m 2.86 3.55m 3.02 3.6m 3.3 3.9m 3.3)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

* KLU, because the default sparse solver stopped on a time step too small at ff_hot on the drawn
* core (Design failures, Drawn core).
.option klu

.control
save v(vdd) v(rst_n) v(rail_ok) v(xdut.tap) v(xdut.vref)
tran 0.5u 3.9m 0 1u
let tap = v(xdut.tap)
let vref = v(xdut.vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) tap vref
.endc
.end
