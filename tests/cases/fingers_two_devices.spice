* toy, extracted by Magic
.subckt toy a b c vss
X0 a g1 b vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X1 b g1 a vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X2 a g1 b vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X3 b g1 a vss sg13_hv_nmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.45u pre_layout=0
X4 a g1 b vss sg13_hv_nmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X5 c g2 vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.45u pre_layout=0
X6 c g2 vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X7 c g2 vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10.1u l=0.45u pre_layout=0
Cw0 a b 6.4e-14
Cw1 a vss 1.6e-14
Cw2 g1 vss 4.7e-14
.ends toy
