* refcore, extracted by Magic
.subckt refcore vdd vss va vref
X0 r3_node_001 vref vss rppd l=50u w=0.5u b=0
X1 r3_node_002 r3_node_001 vss rppd l=50u w=0.5u b=0
X2 vss r3_node_002 vss rppd l=50u w=0.5u b=0
X3 va va vss vss npn13g2 nx=1
X4 va va vss vss npn13g2 nx=1
X5 vss vss vss vss npn13g2
+ nx=1
Cw0 r3_body_001 vss 4e-15
Cw1 r3_body_002 vdd 2e-15
Cw2 r3_body_002 r3_body_003 1e-15
Cw3 r3_body_003 r3_node_002 6e-16
Cw4 va vref 3e-16
Rfloat0 r3_body_001 0 1e15
Rfloat1 r3_body_002 0 1e15
Rfloat2 r3_body_003 0 1e15
.ends
