.subckt toy a b vss
X0 a g b vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
R0 a b
.ends toy
