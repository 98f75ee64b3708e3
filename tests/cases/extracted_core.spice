* Scaled stand-in for the extracted core, typed in the format of signoff extract
.subckt bgr_core vdd vss base vcas ld1 ld2
X0 vdd ld1 ld1 vdd sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=16u pre_layout=0
X1 ld2 ld2 vdd vdd sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=16u pre_layout=0
X2 c1 vcas ld1 vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X3 ld2 vcas c2 vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X4 e2 r1_1 vss rhigh l=6u w=1u b=0
X5 e r1_1 vss rhigh l=6u w=1u b=0
X6 r2_1 e vss rhigh l=6u w=1u b=0
X7 r2_1 r2_2 vss rhigh l=6u w=1u b=0
X8 vss r2_2 vss rhigh l=6u w=1u b=0
X9 c1 vss vss vss npn13g2 nx=1
X10 c2 base e2 vss npn13g2 nx=1
X11 c2 base e2 vss npn13g2 nx=1
X12 c1 base e vss npn13g2 nx=1
X13 c2 base e2 vss npn13g2 nx=1
X14 c1 vss vss vss npn13g2 nx=1
X15 c2 base e2 vss npn13g2 nx=1
X16 c1 base e vss npn13g2 nx=1
X17 c2 base e2 vss npn13g2 nx=1
X18 c1 vss vss vss npn13g2 nx=1
Cw0 base c1 1.759e-17
Cw1 base e 1.4387e-16
Cw2 base e2 2.1143e-16
Cw3 base vss 1.1968e-15
Cw4 c1 e 2.4367e-16
Cw5 c1 vss 8.1173e-16
Cw6 c2 e2 3.0219e-16
Cw7 c2 vss 9.2771e-16
Cw8 e net_31_2_n4_5 5.768e-17
Cw9 e vss 1.56833e-15
Cw10 e2 vss 6.1182e-16
Cw11 ld1 vcas 2.764e-17
Cw12 ld1 vss 7.904e-17
Cw13 ld2 vss 1.2246e-16
Cw14 net_31_2_n4_5 vss 1.113e-15
Cw15 vcas vss 4.2114e-16
Rfloat0 net_31_2_n4_5 0 1e15
.ends bgr_core
