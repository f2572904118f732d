* chrono-warden fall: released at vdd, then 1 V/us down to 2.7 V
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

.param fall_start=0.6m
vsupply source 0 pwl(0 0 10u {vdd} {fall_start} {vdd} {fall_start + (vdd - 2.7) * 1u} 2.7 {fall_start + 20u} 2.7)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok)
tran 0.1u 0.62m 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok)
.endc
.end
