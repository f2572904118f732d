* chrono-warden DC operating point of the bias and the reference at the corner's rail
* The comparator and the timer are left out, and their bias diodes are copied. The timer's latches
* give the DC solve more than one answer, and with the comparator in place the solve's source
* stepping stops near a 1.14 V rail (Failures, No DC operating point). Neither can hold a core
* stopped, since they reach the cores only through those diodes and through gates. The timer's
* clamp on iref is copied too, so that the copy of the bandgap branch carries its current.
xbias vdd 0 ib_ref ib_cmp ib_tmr bias
xreference vdd 0 ib_ref pgate pgate vref iref irdy refcore
xdivider vdd 0 hys tap divider
xcomparator_bias ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_bias ib_tmr ib_tmr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtimer_clamp 0 0 iref iref sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vhys hys 0 0

vsupply source 0 {vdd}
rsource source vdd 10

* Every node gets 1 Tohm to ground, under 4 pA at the rail. Without it the Newton steps of the
* DC solve met a singular matrix inside the rppd and rhigh models and gave up.
.option rshunt=1e12

.control
* A DC solve that fails falls back to a transient from 0 V, which starts the loops and would hide
* a start-up that does not act at DC. The fallback is switched off, so such a run prints nothing.
optran 1 1 1 0 0 0
op
let ibias_na = 1e9 * abs(@n.xbias.xresistor.nr1[ibody])
* ibg_na reads the branch through its copy iref, as the clamp's current times the drawn ratio of
* the branch to the copy, since R3 and the copy have no names once the core is extracted.
let ibg_na = 1e9 * (3 / 112.5) / (0.5 / 270) * abs(@n.xtimer_clamp.nsg13_hv_pmos[ids])
let vref_v = v(vref)
let idd_ua = -1e6 * i(vsupply)
echo "ibias_na = $&ibias_na"
echo "ibg_na = $&ibg_na"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
.endc
.end
