* chrono-warden DC operating point at the corner's rail
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

vsupply source 0 {vdd}
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

* Every node gets 1 Tohm to ground, under 4 pA at the rail. Without it the Newton steps of the
* DC solve met a singular matrix inside the rppd and rhigh models and gave up.
.option rshunt=1e12

.control
* A DC solve that fails falls back to a transient from 0 V, which starts the loops and would hide
* a start-up that does not act at DC. The fallback is switched off, so such a run prints nothing.
optran 1 1 1 0 0 0
op
let ibias_na = 1e9 * abs(@n.xdut.xbias.xresistor.nr1[ibody])
let ibg_na = 1e9 * abs(@n.xdut.xreference.xbandgap.xr3.nr1[ibody])
let vref_v = v(xdut.vref)
let idd_ua = -1e6 * i(vsupply)
echo "ibias_na = $&ibias_na"
echo "ibg_na = $&ibg_na"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
.endc
.end
