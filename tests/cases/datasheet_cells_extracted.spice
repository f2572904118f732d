* The cells of bench loop
* refcore, extracted by the project
* refcore
.subckt refcore vdd vss ib ampout pgate vref iref irdy
X0 rz_node_119 rz_node_118 vdd rppd l=38.82u w=1u b=0
X9 vdd xamplifier_boost_gate nbias vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X17 xamplifier_fold_plus vb xamplifier_tail xamplifier_tail sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u
+ w=10u l=20u pre_layout=0
C0 vdd vss 1.2f
.ends
