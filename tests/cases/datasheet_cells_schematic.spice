* The cells of bench loop
* refcore
.subckt refcore vdd vss ib ampout pgate vref iref irdy
xbandgap vdd vss pgate va vb vref iref irdy nbias bandgap
* vb raises the mirror gate, so it is the non-inverting input
xamplifier vdd vss ib vb va ampout nbias refamp
.ends refcore
.subckt refamp vdd vss ib inp inn out nbias
xsecond out stage1 vdd vdd sg13_hv_pmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u $ 120 nA
xzero stage1 compensation vdd rppd w=1u l=6600u b=0 $ 1.7 Mohm
xmiller compensation out cap_cmim w=36.5u l=36.5u $ 2.0 pF
.ends refamp
.subckt bandgap vdd vss pgate va vb vref iref irdy nbias
xma va pgate vdd vdd sg13_hv_pmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bandgap
