* chrono-warden falling threshold alone: power-up, then one 0.7 mV/us fall through it
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

vsupply source 0 pwl(0 0 10u 3.3 0.35m 3.3 0.4m 3.05 0.9m 2.70)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok) v(xdut.tap) v(xdut.vref)
tran 0.2u 0.9m 0 0.5u
let tap = v(xdut.tap)
let vref = v(xdut.vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) tap vref
.endc
.end
