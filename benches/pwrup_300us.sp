* chrono-warden power-up from 0 V in 300 us
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

vsupply source 0 pwl(0 0 300u {vdd})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save v(vdd) v(rst_n) v(rail_ok) v(xdut.tap) v(xdut.vref) @n.xdut.xbias.xresistor.nr1[ibody] @r.xdut.xtimer.xtiming.r1[i] @n.xdut.xtimer.xempty.nsg13_hv_nmos[ids] @n.xdut.xtimer.xctclamp.nsg13_hv_pmos[ids]
tran 0.2u 0.8m 0 1u
let tap = v(xdut.tap)
let vref = v(xdut.vref)
let ibias = @n.xdut.xbias.xresistor.nr1[ibody]
* ibg reads the branch through its copy iref, as the timer's currents from iref times the drawn ratio
* of the branch to the copy, since R3 and the copy have no names once the core is extracted.
let ibg = (3 / 112.5) / (0.5 / 270) * (@r.xdut.xtimer.xtiming.r1[i] + @n.xdut.xtimer.xempty.nsg13_hv_nmos[ids] + @n.xdut.xtimer.xctclamp.nsg13_hv_pmos[ids])
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok) tap vref ibias ibg
.endc
.end
