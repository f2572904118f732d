* chrono-warden fall to 2.7 V at 1 V/us late in the release delay after a 10 us power-up
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

.param fall_start=150u
vsupply source 0 pwl(0 0 10u {vdd} {fall_start} {vdd} {fall_start + (vdd - 2.7) * 1u} 2.7 {fall_start + 400u} 2.7)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok)
tran 0.1u {fall_start + 400u} 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok)
.endc
.end
