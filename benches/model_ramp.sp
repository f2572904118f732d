* chrono-warden ramp: released at 3.3 V, then down to 2.6 V over fall
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

.param fall=1m
vsupply source 0 pwl(0 0 10u 3.3 0.6m 3.3 {0.6m + fall} 2.6 {0.7m + fall} 2.6)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f
.csparam stop = {0.7m + fall}
.csparam step = {min(0.5u, fall / 50)}

* KLU, as in the trip bench
.option klu

.control
save v(vdd) v(rst_n) v(rail_ok)
tran 0.1u $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok)
.endc
.end
