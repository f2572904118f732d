* chrono-warden fall to 2.7 V at 1 V/us that begins 8 % of the release delay before the release
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

* The first run, with the fall out of reach, finds the release after a 10 us power-up. The second
* starts the fall 8 % of that delay before it, while C_T sits a few tens of millivolts below vref.
.param fall_start=10
vsupply source 0 pwl(0 0 10u {vdd} {fall_start} {vdd} {fall_start + (vdd - 2.7) * 1u} 2.7 {fall_start + 1} 2.7)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok)
tran 0.1u 0.6m 0 0.3u
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran released when v(rst_n) = $&half rise = 1
let start = released - 0.08 * (released - 10u)
let stop = start + 0.15m
set start = $&start
set stop = $&stop
alterparam fall_start = $start
reset
tran 0.1u $stop 0 0.3u
set wr_singlescale
set wr_vecnames
let fall_begin = time * 0 + $start
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) fall_begin
.endc
.end
