* chrono-warden reference core
.subckt refcore vdd vss ib ampout pgate vref iref irdy
xbandgap vdd vss pgate va vb vref iref irdy nbias bandgap
* vb raises the mirror gate, so it is the non-inverting input
xamplifier vdd vss ib vb va ampout nbias refamp
.ends refcore
