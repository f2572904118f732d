* chrono-warden fall to 2.7 V at 1 V/us late in the release delay after a 10 us power-up
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

.param fall_start=150u
.csparam fall_start={fall_start}
vsupply source 0 pwl(0 0 10u {vdd} {fall_start} {vdd} {fall_start + (vdd - 2.7) * 1u} 2.7 0.75m 2.7)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok)
tran 0.1u 0.75m 0 0.3u
set wr_singlescale
set wr_vecnames
let fall_begin = time * 0 + fall_start
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) fall_begin
.endc
.end
