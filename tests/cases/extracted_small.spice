* smallmos, extracted by Magic
.subckt smallmos vss base vcas ld1 c1 e
X0 vss vcas ld1 vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 e vss vss rhigh l=6u w=1u b=0
XQD_0 c1 vss vss vss npn13g2 nx=1
XQ1_0 c1 base e vss npn13g2 nx=1
Cw0 base c1 1.759e-17
Cw1 base e 1.4387e-16
Cw2 base vss 1.1968e-16
Cw3 c1 e 2.4367e-16
Cw4 c1 vss 8.1173e-16
Cw5 e net_11_7_n4_5 5.768e-17
Cw6 e vss 1.56833e-15
Cw7 ld1 net_11_7_n4_5 3.25e-18
Cw8 ld1 vcas 2.764e-17
Cw9 ld1 vss 7.904e-17
Cw10 net_11_7_n4_5 vcas 4.96e-18
Cw11 net_11_7_n4_5 vss 1.10089e-15
Cw12 vcas vss 4.2114e-16
Rfloat0 net_11_7_n4_5 0 1e15
.ends smallmos
