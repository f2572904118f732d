* chrono-warden dips of the rail to 2.6 V, after release and within the release delay
.include circuit/chrono_warden.spice
xdut vdd 0 rst_n rail_ok chrono_warden

* after release, across the width the comparator starts to see
.param dip1=0.45m width1=4u
.param dip2=0.9m width2=5u
.param dip3=1.35m width3=6u
.param dip4=1.8m width4=7u
.param dip5=2.25m width5=8u
.param dip6=2.7m width6=10u
* 100 us into the delay that dip6 started, then late in the next delay
.param dip7={dip6 + width6 + 100u} width7=6u
.param dip8={dip7 + width7 + 165u} width8=6u
* a long one after release
.param dip9=3.4m width9=30u

.param edge=10n low=2.6
vsupply source 0 pwl(0 0 10u {vdd}
+ {dip1} {vdd} {dip1 + edge} {low} {dip1 + width1} {low} {dip1 + width1 + edge} {vdd}
+ {dip2} {vdd} {dip2 + edge} {low} {dip2 + width2} {low} {dip2 + width2 + edge} {vdd}
+ {dip3} {vdd} {dip3 + edge} {low} {dip3 + width3} {low} {dip3 + width3 + edge} {vdd}
+ {dip4} {vdd} {dip4 + edge} {low} {dip4 + width4} {low} {dip4 + width4 + edge} {vdd}
+ {dip5} {vdd} {dip5 + edge} {low} {dip5 + width5} {low} {dip5 + width5 + edge} {vdd}
+ {dip6} {vdd} {dip6 + edge} {low} {dip6 + width6} {low} {dip6 + width6 + edge} {vdd}
+ {dip7} {vdd} {dip7 + edge} {low} {dip7 + width7} {low} {dip7 + width7 + edge} {vdd}
+ {dip8} {vdd} {dip8 + edge} {low} {dip8 + width8} {low} {dip8 + width8 + edge} {vdd}
+ {dip9} {vdd} {dip9 + edge} {low} {dip9 + width9} {low} {dip9 + width9 + edge} {vdd}
+ 3.7m {vdd})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

* Every node gets 1 Pohm to ground, under 4 fA at the rail. Without it the 10 ns fall of dip7 stopped
* the run on a time step too small at ff_hot, at pbias and at the npn units.
.option rshunt=1e15

.control
save v(vdd) v(rst_n) v(rail_ok)
tran 0.1u 3.7m 0 0.3u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok)
.endc
.end
