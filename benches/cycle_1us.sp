* chrono-warden loss of the rail to 0 V for 20 us after release, 1 us edges
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

.param loss=0.6m edge=1u low=0 width=20u back=1u
vsupply source 0 pwl(0 0 10u {vdd} {loss} {vdd} {loss + edge} {low} {loss + edge + width} {low} {loss + edge + width + back} {vdd})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok) v(xdut.tap) v(xdut.vref)
tran 0.1u 1.15m 0 0.2u
let tap = v(xdut.tap)
let vref = v(xdut.vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) tap vref
.endc
.end
