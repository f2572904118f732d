* chrono-warden power-up in 10 us to 2.93 V, between the falling and rising thresholds
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

vsupply source 0 pwl(0 0 10u 2.93)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok) v(xdut.vref)
tran 0.1u 0.6m 0 0.5u
set wr_singlescale
set wr_vecnames
let vref = v(xdut.vref)
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) vref
.endc
.end
