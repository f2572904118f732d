* chrono-warden power-up with 1 ms dwells at 2.0, 2.2 and 2.4 V
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

vsupply source 0 pwl(0 0 10u 2.0 1.01m 2.0 1.02m 2.2 2.02m 2.2 2.03m 2.4 3.03m 2.4 3.04m {vdd} 3.5m {vdd})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok)
tran 0.5u 3.5m 0 1u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok)
.endc
.end
