* chrono-warden power-up from 0 V in 1 ms
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

vsupply source 0 pwl(0 0 1m {vdd})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok) v(xdut.tap) v(xdut.vref) @n.xdut.xbias.xresistor.nr1[ibody] @n.xdut.xreference.xbandgap.xr3.nr1[ibody]
tran 0.5u 1.5m 0 1u
let tap = v(xdut.tap)
let vref = v(xdut.vref)
let ibias = @n.xdut.xbias.xresistor.nr1[ibody]
let ibg = @n.xdut.xreference.xbandgap.xr3.nr1[ibody]
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) tap vref ibias ibg
.endc
.end
