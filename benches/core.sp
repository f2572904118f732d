* chrono-warden reference core alone: vref after a settled power-up
* ampout drives pgate directly, as in the macro. ib comes from a resistor to vss in place of the
* bias block, about 40 nA at tt, and iref and irdy sink into resistors that hold their drains near
* 0.5 V, so both copies stay in saturation.
xcore vdd 0 ib pgate pgate vref iref irdy refcore
rib ib 0 57.5meg
riref iref 0 50meg
rirdy irdy 0 50meg

vsupply source 0 pwl(0 0 10u {vdd})
rsource source vdd 10

.control
save v(vdd) v(vref) v(ib)
* The extracted core has 676 npn13G2 and about 5000 wire capacitors, so the largest step is 10 us.
* At tt this run agreed with a 2 ms run at steps of 1 us to within 0.01 mV.
tran 1u 1.5m 0 10u
* A transient, because a failed DC solve would quietly become one. vref is printed only when it
* has moved less than 1 mV over the last 0.5 ms, so a core still starting prints nothing.
meas tran vref_settled avg v(vref) from=1.4m to=1.5m
meas tran vref_early avg v(vref) from=0.9m to=1m
meas tran ib_volts avg v(ib) from=1.4m to=1.5m
let drift = abs(vref_settled - vref_early)
if drift < 1m
  let ib_na = 1e9 * ib_volts / 57.5meg
  echo "vref = $&vref_settled"
  echo "ib_na = $&ib_na"
end
.endc
.end
