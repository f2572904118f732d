* chrono-warden supply step: 3.3 V to 3.1 V and back with 10 ns edges
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

.param rail={3.3 + 0}
vsupply source 0 pwl(0 0 10u {rail} 0.6m {rail} 0.60001m {rail - 0.2} 0.65m {rail - 0.2} 0.65001m {rail} 1.2m {rail})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok) v(xdut.vref) v(xdut.ok) v(xdut.xtimer.qual) v(xdut.xtimer.ready)
tran 0.1u 1.2m 0 0.5u
let vref = v(xdut.vref)
let ok = v(xdut.ok)
let qual = v(xdut.xtimer.qual)
let ready = v(xdut.xtimer.ready)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) vref ok qual ready
.endc
.end
